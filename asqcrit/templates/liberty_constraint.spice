* asqcrit Liberty deck: ${title}
${header}
${netlist}
.param ${params}
.option gmin=${gmin} method=gear

* supplies
${supplies}

* inputs along the library's driver waveform: the enable's edges at its slew
* (rw), the data's at its own (cw)
${inputs}

* load
Cload ${out} 0 {cload}

* cell
Xdut ${ports} ${cell}
