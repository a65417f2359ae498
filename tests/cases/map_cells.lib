/* map_cells.lib : a made-up library of four gates and a dont_use inverter, written
   for the tests of synth/map.ys and sta/mapped_path.tcl. Every number is invented;
   the delays differ by edge and by gate so that a swapped edge shows. ABC takes
   a gate's delay slope from the first and the last but one load of its table, so
   every table holds three loads. */
library (map_cells) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    operating_conditions (typical) {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : typical;
    lu_table_template (grid) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 1");
        index_2 ("0.001, 0.01, 0.1");
    }
    cell (case_inv) {
        area : 2;
        pin (A) { direction : input; capacitance : 0.002; }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (grid) { values ("0.02, 0.048, 0.3", "0.032, 0.06, 0.312", "0.06, 0.088, 0.34"); }
                cell_fall (grid) { values ("0.015, 0.0335, 0.2", "0.0255, 0.0442, 0.212", "0.05, 0.069, 0.24"); }
                rise_transition (grid) { values ("0.02, 0.068, 0.5", "0.044, 0.0911, 0.515", "0.1, 0.145, 0.55"); }
                fall_transition (grid) { values ("0.015, 0.0485, 0.35", "0.0345, 0.0675, 0.365", "0.08, 0.112, 0.4"); }
            }
        }
    }
    cell (case_stage) {
        area : 1;
        dont_use : true;
        pin (A) { direction : input; capacitance : 0.002; }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (grid) { values ("0.03, 0.058, 0.31", "0.042, 0.07, 0.322", "0.07, 0.098, 0.35"); }
                cell_fall (grid) { values ("0.025, 0.0435, 0.21", "0.0355, 0.0542, 0.222", "0.06, 0.079, 0.25"); }
                rise_transition (grid) { values ("0.02, 0.068, 0.5", "0.044, 0.0911, 0.515", "0.1, 0.145, 0.55"); }
                fall_transition (grid) { values ("0.015, 0.0485, 0.35", "0.0345, 0.0675, 0.365", "0.08, 0.112, 0.4"); }
            }
        }
    }
    cell (case_and2) {
        area : 5;
        pin (A) { direction : input; capacitance : 0.0015; }
        pin (B) { direction : input; capacitance : 0.0016; }
        pin (X) {
            direction : output;
            function : "(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (grid) { values ("0.08, 0.112, 0.4", "0.092, 0.1243, 0.415", "0.12, 0.153, 0.45"); }
                cell_fall (grid) { values ("0.1, 0.12, 0.3", "0.115, 0.1353, 0.318", "0.15, 0.171, 0.36"); }
                rise_transition (grid) { values ("0.03, 0.087, 0.6", "0.036, 0.093, 0.606", "0.05, 0.107, 0.62"); }
                fall_transition (grid) { values ("0.02, 0.058, 0.4", "0.026, 0.064, 0.406", "0.04, 0.078, 0.42"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                cell_rise (grid) { values ("0.09, 0.122, 0.41", "0.102, 0.1343, 0.425", "0.13, 0.163, 0.46"); }
                cell_fall (grid) { values ("0.11, 0.13, 0.31", "0.125, 0.1453, 0.328", "0.16, 0.181, 0.37"); }
                rise_transition (grid) { values ("0.03, 0.087, 0.6", "0.036, 0.093, 0.606", "0.05, 0.107, 0.62"); }
                fall_transition (grid) { values ("0.02, 0.058, 0.4", "0.026, 0.064, 0.406", "0.04, 0.078, 0.42"); }
            }
        }
    }
    cell (case_or2) {
        area : 5;
        pin (A) { direction : input; capacitance : 0.0015; }
        pin (B) { direction : input; capacitance : 0.0016; }
        pin (X) {
            direction : output;
            function : "(A|B)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (grid) { values ("0.07, 0.105, 0.42", "0.082, 0.1173, 0.435", "0.11, 0.146, 0.47"); }
                cell_fall (grid) { values ("0.12, 0.141, 0.33", "0.135, 0.1563, 0.348", "0.17, 0.192, 0.39"); }
                rise_transition (grid) { values ("0.03, 0.087, 0.6", "0.036, 0.093, 0.606", "0.05, 0.107, 0.62"); }
                fall_transition (grid) { values ("0.02, 0.058, 0.4", "0.026, 0.064, 0.406", "0.04, 0.078, 0.42"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                cell_rise (grid) { values ("0.08, 0.115, 0.43", "0.092, 0.1273, 0.445", "0.12, 0.156, 0.48"); }
                cell_fall (grid) { values ("0.13, 0.151, 0.34", "0.145, 0.1663, 0.358", "0.18, 0.202, 0.4"); }
                rise_transition (grid) { values ("0.03, 0.087, 0.6", "0.036, 0.093, 0.606", "0.05, 0.107, 0.62"); }
                fall_transition (grid) { values ("0.02, 0.058, 0.4", "0.026, 0.064, 0.406", "0.04, 0.078, 0.42"); }
            }
        }
    }
    cell (case_andn2) {
        area : 5;
        pin (A) { direction : input; capacitance : 0.0015; }
        pin (B) { direction : input; capacitance : 0.0017; }
        pin (X) {
            direction : output;
            function : "(A&!B)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (grid) { values ("0.085, 0.1165, 0.4", "0.097, 0.1288, 0.415", "0.125, 0.1575, 0.45"); }
                cell_fall (grid) { values ("0.105, 0.1245, 0.3", "0.12, 0.1398, 0.318", "0.155, 0.1755, 0.36"); }
                rise_transition (grid) { values ("0.03, 0.087, 0.6", "0.036, 0.093, 0.606", "0.05, 0.107, 0.62"); }
                fall_transition (grid) { values ("0.02, 0.058, 0.4", "0.026, 0.064, 0.406", "0.04, 0.078, 0.42"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise (grid) { values ("0.095, 0.1265, 0.41", "0.107, 0.1388, 0.425", "0.135, 0.1675, 0.46"); }
                cell_fall (grid) { values ("0.115, 0.1345, 0.31", "0.13, 0.1498, 0.328", "0.165, 0.1855, 0.37"); }
                rise_transition (grid) { values ("0.03, 0.087, 0.6", "0.036, 0.093, 0.606", "0.05, 0.107, 0.62"); }
                fall_transition (grid) { values ("0.02, 0.058, 0.4", "0.026, 0.064, 0.406", "0.04, 0.078, 0.42"); }
            }
        }
    }
}
