* asqcrit Liberty deck: ${title}
${header}
${netlist}
.param ${params}
.option gmin=${gmin}

* supplies, one source each
${supplies}

* inputs at the levels of one state
${inputs}

* cell, output unloaded
Xdut ${ports} ${cell}
