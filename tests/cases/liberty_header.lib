/* tests/cases/liberty_header.lib: a header written for the tests of asqcrit/liberty/header.py,
   with made-up values that differ from every shipped file, and one made-up cell whose
   delay tables give an index grid. */
library ("nokit_tt") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1uA";
    leakage_power_unit : "1pW";
    pulling_resistance_unit : "1ohm";
    capacitive_load_unit (1, "ff");
    default_max_transition : 900;
    input_threshold_pct_rise : 45;
    input_threshold_pct_fall : 55;
    output_threshold_pct_rise : 40;
    output_threshold_pct_fall : 60;
    slew_lower_threshold_pct_rise : 10;
    slew_lower_threshold_pct_fall : 15;
    slew_upper_threshold_pct_rise : 90;
    slew_upper_threshold_pct_fall : 85;
    slew_derate_from_library : 0.8;
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "bent";
        index_1 ("10, 100");
        index_2 ("0, 0.5, 1");
        values ("0, 4, 20", \
                "0, 40, 200");
    }
    cell ("nokit_inv") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 30;
            timing () {
                related_pin : "A";
                cell_rise ("t") {
                    index_1 ("10, 20, 40");
                    index_2 ("1, 5, 30");
                    values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
                cell_fall ("t") {
                    index_1 ("10.00001, 20, 40");
                    index_2 ("1, 5, 30");
                    values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
            }
        }
    }
}
