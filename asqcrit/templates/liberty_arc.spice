* asqcrit Liberty deck: ${title}
${header}
${netlist}
.param ${params}
.option gmin=${gmin} method=gear

* supplies, one source each, so that each one's current is measured
${supplies}

* inputs: the switching pin rises at t1 and falls at t2 along the library's driver waveform
${inputs}

* load
Cload ${out} 0 {cload}

* cell
Xdut ${ports} ${cell}
