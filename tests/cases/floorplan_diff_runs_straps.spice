* Runs and ground straps of the differential floorplan, half P above the axis and half N below

.subckt run_drain_p a b ground_a ground_b
* drain_p: metal5, 10 um wide, 56.42 um long
Lrun a mid 0.04n
Rrun mid b 0.16
Ca a ground_a 4.5f
Cb b ground_b 4.5f
.ends

.subckt strap_vss_gain_p a b
* metal1, 2 um wide, 5.78 um long; a at the cell, b at the pin
L1 a mid 2.564p
R1 mid b 0.3613
.ends

.subckt strap_vss_ps_n a b
* metal3, 150.1 um wide, 2 um long; a at the cell, b at the pin
L1 a mid 0.02926p
R1 mid b 6.262e-4
.ends
