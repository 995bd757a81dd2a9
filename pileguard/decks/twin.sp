* pileguard twin check, corner ${corner}
${legend}
.include "${header}"
.include "${netlist}"

* The kit's cells, renamed, because ngspice keeps the first of two subcircuits of one name
${kit_cells}
* Supply, stepped by alter in the control block
vsup sup 0 dc ${supply}

* Generated and kit instances, each with its own supply and input sources and a zero-volt source on every supply
* and ground terminal, powered for its own states alone
${instances}
.control
${points}
.endc
.end
