* Input match, rf_in to the gain-stage gate
.subckt input_match rf_in gate vss
* series arm and DC block, 0.8 pF (82 ohm at the carrier)
XC1 rf_in gate sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* shunt 5 nH tunes out the gate capacitance; S11 is -6.6 dB at tt with these first-cut values
XL1 gate ret inductor l=5n
* return bypass, 3.2 pF (20 ohm at the carrier)
XC2 ret vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends input_match
