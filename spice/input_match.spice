* Input match, rf_in to the gain-stage gate
.subckt input_match rf_in gate vss
* series C, DC block and match reactance
XC1 rf_in gate sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* shunt L resonates the gate capacitance, returned through a bypass
XL1 gate ret inductor l=5n
XC2 ret vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends input_match
