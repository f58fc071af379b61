* Runs and straps of the differential floorplan, hand estimates until the floorplan is drawn
* L from the straight-conductor formula, R from the sheet resistance, C scaled by length from the
* single-ended floorplan's extraction. Straps carry L and R only.

.subckt run_interstage_p a b ground_a ground_b
L1 a mid 0.127n
R1 mid b 0.73
C1 a ground_a 8.9f
C2 b ground_b 8.9f
.ends
.subckt run_interstage_n a b ground_a ground_b
L1 a mid 0.127n
R1 mid b 0.73
C1 a ground_a 8.9f
C2 b ground_b 8.9f
.ends

.subckt run_gate_p a b ground_a ground_b
L1 a mid 0.01262n
R1 mid b 0.4714
C1 a ground_a 1.17f
C2 b ground_b 1.17f
.ends
.subckt run_gate_n a b ground_a ground_b
L1 a mid 0.01262n
R1 mid b 0.4714
C1 a ground_a 1.17f
C2 b ground_b 1.17f
.ends

.subckt run_drain_p a b ground_a ground_b
L1 a mid 0.03322n
R1 mid b 0.1697
C1 a ground_a 5.939f
C2 b ground_b 5.939f
.ends
.subckt run_drain_n a b ground_a ground_b
L1 a mid 0.03322n
R1 mid b 0.1697
C1 a ground_a 5.939f
C2 b ground_b 5.939f
.ends

.subckt run_trap_return_p a b ground_a ground_b
L1 a mid 0.04083n
R1 mid b 1.181
C1 a ground_a 2.531f
C2 b ground_b 2.531f
.ends
.subckt run_trap_return_n a b ground_a ground_b
L1 a mid 0.04083n
R1 mid b 1.181
C1 a ground_a 2.531f
C2 b ground_b 2.531f
.ends

.subckt run_vbias_ps_p a b ground_a ground_b
L1 a mid 0.39n
R1 mid b 23.5
C1 a ground_a 6.8f
C2 b ground_b 6.8f
.ends
.subckt run_vbias_ps_n a b ground_a ground_b
L1 a mid 0.39n
R1 mid b 23.5
C1 a ground_a 6.8f
C2 b ground_b 6.8f
.ends

.subckt run_vcas_p a b ground_a ground_b
L1 a mid 0.39n
R1 mid b 23.5
C1 a ground_a 6.8f
C2 b ground_b 6.8f
.ends
.subckt run_vcas_n a b ground_a ground_b
L1 a mid 0.39n
R1 mid b 23.5
C1 a ground_a 6.8f
C2 b ground_b 6.8f
.ends

.subckt run_vbias_gs_p a b ground_a ground_b
L1 a mid 0.18n
R1 mid b 11.75
C1 a ground_a 3.4f
C2 b ground_b 3.4f
.ends
.subckt run_vbias_gs_n a b ground_a ground_b
L1 a mid 0.18n
R1 mid b 11.75
C1 a ground_a 3.4f
C2 b ground_b 3.4f
.ends

.subckt strap_vss_p a b
L1 a mid 0.1n
R1 mid b 0.2
.ends
.subckt strap_vss_n a b
L1 a mid 0.1n
R1 mid b 0.2
.ends
.subckt strap_vss_ps_p a b
L1 a mid 0.05n
R1 mid b 0.05
.ends
.subckt strap_vss_ps_n a b
L1 a mid 0.05n
R1 mid b 0.05
.ends
