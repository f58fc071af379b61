* Interstage: gain-stage load, DC block to the power stage, linearizer coupling
.subckt interstage vdd interstage gate lin_drain vss
* resonates interstage with the power-stage input through C_dc
XL1 vdd interstage inductor l=7n
* C_dc, about four times the power-stage input so the thin-oxide gate sees less swing
XC1 interstage gate sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
* C_block: reactance near R_on / 5, and C_block R_on under 0.5 ns
XC2 interstage lin_drain sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends interstage
