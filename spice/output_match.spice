* Output match: drain choke tuned with the cascode capacitance, series C to the load
.subckt output_match vdd drain rf_out vss
* tunes out the cascode drain capacitance and leaves the shunt arm of the match (55 ohm at the drain)
XL1 vdd drain inductor l=3.4n
* series arm of the match, 24 ohm at 2.44 GHz, and DC block
XC1 drain rf_out sky130_fd_pr__cap_mim_m3_1 w=36.5 l=36.5
.ends output_match
