        pin ("${name}") {
            direction : "output";
            function : "${function}";
            max_capacitance : ${max_capacitance};
            max_transition : ${max_transition};
            power_down_function : "${power_down}";
            related_power_pin : "${power}";
            related_ground_pin : "VGND";
${internal_power}
${timing}
        }
