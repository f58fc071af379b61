* Supply bypass: an undamped RF ground beside a damped leg for the bond-wire resonance
.subckt supply_bypass supply ground
* 31 pF, 2.1 ohm at the carrier; the carrier current of L_load or the drain choke returns here,
* so this leg carries no resistor
XC1 supply ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=17
* damping leg, 89 pF under 4 ohm: with 31 pF beside it and the 1.21 nH bond loop (the 1 nH supply
* bond in series with two 0.30 nH ground bonds at k 0.38) the resonance near 0.5 GHz has a Q of
* about 2
XC2 supply damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=49
* 4.0 ohm as 25 units of 100 ohm (5.73 x 0.51 um). The cell has no substrate tap, so the bodies
* sit on the substrate, which the taps of the cells around it hold at this ground.
XR1 damp ground ground sky130_fd_pr__res_high_po w=5.73 l=0.51 m=25
.ends supply_bypass
