* asqcrit Liberty deck: ${title}
${header}
${netlist}
.param ${params}
.option gmin=${gmin}

* supplies, one source each
${supplies}

* inputs at the levels of one state
${inputs}

* where the state is a stored level: the voltages that the operating point starts from
${nodeset}

* cell, output unloaded
Xdut ${ports} ${cell}
