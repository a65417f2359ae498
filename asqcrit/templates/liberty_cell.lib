
    cell ("${name}") {
${attributes}
        cell_leakage_power : ${cell_leakage};
        driver_waveform_rise : "${driver}";
        driver_waveform_fall : "${driver}";
${leakage}
${groups}
${pg_pins}
${pins}
    }
