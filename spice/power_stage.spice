* Cascode power stage, thin-oxide input under a thick-oxide cascode
.subckt power_stage drain gate bias vcas vss
* 9 mA class AB at about 0.72 V; 800 um keeps the gate swing at OP1dB under 0.65 V and the gate-source peak under 1.65 V
XM1 mid gate vss vss sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=200 ad=145 as=145.73 pd=1058 ps=1063.29
* 800 um so that vcas less its threshold can stay near 1.3 V with a knee under 0.9 V
XM2 drain vcas mid vss sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78
* gate feed, 5 kohm against about 130 ohm of gate reactance
XR1 bias gate vss sky130_fd_pr__res_high_po w=1.41 l=20.5
* cascode gate bypass, 2 pF
XC1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* estimated wire loads
C1 gate vss 20f
C2 mid vss 10f
C3 drain vss 40f
.ends power_stage
