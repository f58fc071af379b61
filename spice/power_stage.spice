* Cascode power stage, thin-oxide input under a thick-oxide cascode
.subckt power_stage drain gate bias vcas vss
* 11 mA in 700 um runs in strong inversion, so the stage compresses softly as it leaves class A
* and the linearizer has room to work; wider parts compress later but harder
XM1 mid gate vss vss sky130_fd_pr__nfet_01v8 w=700 l=0.15 nf=140 ad=115.5 as=116.95 pd=746.2 ps=756.78
* 800 um keeps the cascode gate-source drop small at the current peaks, under the low cascode reference
XM2 drain cascode_gate mid vss sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78
* gate feed, 5 kohm against about 50 ohm of gate reactance (1.25 pF with Miller, from an AC run)
XR1 bias gate vss sky130_fd_pr__res_high_po w=1.41 l=20.5
* cascode gate feed, 150.4 ohm at tt in ngspice. Each stage keeps its own gate node, because
* gates joined on a shared vcas reference make a differential virtual ground that can oscillate.
* The widest kit width matches best, and 150 ohm is under half a square of it.
XR2 vcas cascode_gate vss sky130_fd_pr__res_high_po w=5.73 l=1.37
* cascode gate bypass, 4 pF (16 ohm at the carrier); the cascode gate still swings with the
* input, and 2 pF cost about 1 dB of OP1dB at slow_hot
* eight 15.8 um units, because the kit's generator clamps a side above 30 um
XC1 cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 m=8
.ends power_stage
