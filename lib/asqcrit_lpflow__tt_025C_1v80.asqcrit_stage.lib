/* Written by asqcrit/liberty (command: asqcrit liberty --corners tt_025C_1v80 --sample asqcrit_stage --pending signoff/pending) on 2026-12-25 01:46 UTC from commit 2afb829. Every table is from asqcrit's own ngspice runs at tt_025C_1v80 on the kit's SPICE netlists; only units, thresholds, slew derate, the driver waveform and the kit cells' index grids were read from the shipped sky130_fd_sc_hd__tt_025C_1v80 Liberty. doc/liberty.rst defines each figure. */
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
    lu_table_template ("asq_delay_8x8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
    }
    power_lut_template ("asq_power_8x8") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
    }

    cell ("asqcrit_stage") {
        dont_use : true;
        cell_leakage_power : 0.73605;
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "!A&EN&!EN_B";
            value : 0.407111;
        }
        leakage_power () {
            when : "A&EN&!EN_B";
            value : 1.06499;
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
        pin ("A") {
            direction : "input";
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00358836;
            rise_capacitance : 0.00359109;
            fall_capacitance : 0.00358562;
        }
        pin ("EN") {
            direction : "input";
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.000545386;
            rise_capacitance : 0.000536852;
            fall_capacitance : 0.000553921;
        }
        pin ("EN_B") {
            direction : "input";
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00143883;
            rise_capacitance : 0.00143089;
            fall_capacitance : 0.00144676;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.121;
            max_transition : 1.56757;
            power_down_function : "(!VPWR+VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                fall_power ("asq_power_8x8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00124817, 0.00311584, 0.00777817, 0.0135975, 0.0194169, 0.0484711, 0.121");
                    values ("0.0131265, 0.0131143, 0.0131005, 0.013091, 0.0130956, 0.0131006, 0.013084, 0.0130387", \
                            "0.0127591, 0.0127562, 0.0127547, 0.0127574, 0.0127771, 0.012795, 0.0128775, 0.0129049", \
                            "0.0123266, 0.0123455, 0.0123818, 0.0124244, 0.0124555, 0.0124837, 0.0126381, 0.0127769", \
                            "0.0119688, 0.0119972, 0.0120637, 0.0121678, 0.0122408, 0.01229, 0.012446, 0.0126647", \
                            "0.0120212, 0.0120338, 0.0120794, 0.0121976, 0.0122886, 0.012389, 0.0127086, 0.0129345", \
                            "0.0132242, 0.0131839, 0.0131315, 0.0131201, 0.0131848, 0.0132711, 0.0136815, 0.0142808", \
                            "0.0154081, 0.0152705, 0.0150347, 0.0147674, 0.014679, 0.014687, 0.0150306, 0.0157816", \
                            "0.0181362, 0.0178894, 0.0174282, 0.0168105, 0.0164967, 0.0163783, 0.0165284, 0.0173604");
                }
                rise_power ("asq_power_8x8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00124817, 0.00311584, 0.00777817, 0.0135975, 0.0194169, 0.0484711, 0.121");
                    values ("0.0275025, 0.0274809, 0.027446, 0.0274019, 0.0273952, 0.0274234, 0.0274711, 0.0276813", \
                            "0.0273196, 0.027313, 0.0272968, 0.0272691, 0.0272476, 0.0272362, 0.0273932, 0.0276896", \
                            "0.0270022, 0.0270155, 0.0270368, 0.027064, 0.0270889, 0.0271142, 0.0273443, 0.0276376", \
                            "0.0268444, 0.0268503, 0.0268705, 0.0269158, 0.026943, 0.0269579, 0.0269096, 0.0269779", \
                            "0.0273944, 0.0273638, 0.0273164, 0.0272821, 0.0272926, 0.02732, 0.0275786, 0.0275563", \
                            "0.029753, 0.0296543, 0.0294618, 0.0291757, 0.0289993, 0.0289109, 0.0288535, 0.0290537", \
                            "0.0330355, 0.0328769, 0.03255, 0.0320024, 0.0315978, 0.0313475, 0.0309155, 0.0308208", \
                            "0.0365817, 0.0363737, 0.0359333, 0.0351554, 0.0345362, 0.0341233, 0.0332359, 0.0328414");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("asq_delay_8x8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00124817, 0.00311584, 0.00777817, 0.0135975, 0.0194169, 0.0484711, 0.121");
                    values ("0.0622442, 0.0686931, 0.0834497, 0.118069, 0.160744, 0.202731, 0.40981, 0.926296", \
                            "0.0661152, 0.0725919, 0.0873875, 0.122043, 0.164742, 0.206705, 0.41369, 0.930151", \
                            "0.0762922, 0.0827931, 0.0976324, 0.132344, 0.175069, 0.217039, 0.423919, 0.940298", \
                            "0.101235, 0.107912, 0.122768, 0.157349, 0.200001, 0.242034, 0.448951, 0.9652", \
                            "0.141839, 0.151285, 0.171431, 0.212442, 0.257026, 0.299643, 0.507031, 1.02328", \
                            "0.196551, 0.210121, 0.239358, 0.298477, 0.35925, 0.412637, 0.635764, 1.15642", \
                            "0.23891, 0.255599, 0.29178, 0.365672, 0.441848, 0.508132, 0.768447, 1.30513", \
                            "0.272532, 0.291633, 0.333145, 0.418281, 0.506478, 0.583462, 0.879967, 1.44727");
                }
                cell_rise ("asq_delay_8x8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00124817, 0.00311584, 0.00777817, 0.0135975, 0.0194169, 0.0484711, 0.121");
                    values ("0.0370464, 0.0423444, 0.0548932, 0.0849311, 0.121609, 0.158395, 0.343196, 0.805661", \
                            "0.0421123, 0.0473564, 0.0597894, 0.0896889, 0.126242, 0.162881, 0.34721, 0.80957", \
                            "0.0539023, 0.0589443, 0.0709768, 0.10036, 0.136647, 0.173154, 0.357313, 0.819384", \
                            "0.0745595, 0.0807203, 0.0942886, 0.124091, 0.159718, 0.195776, 0.379107, 0.840771", \
                            "0.101156, 0.110001, 0.128495, 0.165708, 0.205822, 0.243433, 0.426492, 0.887774", \
                            "0.129981, 0.142916, 0.17015, 0.223054, 0.275513, 0.321953, 0.525229, 0.990332", \
                            "0.145488, 0.161552, 0.195589, 0.262095, 0.327346, 0.383251, 0.61611, 1.10204", \
                            "0.153115, 0.171599, 0.210925, 0.287998, 0.363841, 0.428384, 0.688675, 1.20787");
                }
                fall_transition ("asq_delay_8x8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00124817, 0.00311584, 0.00777817, 0.0135975, 0.0194169, 0.0484711, 0.121");
                    values ("0.0437735, 0.0501193, 0.067115, 0.113601, 0.174541, 0.237136, 0.553795, 1.34849", \
                            "0.0438183, 0.0501837, 0.0671844, 0.113631, 0.174555, 0.237132, 0.553807, 1.34846", \
                            "0.0444759, 0.0508592, 0.0678409, 0.113954, 0.174678, 0.237202, 0.553845, 1.34848", \
                            "0.0550267, 0.0601464, 0.0748481, 0.116921, 0.175645, 0.237635, 0.554, 1.34849", \
                            "0.0874231, 0.0926893, 0.106455, 0.142384, 0.191535, 0.246343, 0.554467, 1.34853", \
                            "0.142736, 0.150172, 0.168612, 0.209749, 0.257982, 0.30603, 0.576602, 1.34866", \
                            "0.194137, 0.203616, 0.226347, 0.274369, 0.328539, 0.380468, 0.634242, 1.36272", \
                            "0.241635, 0.252434, 0.277156, 0.330793, 0.390943, 0.447282, 0.706997, 1.39949");
                }
                rise_transition ("asq_delay_8x8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00124817, 0.00311584, 0.00777817, 0.0135975, 0.0194169, 0.0484711, 0.121");
                    values ("0.0385844, 0.0461994, 0.0651479, 0.116353, 0.184362, 0.253683, 0.603634, 1.481", \
                            "0.0390107, 0.0467017, 0.0657159, 0.116634, 0.18449, 0.253767, 0.603635, 1.48102", \
                            "0.0442668, 0.0512905, 0.0695503, 0.118287, 0.1851, 0.254066, 0.60366, 1.481", \
                            "0.06291, 0.0692053, 0.0849257, 0.129796, 0.190966, 0.256594, 0.603752, 1.481", \
                            "0.0979481, 0.104674, 0.121177, 0.163848, 0.21995, 0.279765, 0.607357, 1.481", \
                            "0.160351, 0.168171, 0.187057, 0.23327, 0.291156, 0.349272, 0.649856, 1.48629", \
                            "0.219575, 0.22857, 0.250142, 0.301232, 0.363058, 0.42386, 0.721744, 1.51698", \
                            "0.272702, 0.282739, 0.306809, 0.362578, 0.428332, 0.492062, 0.797788, 1.56757");
                }
            }
        }
    }

}
