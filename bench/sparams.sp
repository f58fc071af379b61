* PA driver S-parameters, linearizer on and disabled, 0.1 to 10 GHz
.include spice/inductor.spice
.include spice/floorplan_runs.spice
.include spice/input_match.spice
.include spice/interstage.spice
.include spice/phase_network.spice
.include spice/output_match.spice
.include spice/pa_driver.spice
.include bench/pins.spice
.include bench/sparams_sweep.spice
.end
