* Linearizer gate drive of the differential driver as built, phase networks in place
.include spice/inductor.spice
.include spice/floorplan_diff_runs.spice
.include spice/inductor_pair.spice
.include spice/input_match.spice
.include spice/interstage.spice
.include spice/phase_network.spice
.include spice/output_match.spice
.include spice/pa_driver_diff.spice
.include bench/pins.spice
.include records/lin_gate_drive.spice
.end
