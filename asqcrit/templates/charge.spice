* asqcrit charge deck: ${model} current model into a held capacitor
${header}
${netlist}
${model_subckt}
.param ${params}
${options}

* node held at the supply through a large resistor
Vhold hold 0 ${vdd}
Rhold hold node 1e12
Cnode node 0 ${cap}

* strike source, draining the node
${strike}
