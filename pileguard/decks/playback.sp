* pileguard playback of the leakage table, corner ${corner}, section ${section}, ${cell}
${legend}
.include "${header}"
.include "${netlist}"

* Supply, stepped by alter in the control block
vsup sup 0 dc ${supply}

* Inputs, each set by alter to the supply or to 0 for every state
${inputs}

* One instance, with its own zero-volt source on every supply and ground terminal
${instance}
.control
${points}
.endc
.end
