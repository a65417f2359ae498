/* ${banner} */
library ("${name}") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "${time_unit}";
    voltage_unit : "${voltage_unit}";
    current_unit : "${current_unit}";
    leakage_power_unit : "${leakage_power_unit}";
    pulling_resistance_unit : "${pulling_resistance_unit}";
    capacitive_load_unit (${cap_value}, "${cap_unit}");
    default_max_transition : ${max_transition};
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_fanout_load : 1;
    default_cell_leakage_power : 0;
    default_leakage_power_density : 0;
    input_threshold_pct_rise : ${input_threshold_pct_rise};
    input_threshold_pct_fall : ${input_threshold_pct_fall};
    output_threshold_pct_rise : ${output_threshold_pct_rise};
    output_threshold_pct_fall : ${output_threshold_pct_fall};
    slew_lower_threshold_pct_rise : ${slew_lower_threshold_pct_rise};
    slew_lower_threshold_pct_fall : ${slew_lower_threshold_pct_fall};
    slew_upper_threshold_pct_rise : ${slew_upper_threshold_pct_rise};
    slew_upper_threshold_pct_fall : ${slew_upper_threshold_pct_fall};
    slew_derate_from_library : ${slew_derate};
    nom_process : 1;
    nom_voltage : ${vdd};
    nom_temperature : ${temp};
    operating_conditions ("${corner}") {
        process : 1;
        voltage : ${vdd};
        temperature : ${temp};
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "${corner}";
${voltage_maps}
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "${driver}";
        index_1 ("${driver_slews}");
        index_2 ("${driver_voltages}");
        values (${driver_values});
    }
${templates}
${cells}
}
