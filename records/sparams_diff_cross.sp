* Cross-driven differential PA driver mixed-mode S-parameters, linearizer on, disabled and at vctrl 0 V, 0.1 to 10 GHz
.include spice/inductor.spice
.include spice/floorplan_diff_runs.spice
.include spice/inductor_pair.spice
.include spice/input_match.spice
.include spice/interstage.spice
.include spice/output_match.spice
.include records/pa_driver_diff_cross.spice
.include bench/pins.spice
.include bench/sparams_diff_sweep.spice
.end
