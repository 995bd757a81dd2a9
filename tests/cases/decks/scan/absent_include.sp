* scan case: an include that cannot be read
.include "absent_cell.spice"
vsup sup 0 dc 1.8
.control
op
.endc
.end
