            timing () {
                related_pin : "${pin}";
                timing_sense : "${sense}";
                timing_type : "${type}";
${tables}
            }
