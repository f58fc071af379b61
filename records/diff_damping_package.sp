* Differential PA driver with untried damping in the package: mixed-mode S-parameters, three linearizer states
.include spice/inductor.spice
.include spice/floorplan_diff_runs.spice
.include spice/inductor_pair.spice
.include spice/input_match.spice
.include spice/interstage.spice
.include spice/phase_network.spice
.include spice/output_match.spice
.include bench/package.spice
.include records/diff_damping.spice
.end
