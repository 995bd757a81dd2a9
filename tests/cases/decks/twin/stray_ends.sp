* twin count case: an .ends with no subcircuit open
vsup sup 0 dc 1.8
x1 sup 0 pair
.ends pair
.control
op
.endc
.end
