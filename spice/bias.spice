* Bias: pfet mirror from the bench current, replica diodes and a cascode reference
.subckt bias vdd ibias vbias_gs vbias_ps vcas vss
* reference diode, 50 uA in four 12.5 uA units
XP0 ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* 50 uA to the gain-stage replica
XP1 vbias_gs ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* 75 uA to the power-stage replica
XP2 vbias_ps ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48
* 50 uA to the cascode reference
XP3 vcas ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* gain-stage replica, 2.5 um against 100 um (40:1)
XN1 vbias_gs vbias_gs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* power-stage replica, one 5 um finger of 140
XN2 vbias_ps vbias_ps vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cascode reference: a cascode replica (4.4 um, near the cascode current density) with its source lifted
* by a 1.8 V diode, so the cascode tracks its threshold and body effect and its source sits near 0.76 V
XN3 vcas vcas nstack vss sky130_fd_pr__nfet_g5v0d10v5 w=4.4 l=0.5 ad=1.276 as=1.276 pd=9.38 ps=9.38
XN4 nstack nstack vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bias bypass, 1 pF each, so the gate feed resistors see an RF ground
XC1 vbias_gs vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC2 vbias_ps vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends bias
