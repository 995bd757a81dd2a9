* Made-up model library: section a defines the six device flavours of the stack matrix, section b defines none
.lib a
.subckt sky130_fd_pr__nfet_01v8 d g s b
rleak d s 1e15
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b
rleak d s 1e15
.ends sky130_fd_pr__nfet_01v8_lvt
.subckt sky130_fd_pr__pfet_01v8 d g s b
rleak d s 1e15
.ends sky130_fd_pr__pfet_01v8
.subckt sky130_fd_pr__pfet_01v8_hvt d g s b
rleak d s 1e15
.ends sky130_fd_pr__pfet_01v8_hvt
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b
rleak d s 1e15
.ends sky130_fd_pr__nfet_g5v0d10v5
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b
rleak d s 1e15
.ends sky130_fd_pr__pfet_g5v0d10v5
.endl a

.lib b
.endl b
