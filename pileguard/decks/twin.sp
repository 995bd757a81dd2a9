* pileguard twin check, corner ${corner}
${legend}
.include "${header}"
.include "${netlist}"

* The kit's cells, renamed, because ngspice keeps the first of two subcircuits of one name
${kit_cells}
* Supply
vsup sup 0 dc ${supply}

* Generated and kit instances of every state, each with its own zero-volt source on every supply and ground terminal
${instances}
.control
${points}
.endc
.end
