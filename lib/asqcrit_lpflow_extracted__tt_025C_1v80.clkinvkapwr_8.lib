/* Written by asqcrit/liberty (command: asqcrit liberty --corners tt_025C_1v80 --extracted build/extracted --sample clkinvkapwr_8 --pending signoff/pending) on 2026-12-25 01:46 UTC from commit 2afb829. Every table is from asqcrit's own ngspice runs at tt_025C_1v80 on the netlists that signoff extract wrote from the kit's layouts with Magic into build/extracted; only units, thresholds, slew derate, the driver waveform and the kit cells' index grids were read from the shipped sky130_fd_sc_hd__tt_025C_1v80 Liberty. doc/liberty.rst defines each figure. */
library ("asqcrit_lpflow_extracted__tt_025C_1v80") {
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
    voltage_map ("KAPWR", 1.8);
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
    lu_table_template ("asq_delay_11x11") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    power_lut_template ("asq_power_11x11") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }

    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_8") {
        area : 16.2656;
        always_on : true;
        cell_leakage_power : 0.0164922;
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "!A";
            value : 0.000463731;
        }
        leakage_power () {
            when : "A";
            value : 0.0325207;
        }
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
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
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0220899;
            rise_capacitance : 0.0221219;
            fall_capacitance : 0.0220579;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 1.42457;
            max_transition : 1.28261;
            power_down_function : "(!KAPWR+VGND)";
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                fall_power ("asq_power_11x11") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00188259, 0.00708829, 0.0168885, 0.0266887, 0.0635884, 0.100488, 0.239421, 0.378354, 0.901462, 1.42457");
                    values ("-0.0166316, -0.0161055, -0.0145992, -0.0130013, -0.0121666, -0.0109744, -0.0105183, -0.00996976, -0.00956856, -0.00946281, -0.00943636", \
                            "-0.0193993, -0.0189447, -0.017487, -0.0155843, -0.0143779, -0.0123182, -0.0115256, -0.0105151, -0.0101663, -0.0099356, -0.00993575", \
                            "-0.02152, -0.0212281, -0.0202095, -0.0186002, -0.0173488, -0.0145993, -0.0132877, -0.0115096, -0.0109101, -0.0102574, -0.0100733", \
                            "-0.0222073, -0.0220147, -0.021313, -0.0201115, -0.0190737, -0.0163597, -0.0148122, -0.0124303, -0.0115795, -0.010485, -0.0103032", \
                            "-0.0223752, -0.0222411, -0.0217368, -0.0208253, -0.0199886, -0.0175449, -0.015958, -0.0132215, -0.0121645, -0.0109045, -0.010523", \
                            "-0.0221281, -0.0220764, -0.0218465, -0.0213526, -0.0208393, -0.0190704, -0.0176673, -0.0146721, -0.0133036, -0.0115208, -0.0109547", \
                            "-0.0215169, -0.0215223, -0.0214772, -0.0212533, -0.0209569, -0.0197275, -0.0185921, -0.0157253, -0.0142125, -0.0120537, -0.0113293", \
                            "-0.0194996, -0.0196112, -0.0198971, -0.0201337, -0.0201895, -0.0198589, -0.0192783, -0.0171472, -0.0156548, -0.0130552, -0.0120608", \
                            "-0.0170184, -0.0172239, -0.0177984, -0.0184222, -0.0187619, -0.0191272, -0.0189922, -0.0176857, -0.016439, -0.0138026, -0.0126506", \
                            "-0.0103789, -0.0107733, -0.0119405, -0.0133672, -0.0142886, -0.0160366, -0.0167526, -0.0171809, -0.0167207, -0.0147413, -0.0135363", \
                            "-0.00305084, -0.00360167, -0.00527716, -0.00742506, -0.00888217, -0.0119025, -0.0133904, -0.015387, -0.0157407, -0.0148686, -0.0138874");
                }
                rise_power ("asq_power_11x11") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00188259, 0.00708829, 0.0168885, 0.0266887, 0.0635884, 0.100488, 0.239421, 0.378354, 0.901462, 1.42457");
                    values ("0.0606059, 0.0611121, 0.0624936, 0.0638517, 0.064529, 0.0654516, 0.0656316, 0.0657222, 0.0656597, 0.0655548, 0.0655796", \
                            "0.0593434, 0.0596848, 0.0607586, 0.0621362, 0.0630108, 0.0645281, 0.0650585, 0.0654061, 0.0654309, 0.0653554, 0.0656003", \
                            "0.0586567, 0.0588385, 0.0594601, 0.060428, 0.0611894, 0.0629585, 0.0638403, 0.064931, 0.0650446, 0.0648431, 0.0650137", \
                            "0.0585947, 0.0587005, 0.0590875, 0.0597433, 0.060309, 0.0618747, 0.062836, 0.0643507, 0.064748, 0.0644409, 0.0645239", \
                            "0.0587489, 0.0588089, 0.0590497, 0.0595059, 0.0599307, 0.06123, 0.0621445, 0.0638356, 0.0644177, 0.0643337, 0.0642417", \
                            "0.0594106, 0.0594032, 0.0594274, 0.0595782, 0.0597778, 0.06057, 0.0612648, 0.0629383, 0.0637309, 0.0642556, 0.0642615", \
                            "0.0602784, 0.0602221, 0.0600919, 0.0600252, 0.0600614, 0.0604628, 0.0609367, 0.0623659, 0.0632036, 0.0640941, 0.0642703", \
                            "0.0626748, 0.0625237, 0.0621055, 0.0616495, 0.0613949, 0.0610855, 0.0611326, 0.0618387, 0.0625142, 0.0636827, 0.0641376", \
                            "0.0653918, 0.0651552, 0.0644804, 0.0636911, 0.0631947, 0.0622943, 0.0619728, 0.0619715, 0.0623533, 0.0634094, 0.06395", \
                            "0.0723231, 0.071911, 0.070698, 0.0692071, 0.0682135, 0.0661278, 0.0650619, 0.0635444, 0.0631775, 0.0633491, 0.0637764", \
                            "0.0797872, 0.0792253, 0.0775356, 0.0753949, 0.0739366, 0.0707675, 0.0690293, 0.0660888, 0.0649759, 0.0639667, 0.0640304");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("asq_delay_11x11") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00188259, 0.00708829, 0.0168885, 0.0266887, 0.0635884, 0.100488, 0.239421, 0.378354, 0.901462, 1.42457");
                    values ("0.016839, 0.01793, 0.0218566, 0.0287832, 0.0354149, 0.0595855, 0.0834009, 0.172644, 0.261716, 0.597289, 0.932792", \
                            "0.0208909, 0.0219419, 0.0258176, 0.0328241, 0.0395767, 0.0640561, 0.0880219, 0.177399, 0.266551, 0.602017, 0.937445", \
                            "0.0280566, 0.0296853, 0.0350797, 0.0432912, 0.0500586, 0.0746905, 0.0988307, 0.188535, 0.277751, 0.61309, 0.948605", \
                            "0.0330801, 0.0351944, 0.0421901, 0.0528313, 0.0615886, 0.0873635, 0.111528, 0.201412, 0.290747, 0.62625, 0.961666", \
                            "0.0365541, 0.0390775, 0.0474205, 0.0600824, 0.0704961, 0.100281, 0.12443, 0.214351, 0.303749, 0.639358, 0.974772", \
                            "0.0414437, 0.0447539, 0.0556782, 0.0722187, 0.0857886, 0.124522, 0.153862, 0.244412, 0.33384, 0.669613, 1.00514", \
                            "0.0439191, 0.0478768, 0.0609369, 0.0807096, 0.0969177, 0.143101, 0.178016, 0.274766, 0.364101, 0.699893, 1.03545", \
                            "0.0450836, 0.0502337, 0.0672539, 0.0930817, 0.114281, 0.174642, 0.220164, 0.34257, 0.434434, 0.769868, 1.10541", \
                            "0.0428975, 0.0489961, 0.069181, 0.0998957, 0.125165, 0.19724, 0.251588, 0.39738, 0.503923, 0.840136, 1.17551", \
                            "0.0317899, 0.0395897, 0.0654731, 0.105054, 0.137778, 0.231654, 0.302669, 0.49296, 0.631469, 1.00313, 1.33773", \
                            "0.0162593, 0.0253827, 0.0557282, 0.1023, 0.140937, 0.252331, 0.336961, 0.564112, 0.729262, 1.16435, 1.50082");
                }
                cell_rise ("asq_delay_11x11") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00188259, 0.00708829, 0.0168885, 0.0266887, 0.0635884, 0.100488, 0.239421, 0.378354, 0.901462, 1.42457");
                    values ("0.0154027, 0.0164329, 0.0201324, 0.0266585, 0.0329346, 0.055942, 0.0786653, 0.16393, 0.249158, 0.56999, 0.89078", \
                            "0.0212681, 0.02222, 0.0257573, 0.0322426, 0.0385601, 0.0617375, 0.0845615, 0.169886, 0.255084, 0.57589, 0.89673", \
                            "0.0321179, 0.0336616, 0.0386604, 0.0459555, 0.0521672, 0.0753395, 0.0982566, 0.183806, 0.269016, 0.589656, 0.910498", \
                            "0.0413314, 0.0433929, 0.0500397, 0.0598156, 0.0676973, 0.0913053, 0.114207, 0.199862, 0.285166, 0.605733, 0.926513", \
                            "0.0489729, 0.0514868, 0.0595773, 0.0714222, 0.0809102, 0.107454, 0.13029, 0.21595, 0.301306, 0.621927, 0.942606", \
                            "0.0634145, 0.0667972, 0.0777087, 0.093658, 0.106367, 0.141527, 0.167637, 0.253174, 0.338559, 0.659365, 0.980064", \
                            "0.0754132, 0.0795076, 0.0927577, 0.11219, 0.127674, 0.170297, 0.201637, 0.290562, 0.375893, 0.696768, 1.01753", \
                            "0.0985605, 0.10393, 0.121455, 0.147437, 0.168262, 0.225575, 0.26738, 0.376746, 0.462258, 0.783027, 1.10382", \
                            "0.118426, 0.124782, 0.145646, 0.176867, 0.202074, 0.271796, 0.322633, 0.454495, 0.548912, 0.8694, 1.19012", \
                            "0.158275, 0.166362, 0.193112, 0.233684, 0.266857, 0.35991, 0.428261, 0.604741, 0.729258, 1.06891, 1.38933", \
                            "0.193777, 0.203191, 0.234475, 0.282295, 0.321703, 0.433486, 0.51637, 0.73099, 0.881739, 1.26891, 1.58891");
                }
                fall_transition ("asq_delay_11x11") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00188259, 0.00708829, 0.0168885, 0.0266887, 0.0635884, 0.100488, 0.239421, 0.378354, 0.901462, 1.42457");
                    values ("0.00845871, 0.00961671, 0.0140032, 0.0222692, 0.0305493, 0.0617485, 0.092962, 0.210476, 0.327996, 0.770468, 1.21278", \
                            "0.00901074, 0.0100095, 0.0140035, 0.0222681, 0.0305528, 0.0617506, 0.0929554, 0.210476, 0.327996, 0.770428, 1.21282", \
                            "0.0146527, 0.0157647, 0.019451, 0.0253986, 0.0322669, 0.0617479, 0.0929583, 0.210467, 0.327996, 0.770425, 1.2128", \
                            "0.0199545, 0.0213628, 0.026011, 0.0331128, 0.0389571, 0.0642697, 0.0933245, 0.210477, 0.327988, 0.770476, 1.21283", \
                            "0.0246484, 0.0263266, 0.0318004, 0.0400733, 0.0469486, 0.0697877, 0.0963668, 0.210477, 0.327983, 0.770411, 1.21284", \
                            "0.0340396, 0.0362522, 0.0433969, 0.0540066, 0.0626841, 0.0880129, 0.110031, 0.212513, 0.327996, 0.770457, 1.21282", \
                            "0.042189, 0.0448555, 0.0534437, 0.0660936, 0.0763495, 0.105819, 0.128841, 0.221007, 0.329593, 0.770477, 1.21279", \
                            "0.0584409, 0.0619495, 0.0732872, 0.0899448, 0.103334, 0.141102, 0.169916, 0.254801, 0.349343, 0.770471, 1.21282", \
                            "0.072756, 0.0769292, 0.0904694, 0.110459, 0.126523, 0.171498, 0.205379, 0.299148, 0.382561, 0.774489, 1.21284", \
                            "0.102123, 0.107455, 0.12492, 0.151025, 0.172151, 0.231213, 0.275173, 0.393868, 0.483246, 0.820459, 1.22265", \
                            "0.128827, 0.135028, 0.155488, 0.186391, 0.211589, 0.282408, 0.335029, 0.475419, 0.579383, 0.896903, 1.26546");
                }
                rise_transition ("asq_delay_11x11") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00188259, 0.00708829, 0.0168885, 0.0266887, 0.0635884, 0.100488, 0.239421, 0.378354, 0.901462, 1.42457");
                    values ("0.00920307, 0.0104144, 0.014967, 0.0235466, 0.032115, 0.0643729, 0.0966357, 0.218094, 0.339537, 0.796814, 1.25402", \
                            "0.00992349, 0.0109024, 0.014977, 0.0235415, 0.0321147, 0.0643749, 0.0966318, 0.218078, 0.339537, 0.796823, 1.25399", \
                            "0.0163505, 0.0173959, 0.0202135, 0.0263696, 0.0335527, 0.0643747, 0.0966361, 0.218093, 0.339543, 0.7968, 1.25403", \
                            "0.0218722, 0.0231298, 0.0273306, 0.0336383, 0.0392981, 0.066143, 0.0967075, 0.218093, 0.33954, 0.796777, 1.25403", \
                            "0.0270137, 0.0284813, 0.0333181, 0.0407756, 0.0470681, 0.0705445, 0.0988123, 0.218093, 0.339533, 0.79681, 1.25401", \
                            "0.0374683, 0.0394183, 0.0457195, 0.0550856, 0.0628277, 0.0858139, 0.10949, 0.218829, 0.339544, 0.796825, 1.25403", \
                            "0.0464927, 0.0488971, 0.0566123, 0.0678568, 0.0769415, 0.103377, 0.124903, 0.22449, 0.33986, 0.796823, 1.25399", \
                            "0.0641443, 0.0674328, 0.0780211, 0.0933246, 0.105402, 0.138995, 0.164782, 0.250392, 0.352753, 0.796826, 1.25403", \
                            "0.0793522, 0.083337, 0.0962873, 0.115171, 0.130033, 0.170506, 0.200604, 0.286635, 0.377874, 0.79758, 1.25401", \
                            "0.11004, 0.115197, 0.132266, 0.157805, 0.178188, 0.233273, 0.272887, 0.378644, 0.460622, 0.826761, 1.25658", \
                            "0.137699, 0.143691, 0.163782, 0.194434, 0.21929, 0.287196, 0.335704, 0.461174, 0.554197, 0.884032, 1.28261");
                }
            }
        }
    }

}
