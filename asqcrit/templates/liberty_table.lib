                ${kind} ("${template}") {
                    index_1 ("${index_1}");
                    index_2 ("${index_2}");
                    values (${values});
                }
