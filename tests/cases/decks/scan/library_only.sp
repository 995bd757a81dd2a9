* scan case: a .lib line, which the scan does not follow, and a cell instance
.lib "bare_cell.spice" tt
.lib "absent_models.lib.spice" tt
vsup sup 0 dc 1.8
x0 sup 0 sup sup 0 0 sky130_fd_sc_hd__nand4_1
.control
op
.endc
.end
