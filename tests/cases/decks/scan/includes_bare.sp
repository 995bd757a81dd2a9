* scan case: a cell subcircuit from an include whose devices carry no geometry
.include "bare_cell.spice"
vsup sup 0 dc 1.8
x0 sup 0 sup sup 0 0 sky130_fd_sc_hd__inv_1
.control
op
.endc
.end
