* Cross-driven differential PA driver compression, one slow power ramp with the linearizer on, one with it disabled
.include spice/inductor.spice
.include spice/floorplan_diff_runs.spice
.include spice/inductor_pair.spice
.include spice/input_match.spice
.include spice/interstage.spice
.include spice/output_match.spice
.include records/pa_driver_diff_cross.spice
.include bench/pins.spice
.include bench/compression_diff_ramp.spice
.end
