* Model library whose ff section defines every flavour and whose tt section every flavour but pfet_01v8_hvt,
* which the hd inverter and nand2 use, each as a stub; a run that reaches ngspice fails
.lib ff
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
m0 d g s b nokit_nmos w={w} l={l}
.ends
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1
m0 d g s b nokit_nmos w={w} l={l}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
m0 d g s b nokit_pmos w={w} l={l}
.ends
.subckt sky130_fd_pr__pfet_01v8_hvt d g s b w=1 l=1
m0 d g s b nokit_pmos w={w} l={l}
.ends
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1
m0 d g s b nokit_nmos w={w} l={l}
.ends
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1
m0 d g s b nokit_pmos w={w} l={l}
.ends
.endl ff
.lib tt
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
m0 d g s b nokit_nmos w={w} l={l}
.ends
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1
m0 d g s b nokit_nmos w={w} l={l}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
m0 d g s b nokit_pmos w={w} l={l}
.ends
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1
m0 d g s b nokit_nmos w={w} l={l}
.ends
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1
m0 d g s b nokit_pmos w={w} l={l}
.ends
.endl tt
