library (demo_small) {
    /* A cell group inside a comment is not a cell: cell ("demo_ghost") { } */
    leakage_power_unit : "1pW";
    comment : "braces in a string { are not groups";
    cell ("demo_inv") {
        area : 1.0;
        leakage_power () {
            value : 12.5;
            when : "A";
        }
        leakage_power () {
            value : 20.0;
            when : "!A";
        }
        pin ("A") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
        }
    }
    cell (demo_nand2) {
        // a line comment with a stray brace }
        leakage_power () {
            value : 3.0;
            when : "A&B&!Y";
        }
        leakage_power () {
            value : 4.0;
            when : "A&!B&Y";
        }
        leakage_power () {
            value : 5.0;
            when : "!A&B&Y";
        }
        leakage_power () {
            value : 6.0;
            when : "!A&!B&Y";
        }
        pin ("Y") {
            direction : output;
            function : "(!A) | (!B)";
        }
    }
}
