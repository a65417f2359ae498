/* Written by asqcrit/liberty (command: asqcrit liberty --corners tt_025C_1v80 --out /tmp/libsample --build /tmp/genbuild --workers 4 --sample inputisolatch_1) on 2026-12-24 11:46 UTC from commit 8fdacc2. Every table is from asqcrit's own ngspice runs at tt_025C_1v80; only units, thresholds, slew derate, the driver waveform and the kit cells' index grids were read from the shipped sky130_fd_sc_hd__tt_025C_1v80 Liberty. doc/liberty.rst defines each figure. */
library ("asqcrit_lpflow__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    default_max_transition : 1.5;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_fanout_load : 1;
    default_cell_leakage_power : 0;
    default_leakage_power_density : 0;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "ramp";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122475, 0.282311, 0.5, 0.650743, 1.5");
        index_2 ("0, 0.5, 1");
        values ("0, 0.00833333, 0.0166667", \
                "0, 0.0192088, 0.0384176", \
                "0, 0.0442774, 0.0885549", \
                "0, 0.102062, 0.204124", \
                "0, 0.235259, 0.470518", \
                "0, 0.416667, 0.833333", \
                "0, 0.542286, 1.08457", \
                "0, 1.25, 2.5");
    }
    lu_table_template ("asq_constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("asq_pulse_3") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2, 3");
    }
    lu_table_template ("asq_delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("asq_power_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        area : 13.7632;
        is_isolation_cell : true;
        cell_leakage_power : 0.0320575;
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "!D&!SLEEP_B&!Q";
            value : 0.0327159;
        }
        leakage_power () {
            when : "!D&!SLEEP_B&Q";
            value : 0.0314004;
        }
        leakage_power () {
            when : "!D&SLEEP_B&!Q";
            value : 0.0327038;
        }
        leakage_power () {
            when : "D&!SLEEP_B&!Q";
            value : 0.0327396;
        }
        leakage_power () {
            when : "D&!SLEEP_B&Q";
            value : 0.0313995;
        }
        leakage_power () {
            when : "D&SLEEP_B&Q";
            value : 0.0313856;
        }
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "SLEEP_B";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00126587;
            rise_capacitance : 0.00128482;
            fall_capacitance : 0.00124692;
            isolation_cell_data_pin : true;
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "setup_falling";
                rise_constraint ("asq_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.00463867, 0.110107, 0.171875", \
                            "-0.155518, -0.0634766, -0.00219727", \
                            "-0.333008, -0.252441, -0.196045");
                }
                fall_constraint ("asq_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.172363, 0.333008, 0.57251", \
                            "0.0715332, 0.229248, 0.459717", \
                            "-0.0219727, 0.117432, 0.337891");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "hold_falling";
                rise_constraint ("asq_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.00439453, -0.0913086, -0.139404", \
                            "0.163086, 0.079834, 0.0327148", \
                            "0.338867, 0.267822, 0.224854");
                }
                fall_constraint ("asq_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.132812, -0.289551, -0.511475", \
                            "-0.0419922, -0.192139, -0.405029", \
                            "0.0495605, -0.0812988, -0.28418");
                }
            }
        }
        pin ("SLEEP_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00123422;
            rise_capacitance : 0.0012345;
            fall_capacitance : 0.00123393;
            isolation_cell_enable_pin : true;
            clock : true;
            timing () {
                related_pin : "SLEEP_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                rise_constraint ("asq_pulse_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.166992, 0.158447, 0.126953");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.162058;
            power_down_function : "(!VPWR+VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "D";
                fall_power ("asq_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0145707, 0.0149591, 0.0153106, 0.0155685, 0.0158772, 0.0159866, 0.0160624", \
                            "0.0145542, 0.0149238, 0.0152667, 0.0155265, 0.0157966, 0.0159701, 0.0160565", \
                            "0.0145642, 0.014892, 0.0152046, 0.0154644, 0.015749, 0.015932, 0.0160229", \
                            "0.0146561, 0.0148938, 0.0151392, 0.0153827, 0.015667, 0.0158765, 0.0160085", \
                            "0.0148469, 0.014944, 0.0150816, 0.0152899, 0.0155694, 0.0157985, 0.0159478", \
                            "0.015178, 0.0151412, 0.0151609, 0.0153007, 0.0155504, 0.0157997, 0.0159677", \
                            "0.0159573, 0.0158367, 0.015751, 0.0157898, 0.0159666, 0.0162046, 0.0163846");
                }
                rise_power ("asq_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0114105, 0.0114919, 0.0116574, 0.0119108, 0.0121789, 0.0123684, 0.0125184", \
                            "0.0113562, 0.0114375, 0.0116029, 0.0118665, 0.0121372, 0.0123221, 0.0124806", \
                            "0.0113009, 0.0113821, 0.0115458, 0.011804, 0.0120803, 0.0123323, 0.0125968", \
                            "0.0112248, 0.011299, 0.0114469, 0.0116825, 0.0119569, 0.0122132, 0.0124363", \
                            "0.0111522, 0.0112058, 0.0113215, 0.0115199, 0.0117837, 0.0120435, 0.0122224", \
                            "0.0112335, 0.0112575, 0.0113283, 0.011477, 0.0117097, 0.0119845, 0.012198", \
                            "0.0118456, 0.0118316, 0.0118461, 0.0119276, 0.0121021, 0.0123555, 0.0125978");
                }
            }
            internal_power () {
                related_pin : "SLEEP_B";
                fall_power ("asq_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0155419, 0.0158956, 0.0162397, 0.0164999, 0.0167651, 0.0169239, 0.0168664", \
                            "0.0154532, 0.0157889, 0.0161155, 0.0163778, 0.0166394, 0.0167539, 0.0166493", \
                            "0.0152706, 0.0155618, 0.015853, 0.016113, 0.0163764, 0.0164279, 0.0163833", \
                            "0.015186, 0.0153754, 0.015591, 0.0158422, 0.0161261, 0.0163873, 0.0166876", \
                            "0.0153088, 0.0153531, 0.015466, 0.0157, 0.0159777, 0.0161935, 0.0163434", \
                            "0.0155979, 0.0155815, 0.0156493, 0.0158674, 0.016143, 0.0163502, 0.0164788", \
                            "0.0165301, 0.0165078, 0.0165621, 0.0167572, 0.0170258, 0.0172412, 0.017366");
                }
                rise_power ("asq_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0168805, 0.016962, 0.0171252, 0.0173773, 0.0176347, 0.0176516, 0.0175985", \
                            "0.0167657, 0.0168469, 0.0170104, 0.0172605, 0.0175084, 0.0176081, 0.0176324", \
                            "0.0165745, 0.0166559, 0.0168195, 0.017074, 0.0173366, 0.017557, 0.0176062", \
                            "0.0164163, 0.0164977, 0.0166611, 0.0169151, 0.0171775, 0.0173768, 0.017646", \
                            "0.0164003, 0.0164811, 0.0166434, 0.0168971, 0.0171615, 0.017393, 0.0174697", \
                            "0.0166908, 0.0167697, 0.0169289, 0.0171804, 0.0174456, 0.0176422, 0.0177358", \
                            "0.0177049, 0.0177815, 0.0179359, 0.0181812, 0.0184454, 0.0186475, 0.0187877");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("asq_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.208277, 0.222226, 0.247841, 0.28797, 0.355042, 0.490002, 0.81449", \
                            "0.213553, 0.227502, 0.253117, 0.29328, 0.360268, 0.495314, 0.819777", \
                            "0.224435, 0.238384, 0.264004, 0.304208, 0.371342, 0.506366, 0.83084", \
                            "0.247539, 0.261485, 0.287096, 0.327292, 0.394447, 0.529673, 0.854533", \
                            "0.300158, 0.314076, 0.339628, 0.37977, 0.446926, 0.582131, 0.906987", \
                            "0.408765, 0.423896, 0.45135, 0.493529, 0.56234, 0.698289, 1.02305", \
                            "0.604596, 0.622487, 0.654838, 0.70325, 0.778327, 0.919447, 1.24631");
                }
                cell_rise ("asq_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0891072, 0.0991597, 0.120257, 0.165861, 0.274914, 0.557373, 1.29557", \
                            "0.0927878, 0.10284, 0.123938, 0.169595, 0.278847, 0.561096, 1.29964", \
                            "0.100968, 0.11102, 0.132109, 0.177721, 0.286924, 0.56981, 1.30861", \
                            "0.120181, 0.13023, 0.15128, 0.196814, 0.305964, 0.588456, 1.32677", \
                            "0.155832, 0.166668, 0.188649, 0.234805, 0.344075, 0.626775, 1.36524", \
                            "0.204523, 0.217417, 0.241899, 0.289947, 0.399696, 0.682602, 1.42112", \
                            "0.248499, 0.2659, 0.297095, 0.350584, 0.461681, 0.744289, 1.48313");
                }
                fall_transition ("asq_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0350452, 0.0439523, 0.0583792, 0.0810972, 0.135165, 0.282672, 0.694768", \
                            "0.0350423, 0.043951, 0.0583807, 0.0810974, 0.135154, 0.282705, 0.694807", \
                            "0.0350477, 0.0439541, 0.0583813, 0.0811065, 0.135173, 0.282678, 0.694803", \
                            "0.0350533, 0.043954, 0.0583861, 0.0811194, 0.135203, 0.28274, 0.694805", \
                            "0.0350809, 0.0439936, 0.0584586, 0.0812308, 0.135212, 0.282728, 0.694804", \
                            "0.0398312, 0.0491379, 0.0637447, 0.0857125, 0.138156, 0.283959, 0.694952", \
                            "0.0506315, 0.0613809, 0.0776355, 0.099497, 0.150104, 0.292193, 0.698245");
                }
                rise_transition ("asq_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0207347, 0.0297406, 0.0516628, 0.106414, 0.255896, 0.656496, 1.70766", \
                            "0.0207408, 0.0297414, 0.0516641, 0.106417, 0.255908, 0.656511, 1.70765", \
                            "0.0207389, 0.0297424, 0.0516669, 0.106424, 0.255906, 0.65649, 1.70766", \
                            "0.0209, 0.0298702, 0.0517669, 0.106479, 0.25592, 0.656492, 1.70765", \
                            "0.0234366, 0.0324257, 0.0539588, 0.107707, 0.256182, 0.656498, 1.70766", \
                            "0.0298974, 0.0389626, 0.0596982, 0.111206, 0.257428, 0.656945, 1.70772", \
                            "0.0424315, 0.0535334, 0.0743954, 0.120661, 0.260143, 0.657557, 1.7083");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_fall ("asq_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.203806, 0.217736, 0.243223, 0.283289, 0.35032, 0.486022, 0.811181", \
                            "0.207887, 0.221812, 0.247294, 0.287349, 0.354103, 0.489085, 0.814086", \
                            "0.216875, 0.230785, 0.256253, 0.296316, 0.363063, 0.497238, 0.821127", \
                            "0.232333, 0.246234, 0.271687, 0.311758, 0.378683, 0.513683, 0.838868", \
                            "0.253039, 0.266949, 0.292399, 0.332457, 0.399365, 0.534491, 0.85934", \
                            "0.274196, 0.288115, 0.313584, 0.353651, 0.420576, 0.555601, 0.880257", \
                            "0.28111, 0.295037, 0.320494, 0.360532, 0.427472, 0.562464, 0.887049");
                }
                cell_rise ("asq_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.134456, 0.144507, 0.165546, 0.211151, 0.320345, 0.603592, 1.34384", \
                            "0.139069, 0.149119, 0.170158, 0.215767, 0.325006, 0.608919, 1.34859", \
                            "0.149331, 0.159382, 0.18042, 0.226047, 0.335214, 0.618967, 1.35857", \
                            "0.165505, 0.175555, 0.196593, 0.242232, 0.351516, 0.634182, 1.37313", \
                            "0.185727, 0.195776, 0.216811, 0.262445, 0.371726, 0.654976, 1.39367", \
                            "0.204553, 0.214604, 0.235633, 0.281264, 0.390473, 0.673327, 1.41208", \
                            "0.201211, 0.211273, 0.232306, 0.277939, 0.387115, 0.6697, 1.40803");
                }
                fall_transition ("asq_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0351898, 0.0439943, 0.0583335, 0.0810934, 0.135172, 0.282723, 0.694751", \
                            "0.0351925, 0.0439943, 0.0583318, 0.0810849, 0.135167, 0.282679, 0.694802", \
                            "0.0351916, 0.0439925, 0.0583302, 0.0810876, 0.135186, 0.282737, 0.694776", \
                            "0.035191, 0.0439953, 0.0583287, 0.0810808, 0.135151, 0.282721, 0.694776", \
                            "0.0352794, 0.0440613, 0.0583679, 0.0811114, 0.135196, 0.282694, 0.694768", \
                            "0.0352836, 0.0440984, 0.0584426, 0.0812017, 0.135241, 0.282784, 0.694803", \
                            "0.0353434, 0.0441658, 0.0585313, 0.0813231, 0.135357, 0.282768, 0.694741");
                }
                rise_transition ("asq_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.020752, 0.0297087, 0.0516524, 0.106466, 0.255913, 0.656488, 1.70765", \
                            "0.0207536, 0.0297125, 0.0516537, 0.106469, 0.255903, 0.656483, 1.70767", \
                            "0.0207476, 0.0297097, 0.0516519, 0.106465, 0.255902, 0.65646, 1.70767", \
                            "0.0207636, 0.0297126, 0.0516558, 0.106466, 0.255917, 0.656495, 1.70765", \
                            "0.0207585, 0.0297124, 0.0516521, 0.106469, 0.255914, 0.65648, 1.70768", \
                            "0.0207749, 0.0297147, 0.0516556, 0.106472, 0.255896, 0.656471, 1.70764", \
                            "0.0208122, 0.0297387, 0.0516801, 0.106487, 0.25591, 0.656499, 1.70767");
                }
            }
        }
    }

}
