* Interstage: gain-stage load, DC block to the power stage, linearizer coupling, gate trap
.subckt interstage vdd interstage gate lin_drain vss
* resonates interstage with the power-stage input and the trap through C_dc
XL1 vdd interstage inductor l=6.9n
* C_dc, 0.71 pF against about 1.4 pF of power-stage input and 0.16 pF of trap, so the thin-oxide
* gate sees a third of the interstage swing at small signal and the linearizer the whole of it
XC1 interstage gate sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
* C_block, 0.9 pF: 72 ohm at the carrier, small against the cold FET, so the branch's susceptance
* changes little as the FET leaves triode
XC2 interstage lin_drain sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2

* second-harmonic trap, 8.86 nH and 0.12 pF in series, resonant at 4.88 GHz at tt
* The trap is kept small because a larger one turns the gate into a near-lossless short above
* 5 GHz, which takes |S22| to 1 and K under 1 there. It loads the gate with 0.16 pF at the
* carrier, which L_load and C_dc absorb.
XL2 gate trap inductor l=8.86n
XC3 trap vss sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
.ends interstage
