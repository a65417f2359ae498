* asqcrit ring deck: ${title}
${header}
${netlist}
.option gmin=${gmin} method=gear

* supply, and every stage in its pass state
Vvdd vdd 0 ${vdd}
Ven en 0 ${vdd}
Ven_b en_b 0 0

* stages: each drives the next stage's A alone, and each readout Q is open
${stages}

* Alternate stage outputs start high and low, because an odd ring also has a
* DC solution with every node at mid-supply, where a transient would sit.
.ic ${ic}
