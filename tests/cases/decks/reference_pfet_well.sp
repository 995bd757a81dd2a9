* pileguard reference pfet well current against drain bias, section ${section}
${legend}
.lib "${model_file}" ${section}
.options ${options}

* Supply, set by alter in the control block; gates, sources and n-wells sit on it
vsup sup 0 dc ${supply}

* Off pfets, one per drain bias and one with drain and source area at 0 V,
* each with its own zero-volt source on every terminal at the supply
${instances}
.control
${points}
.endc
.end
