library (demo_storage) {
    leakage_power_unit : "1nW";
    cell ("demo_inv") {
        /* latch ("IQ", "IQ_N") { enable : "GATE"; } */
        comment : "ff (IQ, IQ_N) is only text here";
        pin ("A") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
        }
    }
    cell ("demo_latch") {
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
        }
    }
    cell ("demo_flop") {
        pin ("Q") {
            direction : output;
            function : "IQ";
        }
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
    }
    cell ("demo_table") {
        statetable ("D GATE", "IQ") {
            table : "H H : - : H, L H : - : L, - L : - : N";
        }
        pin ("Q") {
            direction : output;
            state_function : "IQ";
        }
    }
}
