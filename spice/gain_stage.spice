* Common-source gain stage, inductive load outside
.subckt gain_stage drain gate bias vss
* 3 mA at tt from a 40:1 mirror, enough gm to win back the phase-network and linearizer loading
XM1 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
* gate feed from the bypassed bias node, 1 kohm, also de-Qs the input
XR1 bias gate vss sky130_fd_pr__res_high_po w=0.69 l=1.0
.ends gain_stage
