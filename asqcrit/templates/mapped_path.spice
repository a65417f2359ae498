* asqcrit mapped path: ${title}
${header}
${netlist}
.param ${params}
.option gmin=${gmin} method=gear

* supply: every power and bias port of the mapped cells on vdd, every ground port on 0
Vvdd vdd 0 ${vdd}

* inputs: the start of the path rises at t1 and falls at t2 along the library's
* driver waveform; the other inputs are held
${inputs}

* load
Cload ${out} 0 {cload}

* mapped cells
${cells}
