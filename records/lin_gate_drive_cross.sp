* Linearizer gate drive of the cross-driven differential driver, no phase networks
.include spice/inductor.spice
.include spice/floorplan_diff_runs.spice
.include spice/inductor_pair.spice
.include spice/input_match.spice
.include spice/interstage.spice
.include spice/output_match.spice
.include records/pa_driver_diff_cross.spice
.include bench/pins.spice
.include records/lin_gate_drive.spice
.end
