* scan case: an nfet without ps
vsup d 0 dc 1.8
xm1 d 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.195 as=0.169 pd=1.9
.control
op
.endc
.end
