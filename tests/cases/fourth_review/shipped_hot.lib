library ("fake__ff_060C_1v90") {
    nom_temperature : 60.0;
    nom_voltage : 1.9;
    default_operating_conditions : "ff_060C_1v90";
    operating_conditions ("ff_060C_1v90") {
        voltage : 1.9;
        temperature : 60.0;
    }
    operating_conditions ("ff_070C_1v95") {
        voltage : 1.95;
        temperature : 70.0;
    }
    cell ("fake__inv_1") {
        area : 1.0;
    }
}
