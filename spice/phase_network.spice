* Lumped half-wave line, two high-pass 90-degree sections, Z0 = 275 ohm
.subckt phase_network in out vss
* series C: reactance Z0 at 2.44 GHz
XC1 in n1 sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9
* shunt L: reactance Z0, 17.9 nH
XL1 n1 vss inductor l=17.9n
* the two middle series capacitors merged, half of C
XC2 n1 n2 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XL2 n2 vss inductor l=17.9n
XC3 n2 out sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9
.ends phase_network
