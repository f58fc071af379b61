* Input match, rf_in to the gain-stage gate
.subckt input_match rf_in gate vss
* series arm and DC block, 0.72 pF
XC1 rf_in gate sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8

* shunt leg, 5.5 nH to a 7.3 pF return bypass
* The 12.9 ohm in series takes the leg's Q to about 3.5. The gate's own input (Miller through the
* gain stage) spans 0.5 to 3 kohm over the corners, and the leg's conductance swamps that spread.
XL1 gate tap inductor l=5.5n
XR1 tap ret vss sky130_fd_pr__res_high_po w=5.73 l=1 m=10
XC2 ret vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
.ends input_match
