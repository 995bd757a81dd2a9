* pileguard input capacitance, section ${section}, ${supply} V, ${temp} C
${models}
.options ${options}
.temp ${temp}

* Cells
${subcircuits}
* Supply
vsup sup 0 dc ${supply}

* Instances, one per input pin, the other inputs holding the output sensitive to it
${instances}
.control
tran ${step} ${stop} 0 ${max_step}
${measures}
.endc
.end
