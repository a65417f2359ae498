            internal_power () {
                related_pin : "${pin}";
${tables}
            }
