* PA driver power-up in the package: board supply ramped from zero, thin-oxide stress of the power stage
.include spice/inductor.spice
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
let gate_source = v(xdut.gate) - v(vss_ps)
let mid_source = v(xdut.xps.mid) - v(vss_ps)
let gate_mid = v(xdut.gate) - v(xdut.xps.mid)

* during the ramp, then after it
meas tran gs_high_ramp max gate_source from=0 to=100n
meas tran gs_low_ramp min gate_source from=0 to=100n
meas tran ms_high_ramp max mid_source from=0 to=100n
meas tran ms_low_ramp min mid_source from=0 to=100n
meas tran gm_high_ramp max gate_mid from=0 to=100n
meas tran gm_low_ramp min gate_mid from=0 to=100n
meas tran gs_high_after max gate_source from=100n to=600n
meas tran gs_low_after min gate_source from=100n to=600n
meas tran ms_high_after max mid_source from=100n to=600n
meas tran ms_low_after min mid_source from=100n to=600n
meas tran gm_high_after max gate_mid from=100n to=600n
meas tran gm_low_after min gate_mid from=100n to=600n
meas tran supply_final avg v(vdd_board) from=500n to=600n
meas tran gate_final avg gate_source from=500n to=600n
meas tran mid_final avg mid_source from=500n to=600n

let thin_oxide_ramp_v = max(max(max(gs_high_ramp, -gs_low_ramp), max(ms_high_ramp, -ms_low_ramp)), max(gm_high_ramp, -gm_low_ramp))
let thin_oxide_after_v = max(max(max(gs_high_after, -gs_low_after), max(ms_high_after, -ms_low_after)), max(gm_high_after, -gm_low_after))
let thin_oxide_max_v = max(thin_oxide_ramp_v, thin_oxide_after_v)
let supply_final_v = supply_final
let gate_final_v = gate_final
let mid_final_v = mid_final
print thin_oxide_max_v thin_oxide_ramp_v thin_oxide_after_v supply_final_v gate_final_v mid_final_v
.endc
.end
