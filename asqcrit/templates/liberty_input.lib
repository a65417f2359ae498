        pin ("${name}") {
            direction : "input";
            max_transition : ${max_transition};
            related_power_pin : "${power}";
            related_ground_pin : "VGND";
${capacitance}${internal_power}${attributes}
        }
