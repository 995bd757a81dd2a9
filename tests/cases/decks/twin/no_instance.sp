* twin count case: a subcircuit and a supply, and no instance of either
.subckt pair a b
x1 a b cell
.ends pair
vsup sup 0 dc 1.8
.control
op
.endc
.end
