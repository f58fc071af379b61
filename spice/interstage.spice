* Interstage: gain-stage load, DC block to the power stage, linearizer coupling
.subckt interstage vdd interstage gate lin_drain vss
* resonates interstage with the power-stage input through C_dc
XL1 vdd interstage inductor l=7.8n
* C_dc, 0.6 pF against about 1.25 pF of power-stage input with Miller, so the thin-oxide gate
* sees a third of the interstage swing at small signal and the linearizer the whole of it
XC1 interstage gate sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
* C_block, 0.45 pF: 145 ohm at the carrier, still small against the cold FET's 880 ohm. With the
* return and the FET it gives the drain's self-bias a 0.25 ns time constant (tt, by hand), and
* 0.9 pF split the two IMD3 products by up to 8.7 dB at 20 MHz spacing because the drain lagged.
XC2 interstage lin_drain sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends interstage
