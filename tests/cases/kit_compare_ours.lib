/* tests/cases/kit_compare_ours.lib: a written library for the tests of
   asqcrit/liberty/kit_compare.py, in nW and pF, with made-up values. */
library ("ours_tt") {
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_voltage : 1.8;
    nom_temperature : 25;
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_8") {
        cell_leakage_power : 0.012;
        pin ("A") {
            direction : "input";
            capacitance : 0.02;
            rise_capacitance : 0.021;
            fall_capacitance : 0.019;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
        cell_leakage_power : 0.003;
        pin ("A") {
            direction : "input";
            capacitance : 0.0015;
            rise_capacitance : 0.0016;
            fall_capacitance : 0.0014;
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0024;
            rise_capacitance : 0.0025;
            fall_capacitance : 0.0023;
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
        }
    }
}
