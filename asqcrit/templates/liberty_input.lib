        pin ("${name}") {
            direction : "input";
            related_power_pin : "${power}";
            related_ground_pin : "VGND";
${capacitance}${attributes}
        }
