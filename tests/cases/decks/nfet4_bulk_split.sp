* pileguard second deck: all-off nfet_01v8 four-stack, each bulk on its own source, section ${section}
${legend}
.lib "${model_file}" ${section}
.options ${options}

* Supply, set by alter in the control block
vsup sup 0 dc ${supply}

* Top drain at the supply, bottom source at 0 V, every gate at 0 V; the stack matrix's diffusion, contacted at the
* two ends and shared on the internal nodes
vdrn sup d dc 0
vsrc s 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc 0
vb4 b4 0 dc 0
xm1 d 0 n1 b1 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ${geometry1}
xm2 n1 0 n2 b2 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ${geometry2}
xm3 n2 0 n3 b3 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ${geometry3}
xm4 n3 0 s b4 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ${geometry4}
.control
${points}
.endc
.end
