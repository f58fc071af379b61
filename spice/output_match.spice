* Output match: second-harmonic trap and a low-pass ladder to the load
* The drain choke and the runs to the drain and the trap's return belong to each version's top
* level. The drain capacitance (about 0.73 pF) is the ladder's first shunt element. The network
* with the single-ended choke presents about 68 + j37 ohm at the drain, outside the drain
* capacitance, on the flat top of the chain's load-pull (records/results/load_pull.txt). The kit
* rates the MIM at 5.0 V across its plates. The drain peaks at 6.4 V (drain_peak_v, fast_cold,
* extracted core), so each drain-side MIM below carries the voltage measured across it in that run.
.subckt output_match drain rf_out trap_return vss
* second-harmonic trap, 7.04 nH with 0.151 pF, resonant at 4.88 GHz; at 218 ohm it is small
* beside the drain at the carrier and inductive enough at 3f0 not to undo the ladder
XL2 drain trap inductor l=7.044n
* The trap capacitor sees vdd plus 1.33 times the carrier swing, 8.8 V at fast_cold, above the
* 5.0 V rating, so it is two 0.30 pF units in series (4.4 V each).
XC2 trap trap_mid sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XC3 trap_mid trap_return sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
* about 47 kohm each, so that the units share the DC; without them the upper one held all of it
* (6.1 V against 2.7 V at fast_cold). 35 uA, and far above the units' 110 ohm at 4.88 GHz
XR1 trap trap_mid vss sky130_fd_pr__res_high_po w=0.35 l=51
XR2 trap_mid vss vss sky130_fd_pr__res_high_po w=0.35 l=51

* DC block, 12.8 pF (5 ohm at the carrier); 3.5 V across it at fast_cold, under the 5.0 V rating
XC1 drain ladder sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=7

* low-pass ladder: series 4.91 nH, shunt 0.92 pF, series 4.16 nH
XL3 ladder mid inductor l=4.909n
* carrier only, 3.5 V at fast_cold, under the 5.0 V rating
XC4 mid vss sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
XL4 mid rf_out inductor l=4.164n
.ends output_match
