* PA driver power-up in the package: board supply ramped from zero, thin-oxide stress of the power stage
.include spice/inductor.spice
.include spice/floorplan_runs.spice
.include spice/input_match.spice
.include spice/interstage.spice
.include spice/phase_network.spice
.include spice/output_match.spice
.include spice/pa_driver.spice
.include bench/package.spice

Rsrc rf_in 0 50
Rload rf_out 0 50
Xdut rf_in rf_out vdd vss vdd_ps vss_ps ibias vctrl lin_disable pa_driver

.control
set num_threads=1
alterparam supply_start=0
reset
save v(vdd_board) v(vss_ps) v(xdut.gate) v(xdut.xps.mid)
tran 50p 600n 0 50p

* the input device's terminals against its own source and bulk (vss_ps)
let gate_source = abs(v(xdut.gate) - v(vss_ps))
let mid_source = abs(v(xdut.xps.mid) - v(vss_ps))
let gate_mid = abs(v(xdut.gate) - v(xdut.xps.mid))

* during the ramp, then after it
let during = time le 100n
let after = time gt 100n
let thin_oxide_ramp_v = max(max(vecmax(gate_source * during), vecmax(mid_source * during)), vecmax(gate_mid * during))
let thin_oxide_after_v = max(max(vecmax(gate_source * after), vecmax(mid_source * after)), vecmax(gate_mid * after))
let thin_oxide_max_v = max(thin_oxide_ramp_v, thin_oxide_after_v)

* bias reached at the end of the run
let last = length(time) - 1
let gate_final_v = v(xdut.gate)[last] - v(vss_ps)[last]
let mid_final_v = v(xdut.xps.mid)[last] - v(vss_ps)[last]
print thin_oxide_max_v thin_oxide_ramp_v thin_oxide_after_v gate_final_v mid_final_v
.endc
.end
