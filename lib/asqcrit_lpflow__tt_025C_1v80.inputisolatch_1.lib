/* Written by asqcrit/liberty (command: asqcrit liberty --corners tt_025C_1v80 tt_n40C_1v80 tt_125C_1v80 ss_100C_1v60 ff_n40C_1v95 --sample inputisolatch_1 --pending signoff/pending) on 2026-12-25 12:38 UTC from commit 749691f. Every table is from asqcrit's own ngspice runs at tt_025C_1v80 on the kit's SPICE netlists; only units, thresholds, slew derate, the driver waveform and the kit cells' index grids were read from the shipped sky130_fd_sc_hd__tt_025C_1v80 Liberty. doc/liberty.rst defines each figure. */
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
    lu_table_template ("asq_constraint_4x4") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3, 4");
    }
    lu_table_template ("asq_constraint_5x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4, 5");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("asq_constraint_5x7") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4, 5");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("asq_constraint_6x7") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4, 5, 6");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("asq_pulse_4") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2, 3, 4");
    }
    power_lut_template ("asq_pin_power_7") {
        variable_1 : "input_transition_time";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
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
        cell_leakage_power : 0.00782137;
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "!D&!SLEEP_B&!Q";
            value : 0.00826877;
        }
        leakage_power () {
            when : "!D&!SLEEP_B&Q";
            value : 0.00737561;
        }
        leakage_power () {
            when : "!D&SLEEP_B&!Q";
            value : 0.0082555;
        }
        leakage_power () {
            when : "D&!SLEEP_B&!Q";
            value : 0.0083176;
        }
        leakage_power () {
            when : "D&!SLEEP_B&Q";
            value : 0.00737493;
        }
        leakage_power () {
            when : "D&SLEEP_B&Q";
            value : 0.00733579;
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
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00127599;
            rise_capacitance : 0.00129142;
            fall_capacitance : 0.00126056;
            internal_power () {
                when : "!SLEEP_B";
                fall_power ("asq_pin_power_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00221494, 0.00222045, 0.00222279, 0.00222435, 0.00222485, 0.00222528, 0.00222517");
                }
                rise_power ("asq_pin_power_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("-0.002043, -0.00204176, -0.00204279, -0.00205164, -0.00206218, -0.00207098, -0.00207794");
                }
            }
            isolation_cell_data_pin : true;
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "setup_falling";
                rise_constraint ("asq_constraint_6x7") {
                    index_1 ("0.01, 0.1325, 0.255, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
                    values ("0.00512695, 0.0419922, 0.0717773, 0.110596, 0.135742, 0.152832, 0.172363", \
                            "-0.0471191, -0.0129395, 0.0148926, 0.0532227, 0.0783691, 0.095459, 0.115479", \
                            "-0.0905762, -0.057373, -0.0307617, 0.00610352, 0.03125, 0.048584, 0.0686035", \
                            "-0.155029, -0.123291, -0.0981445, -0.0629883, -0.0393066, -0.0222168, -0.00170898", \
                            "-0.252441, -0.223389, -0.200195, -0.167236, -0.144531, -0.128418, -0.108643", \
                            "-0.332275, -0.30542, -0.283691, -0.251953, -0.22998, -0.2146, -0.195557");
                }
                fall_constraint ("asq_constraint_5x3") {
                    index_1 ("0.01, 0.255, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.172607, 0.333496, 0.572754", \
                            "0.106689, 0.26709, 0.501465", \
                            "0.0717773, 0.229736, 0.459961", \
                            "0.0214844, 0.170166, 0.394775", \
                            "-0.0214844, 0.118164, 0.338379");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "hold_falling";
                rise_constraint ("asq_constraint_5x7") {
                    index_1 ("0.01, 0.1325, 0.255, 0.5, 1.5");
                    index_2 ("0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
                    values ("0.00415039, -0.03125, -0.0578613, -0.0917969, -0.112793, -0.126221, -0.139893", \
                            "0.0563965, 0.0231934, -0.00195312, -0.0349121, -0.0559082, -0.0695801, -0.0834961", \
                            "0.0991211, 0.0671387, 0.0429687, 0.0112305, -0.00952148, -0.0231934, -0.0373535", \
                            "0.162598, 0.132568, 0.110107, 0.0795898, 0.0598145, 0.0463867, 0.0322266", \
                            "0.338379, 0.313721, 0.294434, 0.267334, 0.249268, 0.237305, 0.224365");
                }
                fall_constraint ("asq_constraint_4x4") {
                    index_1 ("0.01, 0.255, 0.5, 1.5");
                    index_2 ("0.01, 0.255, 0.5, 1.5");
                    values ("-0.133057, -0.217041, -0.290039, -0.511963", \
                            "-0.0727539, -0.156738, -0.228516, -0.445313", \
                            "-0.0422363, -0.122314, -0.192627, -0.405518", \
                            "0.0490723, -0.020752, -0.0820312, -0.284668");
                }
            }
        }
        pin ("SLEEP_B") {
            direction : "input";
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00123422;
            rise_capacitance : 0.0012345;
            fall_capacitance : 0.00123394;
            internal_power () {
                fall_power ("asq_pin_power_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00828937, 0.00814988, 0.0080217, 0.00791272, 0.00792477, 0.00820341, 0.00911697");
                }
            }
            isolation_cell_enable_pin : true;
            clock : true;
            timing () {
                related_pin : "SLEEP_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                rise_constraint ("asq_pulse_4") {
                    index_1 ("0.01, 0.5, 1, 1.5");
                    values ("0.166992, 0.158447, 0.154541, 0.126953");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.162058;
            max_transition : 1.7083;
            power_down_function : "(!VPWR+VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "D";
                fall_power ("asq_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0147144, 0.0150977, 0.0154531, 0.0157023, 0.0159821, 0.01612, 0.0161765", \
                            "0.0146917, 0.0150604, 0.0154041, 0.0156536, 0.0159024, 0.016058, 0.0161498", \
                            "0.0146916, 0.015022, 0.0153354, 0.0155841, 0.0158535, 0.0160127, 0.0161128", \
                            "0.0147759, 0.0150172, 0.0152633, 0.0154986, 0.0157698, 0.0159666, 0.0160817", \
                            "0.0149629, 0.0150613, 0.0151987, 0.0154019, 0.0156704, 0.0158828, 0.0160144", \
                            "0.0152652, 0.0152288, 0.0152491, 0.0153883, 0.015634, 0.0158731, 0.0160325", \
                            "0.0159647, 0.0158452, 0.0157617, 0.015804, 0.0159853, 0.0162263, 0.0164061");
                }
                rise_power ("asq_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0114325, 0.0115138, 0.0116793, 0.0119323, 0.0122017, 0.0123924, 0.0125406", \
                            "0.0113783, 0.0114595, 0.0116249, 0.0118885, 0.0121576, 0.0123403, 0.0124774", \
                            "0.0113229, 0.0114041, 0.0115678, 0.0118264, 0.0121019, 0.0123542, 0.0126136", \
                            "0.0112467, 0.0113208, 0.0114689, 0.0117048, 0.0119795, 0.0122401, 0.0124665", \
                            "0.0111726, 0.0112262, 0.0113422, 0.0115409, 0.0118052, 0.0120645, 0.0122454", \
                            "0.0112495, 0.0112736, 0.0113446, 0.0114936, 0.0117267, 0.0120019, 0.0122157", \
                            "0.0118512, 0.0118372, 0.0118519, 0.0119337, 0.0121083, 0.0123624, 0.0126048");
                }
            }
            internal_power () {
                related_pin : "SLEEP_B";
                fall_power ("asq_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0155487, 0.0159012, 0.01624, 0.0165074, 0.0167877, 0.0169239, 0.0168664", \
                            "0.0154597, 0.0157923, 0.0161158, 0.0163811, 0.0166492, 0.0167539, 0.0166923", \
                            "0.0152763, 0.0155641, 0.0158532, 0.0161144, 0.0163807, 0.0164402, 0.0164029", \
                            "0.0151901, 0.0153768, 0.0155911, 0.0158428, 0.016128, 0.0163873, 0.0166961", \
                            "0.0153098, 0.0153534, 0.015466, 0.0156998, 0.0159777, 0.0161935, 0.0163397", \
                            "0.0155979, 0.0155815, 0.0156493, 0.0158674, 0.0161427, 0.0163493, 0.0164789", \
                            "0.0165302, 0.0165078, 0.0165621, 0.0167572, 0.017026, 0.0172417, 0.0173668");
                }
                rise_power ("asq_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0168808, 0.016962, 0.0171252, 0.0173773, 0.0176347, 0.0176517, 0.0175986", \
                            "0.0167658, 0.0168472, 0.0170104, 0.0172606, 0.0175084, 0.0176081, 0.0176325", \
                            "0.0165747, 0.0166561, 0.0168196, 0.0170741, 0.0173366, 0.0175571, 0.0176063", \
                            "0.0164165, 0.0164978, 0.0166611, 0.0169152, 0.0171775, 0.017377, 0.0176461", \
                            "0.0164005, 0.0164811, 0.0166434, 0.0168972, 0.0171615, 0.0173931, 0.0174698", \
                            "0.016691, 0.0167698, 0.0169289, 0.0171805, 0.0174457, 0.0176424, 0.0177359", \
                            "0.017705, 0.0177815, 0.0179359, 0.0181813, 0.0184454, 0.0186476, 0.0187878");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("asq_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.210248, 0.224148, 0.249599, 0.289535, 0.356307, 0.491024, 0.815309", \
                            "0.215584, 0.229483, 0.254935, 0.294925, 0.361722, 0.496543, 0.820916", \
                            "0.226898, 0.240792, 0.266236, 0.306241, 0.373095, 0.507732, 0.832146", \
                            "0.250338, 0.26423, 0.289668, 0.329654, 0.396513, 0.531427, 0.855929", \
                            "0.303015, 0.316891, 0.342292, 0.382249, 0.449105, 0.583978, 0.908522", \
                            "0.411636, 0.426698, 0.453976, 0.495966, 0.564487, 0.700101, 1.02455", \
                            "0.606191, 0.62403, 0.656256, 0.704598, 0.779543, 0.920508, 1.24721");
                }
                cell_rise ("asq_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0893306, 0.0993832, 0.120479, 0.166086, 0.275149, 0.557594, 1.2958", \
                            "0.0930288, 0.103082, 0.124178, 0.169837, 0.27908, 0.56132, 1.29989", \
                            "0.101182, 0.111234, 0.132322, 0.177936, 0.28714, 0.570034, 1.30883", \
                            "0.12038, 0.130429, 0.151478, 0.197014, 0.306164, 0.588653, 1.32698", \
                            "0.156071, 0.166903, 0.188878, 0.235033, 0.344306, 0.627012, 1.36548", \
                            "0.20484, 0.217725, 0.242194, 0.290238, 0.399986, 0.682896, 1.42141", \
                            "0.248847, 0.266237, 0.297411, 0.350886, 0.461979, 0.74459, 1.48344");
                }
                fall_transition ("asq_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0351897, 0.0440032, 0.0583722, 0.0811358, 0.135204, 0.282656, 0.694776", \
                            "0.0351867, 0.0440025, 0.0583728, 0.0811325, 0.135197, 0.28273, 0.694788", \
                            "0.0351881, 0.044, 0.0583731, 0.0811388, 0.135205, 0.282716, 0.694808", \
                            "0.0351872, 0.0440033, 0.058376, 0.0811542, 0.135209, 0.282717, 0.694796", \
                            "0.0351982, 0.0440266, 0.0584406, 0.0812451, 0.135257, 0.282743, 0.694796", \
                            "0.0398221, 0.04903, 0.0635863, 0.0856285, 0.138085, 0.283876, 0.694983", \
                            "0.0506324, 0.0612696, 0.0774824, 0.0994289, 0.150041, 0.292157, 0.698222");
                }
                rise_transition ("asq_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0207297, 0.0297354, 0.0516606, 0.106417, 0.255899, 0.656498, 1.70766", \
                            "0.0207344, 0.0297386, 0.0516621, 0.106418, 0.255907, 0.656511, 1.70764", \
                            "0.0207335, 0.0297377, 0.0516652, 0.106425, 0.255908, 0.656493, 1.70766", \
                            "0.0209049, 0.0298702, 0.051767, 0.106481, 0.25592, 0.656494, 1.70765", \
                            "0.023416, 0.0324127, 0.0539498, 0.107705, 0.256181, 0.656495, 1.70766", \
                            "0.0298795, 0.0389285, 0.0596737, 0.111192, 0.257427, 0.656943, 1.70772", \
                            "0.0423962, 0.053489, 0.0743509, 0.120633, 0.260138, 0.65756, 1.7083");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_fall ("asq_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.203806, 0.217737, 0.243224, 0.283288, 0.350321, 0.486022, 0.81118", \
                            "0.207888, 0.221812, 0.247295, 0.287349, 0.354103, 0.489085, 0.814086", \
                            "0.216875, 0.230786, 0.256253, 0.296317, 0.363063, 0.497238, 0.821126", \
                            "0.232333, 0.246234, 0.271687, 0.311759, 0.378683, 0.513683, 0.838867", \
                            "0.25304, 0.266949, 0.292399, 0.332457, 0.399366, 0.534491, 0.85934", \
                            "0.274196, 0.288116, 0.313584, 0.353651, 0.420576, 0.555601, 0.880257", \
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
                            "0.035191, 0.0439953, 0.0583287, 0.0810808, 0.13515, 0.282721, 0.694776", \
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
