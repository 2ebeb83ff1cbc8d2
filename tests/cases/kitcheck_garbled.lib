library (demo_garbled) {
    leakage_power_unit : "1pW";
    cell ("demo_inv") {
        leakage_power () {
            value : 12.5;
            when : "A";
        leakage_power () {
            value : 20.0;
            when : "!A";
        }
    }
    cell ("demo_buf") {
        leakage_power () {
            value : 7.0;
            when : "A";
        }
    }
}
