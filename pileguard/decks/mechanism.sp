* pileguard leakage by mechanism, section ${section}
${legend}
${models}
.options ${options}

* Cells
${subcircuits}
* Supply, stepped by alter in the control block
vsup sup 0 dc ${supply}

* Instances, each with its own zero-volt source on every supply and ground terminal; the control block prints
* BSIM4's own terms of every device of every state beside the terminal currents
${instances}
.control
${points}
.endc
.end
