* pileguard junction check: one off nfet_01v8 of nand4_1's A input, drain reverse-biased by 1.8 V, tt, 25 C
.lib "${model_file}" tt
.options gmin=${gmin} reltol=1e-4
.temp 25

* Drain at 1.8 V; gate, source and bulk at 0 V, so only the drain junction is biased
vdrn d 0 dc 1.8
xm1 d 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=${area} as=${area} pd=${perimeter} ps=${perimeter}
.control
echo "pg op junction"
op
echo "pg block junction"
print ${probes}
echo "pg end junction"
showmod m.xm1.msky130_fd_pr__nfet_01v8 : ${parameters}
.endc
.end
