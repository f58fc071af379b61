* Cold-FET predistortion linearizer with a driven gate
.subckt linearizer drain gate vctrl lin_disable vss
* cold FET, 880 ohm on-resistance at vctrl = 1.2 V (tt, device alone)
XM1 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* drain return, 1.57 kohm: the drain's DC lift is half that of a free drain, which flattens the
* corners, and with C_block it settles in 0.7 ns even with the FET off
XR1 drain vss vss sky130_fd_pr__res_high_po w=1.41 l=5.6
* gate feed, 20 kohm each side of the disable node
XR2 vctrl gbias vss sky130_fd_pr__res_high_po w=0.35 l=19.1
XR3 gbias gate vss sky130_fd_pr__res_high_po w=0.35 l=19.1
* disable switch, thick oxide because vctrl sits on its drain
XM2 gbias lin_disable vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-down, 100 kohm in five segments, an open lin_disable leaves the linearizer enabled
XR4a lin_disable pull1 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
XR4b pull1 pull2 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
XR4c pull2 pull3 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
XR4d pull3 pull4 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
XR4e pull4 vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
.ends linearizer
