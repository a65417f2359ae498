* asqcrit chain deck: ${title}
${header}
.include ${stage}
.include ${trigger}
${model_subckt}
.param ${params}
${options}

* supply
Vvdd vdd 0 ${vdd}

* hold control
${control}

* chain input
Vin y0 0 ${input}

* stages
${stages}

* strike source at the struck node
${strikes}
