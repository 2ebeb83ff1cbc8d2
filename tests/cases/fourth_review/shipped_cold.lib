library ("fake__ss_n10C_1v50") {
    nom_temperature : -10.0;
    nom_voltage : 1.5;
    default_operating_conditions : "ss_n10C_1v50";
    operating_conditions ("ss_n10C_1v50") {
        voltage : 1.5;
        temperature : -10.0;
    }
    cell ("fake__inv_1") {
        area : 1.0;
    }
}
