* Model library whose tt section defines no device, so that every deck that uses it fails in ngspice
.lib tt
.param pileguard_placeholder = 1
.endl tt
