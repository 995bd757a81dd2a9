* pileguard stack leakage, section ${section}
${legend}
${models}
.options ${options}

* Supply, stepped by alter in the control block; gates at 1 sit on it
vsup sup 0 dc ${supply}

* Stacks, device 1 at the supply side, each with its own zero-volt source on every outer terminal
${instances}
.control
${points}
.endc
.end
