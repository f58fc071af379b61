* Interstage: DC block to the power stage and the linearizer's coupling
* L_load and the runs on either side of C_dc belong to each version's top level.
.subckt interstage interstage dc_in dc_out lin_drain c_dc_side=16.45
* C_dc against about 1.25 pF of power-stage input with Miller, so the thin-oxide gate sees a third
* of the interstage swing at small signal and the linearizer the whole of it. The single-ended
* interstage run's 0.71 nH is in series, so C_dc is 0.55 pF (16.45 um a side) and the branch keeps
* the reactance of 0.6 pF alone; at 0.6 pF the gate swing rose and the extension fell from 3.5 to
* 2.9 dB (tt).
XC1 dc_in dc_out sky130_fd_pr__cap_mim_m3_1 w={c_dc_side} l={c_dc_side}

* C_block, 0.45 pF: 145 ohm at the carrier, still small against the cold FET's 880 ohm. With the
* return and the FET it gives the drain's self-bias a 0.25 ns time constant (tt, by hand), and
* 0.9 pF split the two IMD3 products by up to 8.7 dB at 20 MHz spacing because the drain lagged.
XC2 interstage lin_drain sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends interstage
