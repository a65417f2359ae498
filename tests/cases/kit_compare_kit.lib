/* tests/cases/kit_compare_kit.lib: a stand-in for the kit's Liberty in the tests
   of asqcrit/liberty/kit_compare.py, in pW and fF, with made-up values. */
library ("kit_tt") {
    leakage_power_unit : "1pW";
    capacitive_load_unit (1, "ff");
    nom_voltage : 1.8;
    nom_temperature : 25;
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
        cell_leakage_power : 2.0;
        pin ("A") {
            direction : "input";
            capacitance : 1.2;
            rise_capacitance : 1.6;
            fall_capacitance : 1.0;
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 3.0;
            rise_capacitance : 2.5;
            fall_capacitance : 2.3;
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_8") {
        cell_leakage_power : 6.0;
        pin ("A") {
            direction : "input";
            capacitance : 16.0;
            rise_capacitance : 17.5;
            fall_capacitance : 14.0;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}
