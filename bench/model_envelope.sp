* PA driver model: the whole chain's gain after a step in carrier amplitude, for the envelope memory fit
.include spice/inductor.spice
.include spice/floorplan_runs.spice
.include spice/input_match.spice
.include spice/interstage.spice
.include spice/phase_network.spice
.include spice/output_match.spice
.include spice/pa_driver.spice
.include bench/pins.spice
* step levels and times, written by bench/model.py
.include model_params.spice

* The slow tail of the settling is what we fit, so reltol is tightened as in the records' envelope step.
.options reltol=1e-4

* amplitude steps from amp_low to amp_high with a linear edge of t_edge
Bsrc src 0 V = ({amp_low} + ({amp_high}-{amp_low})*(uramp(time-{t_step}) - uramp(time-{t_step}-{t_edge}))/{t_edge})
+ * sin(2*3.141592653589793*{carrier}*time)
Rsrc src rf_in 50
Rload rf_out 0 50
Xdut rf_in rf_out vdd vss vdd_ps vss_ps ibias vctrl lin_disable pa_driver
* reads the record length into .control
Vstop record_length 0 {stop}
Rstop record_length 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let stop = v(record_length)
set stop_time = $&stop
save v(src) v(rf_out)
tran 12.807377p $stop_time 0 6.4037p
linearize v(src) v(rf_out)
let src = v(src)
let out = v(rf_out)
wrdata envelope.dat src out
.endc
.end
