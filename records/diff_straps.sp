* Differential PA driver in the package with every ground strap twice as long as drawn
* build/records/floorplan_diff_runs_long_straps.spice is written by make records-diff-straps
* (records/long_straps.py), the drawn runs with each strap's L and R doubled.
.include spice/inductor.spice
.include build/records/floorplan_diff_runs_long_straps.spice
.include spice/inductor_pair.spice
.include spice/input_match.spice
.include spice/interstage.spice
.include spice/phase_network.spice
.include spice/output_match.spice
.include spice/pa_driver_diff.spice
.include bench/package.spice
.include bench/sparams_diff_sweep.spice
.end
