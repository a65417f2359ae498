/* Written by asqcrit/liberty (command: asqcrit liberty --corners tt_025C_1v80 --sample clkinvkapwr_8 --pending signoff/pending) on 2026-12-25 01:24 UTC from commit 6c45fb0. Every table is from asqcrit's own ngspice runs at tt_025C_1v80 on the kit's SPICE netlists; only units, thresholds, slew derate, the driver waveform and the kit cells' index grids were read from the shipped sky130_fd_sc_hd__tt_025C_1v80 Liberty. doc/liberty.rst defines each figure. */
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
    lu_table_template ("asq_delay_12x14") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    }
    power_lut_template ("asq_power_12x14") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    }

    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_8") {
        area : 16.2656;
        always_on : true;
        cell_leakage_power : 0.0166694;
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "!A";
            value : 0.000605258;
        }
        leakage_power () {
            when : "A";
            value : 0.0327335;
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
            capacitance : 0.0179908;
            rise_capacitance : 0.0180321;
            fall_capacitance : 0.0179495;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 1.42457;
            max_transition : 1.27887;
            power_down_function : "(!KAPWR+VGND)";
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                fall_power ("asq_power_12x14") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00188259, 0.00448544, 0.00708829, 0.0119884, 0.0168885, 0.0266887, 0.0451385, 0.0635884, 0.100488, 0.239421, 0.378354, 0.901462, 1.42457");
                    values ("-0.0239601, -0.0231446, -0.0219453, -0.021013, -0.0197461, -0.0189015, -0.0178947, -0.0170167, -0.0166032, -0.0161666, -0.015667, -0.0153301, -0.0152018, -0.0151799", \
                            "-0.0257623, -0.0252703, -0.0243613, -0.0235607, -0.0223155, -0.0213489, -0.0199957, -0.0185825, -0.0178334, -0.0170634, -0.016128, -0.0158087, -0.0155993, -0.0155968", \
                            "-0.0268342, -0.0265485, -0.0260281, -0.0255326, -0.0246736, -0.0239094, -0.0226392, -0.0209728, -0.019902, -0.0186438, -0.0169938, -0.0164478, -0.0158579, -0.0156919", \
                            "-0.0269774, -0.0268085, -0.0264875, -0.0261695, -0.0255897, -0.025042, -0.0240531, -0.0225604, -0.0214589, -0.0200003, -0.0178056, -0.0170371, -0.0160824, -0.0158889", \
                            "-0.026847, -0.0267331, -0.0265353, -0.0263232, -0.0259148, -0.0255121, -0.0247476, -0.0234934, -0.0224787, -0.0210059, -0.0185021, -0.0175503, -0.0164233, -0.0160833", \
                            "-0.0261729, -0.0261781, -0.0261451, -0.0260799, -0.0259122, -0.0257151, -0.0252892, -0.0244816, -0.0237321, -0.0224695, -0.0197699, -0.0185459, -0.0169615, -0.0164614", \
                            "-0.0252721, -0.025358, -0.0254507, -0.0254901, -0.0254863, -0.025426, -0.0252241, -0.0247332, -0.0242107, -0.0232232, -0.0206769, -0.0193328, -0.0174137, -0.0167864", \
                            "-0.0227217, -0.0229703, -0.0233104, -0.0235487, -0.0238433, -0.0240222, -0.0241995, -0.0242324, -0.0240993, -0.0236581, -0.021854, -0.0205561, -0.018284, -0.0174153", \
                            "-0.0197826, -0.0201741, -0.0207355, -0.0211523, -0.0217114, -0.0220971, -0.022592, -0.0230464, -0.0232198, -0.0232214, -0.0222277, -0.0211772, -0.0188958, -0.0179137", \
                            "-0.0161205, -0.0166554, -0.017445, -0.0180505, -0.0188938, -0.0195027, -0.0203376, -0.021235, -0.021724, -0.022175, -0.0220646, -0.0213876, -0.0193772, -0.0183344", \
                            "-0.0122791, -0.0129374, -0.0139286, -0.0147052, -0.0158122, -0.0166324, -0.0177921, -0.0191119, -0.019899, -0.0207701, -0.0214904, -0.0212125, -0.0196262, -0.0186172", \
                            "-0.00428276, -0.00514278, -0.00647388, -0.00754758, -0.0091264, -0.0103347, -0.0121057, -0.0142331, -0.0155912, -0.0172619, -0.0195572, -0.0200804, -0.0195911, -0.0188228");
                }
                rise_power ("asq_power_12x14") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00188259, 0.00448544, 0.00708829, 0.0119884, 0.0168885, 0.0266887, 0.0451385, 0.0635884, 0.100488, 0.239421, 0.378354, 0.901462, 1.42457");
                    values ("0.0462461, 0.046887, 0.0478477, 0.0485591, 0.0494633, 0.0500314, 0.0506888, 0.0512591, 0.0514997, 0.0516194, 0.05164, 0.0515688, 0.0515348, 0.0515533", \
                            "0.0459379, 0.0462765, 0.0468694, 0.0473712, 0.048126, 0.0486993, 0.0494995, 0.0503514, 0.0508051, 0.0512222, 0.0514113, 0.0513853, 0.0512592, 0.0515026", \
                            "0.0459228, 0.0460845, 0.0463755, 0.0466454, 0.0470936, 0.0474859, 0.0481381, 0.049018, 0.0496072, 0.0503104, 0.0511164, 0.0511482, 0.050795, 0.0509378", \
                            "0.0461746, 0.0462448, 0.04639, 0.0465404, 0.0468171, 0.0470761, 0.0475368, 0.0482504, 0.0487994, 0.0495586, 0.0507066, 0.0509563, 0.0504605, 0.050484", \
                            "0.0465145, 0.0465296, 0.0465855, 0.0466604, 0.0468223, 0.0469917, 0.0473211, 0.0478723, 0.0483389, 0.0490517, 0.0503355, 0.0507366, 0.0504172, 0.0502457", \
                            "0.0474649, 0.0473901, 0.0473062, 0.0472648, 0.0472471, 0.0472718, 0.0473787, 0.0476496, 0.0479317, 0.0484467, 0.0496953, 0.0502647, 0.0504636, 0.0503535", \
                            "0.0485636, 0.048413, 0.0482173, 0.0480868, 0.0479351, 0.0478519, 0.0477901, 0.0478384, 0.0479676, 0.0482839, 0.0493086, 0.049907, 0.050397, 0.0504422", \
                            "0.0514267, 0.05112, 0.0506948, 0.0503865, 0.0499766, 0.0496919, 0.0493177, 0.0489492, 0.0487802, 0.0486917, 0.0490548, 0.0494972, 0.0502155, 0.0504725", \
                            "0.0545576, 0.0541145, 0.0534824, 0.0530114, 0.0523671, 0.0519036, 0.0512589, 0.0505339, 0.0501085, 0.0496548, 0.0493497, 0.0495184, 0.0500901, 0.0504241", \
                            "0.0583565, 0.0577772, 0.0569303, 0.0562854, 0.0553865, 0.0547281, 0.0537919, 0.0526894, 0.0519929, 0.0511515, 0.0500962, 0.0499095, 0.0501388, 0.0504285", \
                            "0.0622856, 0.0615876, 0.0605487, 0.0597436, 0.0586039, 0.0577584, 0.0565418, 0.0550805, 0.0541287, 0.0529204, 0.0511289, 0.050588, 0.0503298, 0.0505037", \
                            "0.0703826, 0.0694895, 0.0681215, 0.0670319, 0.0654503, 0.0642515, 0.0624968, 0.0603461, 0.0589098, 0.057009, 0.0537931, 0.0525241, 0.0511304, 0.0509434");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("asq_delay_12x14") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00188259, 0.00448544, 0.00708829, 0.0119884, 0.0168885, 0.0266887, 0.0451385, 0.0635884, 0.100488, 0.239421, 0.378354, 0.901462, 1.42457");
                    values ("0.011622, 0.0127928, 0.0149173, 0.016949, 0.0205903, 0.024069, 0.0307631, 0.0429621, 0.0549664, 0.0787771, 0.168003, 0.257067, 0.592631, 0.928136", \
                            "0.0153199, 0.0167511, 0.01911, 0.0210736, 0.0246644, 0.0281671, 0.034965, 0.0473456, 0.0594715, 0.0834262, 0.172774, 0.261916, 0.597369, 0.932794", \
                            "0.0199585, 0.0221423, 0.0257277, 0.0288444, 0.0338983, 0.0382454, 0.0455874, 0.0579765, 0.0701855, 0.0942989, 0.183948, 0.273154, 0.608448, 0.94396", \
                            "0.0228895, 0.0257463, 0.030418, 0.0344668, 0.0410149, 0.0466466, 0.056208, 0.07069, 0.0829427, 0.107061, 0.196865, 0.286164, 0.621633, 0.957033", \
                            "0.0245968, 0.028016, 0.0336031, 0.0384381, 0.0462466, 0.0529499, 0.0643243, 0.0815432, 0.0956813, 0.120022, 0.20984, 0.299197, 0.63475, 0.970142", \
                            "0.0261287, 0.0306191, 0.0379436, 0.0442801, 0.0545044, 0.0632662, 0.0781068, 0.100526, 0.118905, 0.149105, 0.239972, 0.32934, 0.66503, 1.00053", \
                            "0.0258596, 0.0312221, 0.0399715, 0.0475429, 0.0597618, 0.0702372, 0.0879718, 0.114732, 0.13664, 0.172585, 0.270388, 0.359647, 0.695343, 1.03086", \
                            "0.0219839, 0.0289471, 0.0403135, 0.0501588, 0.0660806, 0.0797552, 0.10294, 0.137941, 0.16657, 0.213456, 0.337784, 0.430075, 0.765376, 1.10086", \
                            "0.015817, 0.0240415, 0.0374793, 0.0491332, 0.0680132, 0.0842612, 0.111868, 0.153635, 0.187831, 0.243815, 0.391921, 0.499347, 0.835685, 1.17099", \
                            "0.00722808, 0.0166532, 0.0320738, 0.0454698, 0.0672078, 0.085952, 0.117872, 0.166299, 0.206021, 0.271103, 0.443105, 0.567543, 0.917061, 1.25203", \
                            "-0.00233496, 0.00810849, 0.0252264, 0.040119, 0.0643244, 0.0852293, 0.120895, 0.175144, 0.219731, 0.292875, 0.486216, 0.62588, 0.998778, 1.33329", \
                            "-0.0232453, -0.0111271, 0.00881807, 0.0262274, 0.0546027, 0.0791728, 0.121212, 0.185411, 0.238372, 0.325508, 0.556302, 0.722842, 1.1598, 1.49644");
                }
                cell_rise ("asq_delay_12x14") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00188259, 0.00448544, 0.00708829, 0.0119884, 0.0168885, 0.0266887, 0.0451385, 0.0635884, 0.100488, 0.239421, 0.378354, 0.901462, 1.42457");
                    values ("0.0110732, 0.01214, 0.014071, 0.0159202, 0.0192605, 0.0224783, 0.0287392, 0.0402788, 0.0516936, 0.0743882, 0.159618, 0.244833, 0.565653, 0.88643", \
                            "0.0165319, 0.0179292, 0.0200187, 0.0217553, 0.0249978, 0.0281916, 0.0344729, 0.0460854, 0.057561, 0.080341, 0.165603, 0.250784, 0.571566, 0.892398", \
                            "0.0245399, 0.0267489, 0.030241, 0.0331812, 0.0378273, 0.0417538, 0.04824, 0.0597931, 0.0712863, 0.0941362, 0.17958, 0.264755, 0.585337, 0.906185", \
                            "0.0313883, 0.0343661, 0.0390614, 0.0430033, 0.0491995, 0.0543983, 0.0630562, 0.0759105, 0.0873441, 0.11017, 0.195693, 0.280942, 0.60144, 0.922198", \
                            "0.0370142, 0.0406426, 0.046371, 0.0511781, 0.058725, 0.0650382, 0.0755078, 0.0910041, 0.103554, 0.126315, 0.21183, 0.297123, 0.617662, 0.938311", \
                            "0.0476951, 0.0525227, 0.0601949, 0.0666658, 0.0768431, 0.0853559, 0.0994254, 0.12008, 0.136664, 0.163565, 0.249142, 0.334444, 0.655146, 0.975803", \
                            "0.0567338, 0.0624977, 0.0717171, 0.0795374, 0.0918932, 0.102258, 0.119405, 0.14453, 0.164611, 0.196951, 0.28659, 0.371843, 0.692586, 1.01329", \
                            "0.0746977, 0.082095, 0.0940462, 0.104283, 0.120619, 0.134437, 0.157441, 0.191263, 0.218252, 0.261452, 0.372657, 0.458295, 0.778918, 1.09963", \
                            "0.0906031, 0.099248, 0.113297, 0.125404, 0.14485, 0.161411, 0.189161, 0.23022, 0.263074, 0.315624, 0.449787, 0.544998, 0.865329, 1.186", \
                            "0.10755, 0.117366, 0.133397, 0.147276, 0.169685, 0.188872, 0.221217, 0.269416, 0.308159, 0.370238, 0.528186, 0.639236, 0.96508, 1.28559", \
                            "0.123567, 0.134368, 0.152079, 0.167469, 0.192408, 0.213846, 0.250147, 0.304568, 0.348521, 0.419145, 0.598784, 0.724433, 1.06494, 1.38527", \
                            "0.153884, 0.166285, 0.186769, 0.204674, 0.233848, 0.259063, 0.302025, 0.367014, 0.419929, 0.505495, 0.723949, 0.876097, 1.26499, 1.58492");
                }
                fall_transition ("asq_delay_12x14") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00188259, 0.00448544, 0.00708829, 0.0119884, 0.0168885, 0.0266887, 0.0451385, 0.0635884, 0.100488, 0.239421, 0.378354, 0.901462, 1.42457");
                    values ("0.00439374, 0.00552725, 0.00773317, 0.00992592, 0.0140544, 0.018182, 0.0264668, 0.0420647, 0.0576668, 0.0888735, 0.206394, 0.323914, 0.766391, 1.20875", \
                            "0.00621176, 0.00707358, 0.00870073, 0.0105033, 0.0142081, 0.0181893, 0.026471, 0.0420636, 0.057665, 0.0888785, 0.206385, 0.323909, 0.766357, 1.20875", \
                            "0.0102076, 0.011718, 0.0141752, 0.0162821, 0.0197251, 0.0226052, 0.0290244, 0.0427992, 0.0577177, 0.0888781, 0.206394, 0.323911, 0.766381, 1.20873", \
                            "0.0141856, 0.0161752, 0.0193302, 0.0220134, 0.0263399, 0.0300694, 0.0364977, 0.0478558, 0.0608658, 0.0895037, 0.206382, 0.323912, 0.766348, 1.20869", \
                            "0.0176744, 0.0200834, 0.0238703, 0.027067, 0.0321667, 0.0365281, 0.0439725, 0.0554625, 0.0668498, 0.0929127, 0.206392, 0.323889, 0.766374, 1.20874", \
                            "0.0246654, 0.0278838, 0.032925, 0.0371515, 0.0438112, 0.04943, 0.0589005, 0.073318, 0.0853934, 0.10727, 0.208781, 0.323913, 0.766392, 1.20876", \
                            "0.0308401, 0.0347078, 0.0407887, 0.0458817, 0.0538799, 0.0606031, 0.0718409, 0.0887661, 0.10278, 0.126353, 0.217653, 0.325741, 0.766384, 1.20875", \
                            "0.0435856, 0.0485943, 0.0565313, 0.0632235, 0.0737727, 0.0826332, 0.0973727, 0.119294, 0.137185, 0.166779, 0.252101, 0.346073, 0.766348, 1.20876", \
                            "0.0552514, 0.0611107, 0.0704667, 0.07841, 0.0910043, 0.101623, 0.119313, 0.145544, 0.166806, 0.20166, 0.296679, 0.379715, 0.770679, 1.20874", \
                            "0.0679582, 0.0745885, 0.0852661, 0.094392, 0.10895, 0.121284, 0.141908, 0.172517, 0.197257, 0.237567, 0.345851, 0.428227, 0.788869, 1.20947", \
                            "0.0801728, 0.0874271, 0.0992001, 0.109324, 0.125559, 0.139379, 0.162571, 0.197086, 0.224977, 0.270278, 0.390747, 0.480733, 0.817135, 1.21893", \
                            "0.103776, 0.111956, 0.125453, 0.137201, 0.156221, 0.172535, 0.200101, 0.2414, 0.274862, 0.329115, 0.471717, 0.576434, 0.894084, 1.26202");
                }
                rise_transition ("asq_delay_12x14") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00188259, 0.00448544, 0.00708829, 0.0119884, 0.0168885, 0.0266887, 0.0451385, 0.0635884, 0.100488, 0.239421, 0.378354, 0.901462, 1.42457");
                    values ("0.00500507, 0.00619181, 0.00848273, 0.0107602, 0.0150445, 0.0193265, 0.0278975, 0.044034, 0.0601647, 0.0924236, 0.213873, 0.335308, 0.792587, 1.24981", \
                            "0.00750272, 0.00812173, 0.00964534, 0.011445, 0.0151814, 0.0193308, 0.027901, 0.0440342, 0.0601619, 0.0924258, 0.213881, 0.335335, 0.792565, 1.24982", \
                            "0.0121526, 0.0135342, 0.0158002, 0.0177959, 0.0205634, 0.0234531, 0.0301725, 0.0445613, 0.0601622, 0.092424, 0.21387, 0.335322, 0.792612, 1.24976", \
                            "0.0167408, 0.0184736, 0.0212533, 0.0236496, 0.0275742, 0.031036, 0.0366833, 0.0487499, 0.0625332, 0.0926779, 0.213871, 0.335312, 0.792603, 1.24979", \
                            "0.0208414, 0.0229416, 0.0262564, 0.029068, 0.0335995, 0.0375162, 0.0443349, 0.0551294, 0.067363, 0.0951245, 0.213873, 0.335314, 0.792574, 1.24983", \
                            "0.0289752, 0.0318438, 0.036347, 0.0401121, 0.0460206, 0.0510022, 0.0594163, 0.0724231, 0.0833728, 0.106449, 0.214848, 0.335325, 0.792591, 1.24977", \
                            "0.0359717, 0.0394798, 0.0450354, 0.0496748, 0.056906, 0.0629219, 0.0729129, 0.0879689, 0.100588, 0.122342, 0.220845, 0.33577, 0.792602, 1.24982", \
                            "0.049959, 0.0545818, 0.0620402, 0.068365, 0.0782819, 0.0865045, 0.09996, 0.119598, 0.135496, 0.161934, 0.247361, 0.349183, 0.792597, 1.24981", \
                            "0.062448, 0.0678722, 0.0767595, 0.0844016, 0.0965251, 0.106657, 0.123254, 0.14723, 0.166291, 0.197283, 0.284096, 0.374713, 0.79348, 1.24978", \
                            "0.0758978, 0.0820209, 0.0921987, 0.101059, 0.115281, 0.127289, 0.147097, 0.175722, 0.19827, 0.234348, 0.331261, 0.413308, 0.803757, 1.24977", \
                            "0.0887545, 0.0954223, 0.106638, 0.116499, 0.132481, 0.146096, 0.168733, 0.201621, 0.227476, 0.268466, 0.375836, 0.458145, 0.823183, 1.25249", \
                            "0.113483, 0.120928, 0.133723, 0.145165, 0.163986, 0.180244, 0.207649, 0.248038, 0.279951, 0.330231, 0.457864, 0.551528, 0.88081, 1.27887");
                }
            }
        }
    }

}
