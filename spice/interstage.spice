* Interstage: gain-stage load, DC block to the power stage, linearizer coupling
.subckt interstage vdd interstage gate lin_drain vss vss_ps
* Resonates interstage with the power-stage input through C_dc. The run's capacitance moved the
* tank, and 6.9 nH puts the AM-PM minimum back at tt (0.5 deg, against 2.8 deg at the old 7.8 nH).
XL1 vdd interstage inductor l=6.9n

* The long run from the gain-stage drain reaches C_dc beside the power stage, where L_load
* retunes its capacitance, and only a short run is left on the gate.
Xrun interstage dc_in vss vss_ps run_interstage
* C_dc against about 1.25 pF of power-stage input with Miller, so the thin-oxide gate sees a third
* of the interstage swing at small signal and the linearizer the whole of it. The run's 0.71 nH is
* in series, so C_dc is 0.55 pF and the branch keeps the reactance of 0.6 pF alone; at 0.6 pF the
* gate swing rose and the extension fell from 3.5 to 2.9 dB (tt).
XC1 dc_in dc_out sky130_fd_pr__cap_mim_m3_1 w=16.45 l=16.45
Xrun_gate dc_out gate vss_ps vss_ps run_gate

* C_block, 0.45 pF: 145 ohm at the carrier, still small against the cold FET's 880 ohm. With the
* return and the FET it gives the drain's self-bias a 0.25 ns time constant (tt, by hand), and
* 0.9 pF split the two IMD3 products by up to 8.7 dB at 20 MHz spacing because the drain lagged.
XC2 interstage lin_drain sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends interstage
