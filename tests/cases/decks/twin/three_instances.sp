* twin count case: three top-level instances, two inside a subcircuit and one in the control block
.subckt pair a b
x1 a b cell
X2 b a cell
.ends pair
vsup sup 0 dc 1.8
x1 sup 0 pair
X2 sup 0 pair
xout sup 0 pair
.control
* x9 is a comment of the control block, never an instance
op
.endc
.end
