* pileguard cell leakage, section ${section}
${legend}
${models}
.options ${options}

* Cells
${subcircuits}
* Supply, stepped by alter in the control block
vsup sup 0 dc ${supply}

* Instances, each with its own zero-volt source on every supply and ground terminal
${instances}
.control
${points}
.endc
.end
