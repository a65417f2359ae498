* asqcrit strike deck: ${cell} under the ${model} current model
${header}
${netlist}
${model_subckt}
.param ${params}
${options}

* supplies
${supplies}

* inputs
${inputs}

* cell and load
Xdut ${ports} ${cell}
Cload ${output} 0 {load}
${nodeset}

* strike source
${strikes}
