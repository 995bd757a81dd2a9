* twin count case: a subcircuit without its .ends
.subckt pair a b
x1 a b cell
vsup sup 0 dc 1.8
x1 sup 0 pair
.control
op
.endc
.end
