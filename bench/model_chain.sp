* PA driver model: the whole chain's own ramp, linearizer on, for the agreement figures
.include spice/inductor.spice
.include spice/floorplan_runs.spice
.include spice/input_match.spice
.include spice/interstage.spice
.include spice/phase_network.spice
.include spice/output_match.spice
.include spice/pa_driver.spice
.include bench/pins.spice
.include model_params.spice

Bsrc src 0 V = {amp_start}*exp({growth}*time)*sin(2*3.141592653589793*{carrier}*time)
Rsrc src rf_in 50
Rload rf_out 0 50
Xdut rf_in rf_out vdd vss vdd_ps vss_ps ibias vctrl lin_disable pa_driver
* reads the ramp length into .control
Vramp ramp_length 0 {ramp}
Rramp ramp_length 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let stop = v(ramp_length)
set stop_time = $&stop
save v(src) v(rf_out) v(xdut.gate)
tran 12.807377p $stop_time 0 6.4037p
linearize v(src) v(rf_out) v(xdut.gate)
let src = v(src)
let out = v(rf_out)
let gate = v(xdut.gate)
wrdata chain.dat src out gate
.endc
.end
