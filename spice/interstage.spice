* Interstage: gain-stage load, DC block to the power stage, linearizer coupling
.subckt interstage vdd interstage gate lin_drain vss
* resonates interstage with the power-stage input through C_dc
XL1 vdd interstage inductor l=7.8n
* C_dc, 0.6 pF against about 1.25 pF of power-stage input with Miller, so the thin-oxide gate
* sees a third of the interstage swing at small signal and the linearizer the whole of it
XC1 interstage gate sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
* C_block, 0.9 pF: 72 ohm at the carrier, small against the cold FET, so the branch's susceptance
* changes little as the FET leaves triode
XC2 interstage lin_drain sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
.ends interstage
