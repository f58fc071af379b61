* PA driver envelope step, 2.44 GHz carrier from -25 dBm to the input 1-dB point, linearizer on
.include spice/inductor.spice
.include spice/floorplan_runs.spice
.include spice/input_match.spice
.include spice/interstage.spice
.include spice/phase_network.spice
.include spice/output_match.spice
.include spice/pa_driver.spice
.include bench/pins.spice

* Tighter reltol and a step ceiling of a quarter of the output grid, as in two_tone.sp. With the
* defaults out_settle_ns reads 0.8 ns longer, because the 0.1 dB band sits on a slow tail.
.options reltol=1e-4

* available power steps from -25 dBm to the tt input 1-dB point, with a 1 ns linear edge in amplitude
.param p_low=-25 p_high=-7.9 t_step=60n t_edge=1n carrier=2.44g
.param amp_low={sqrt(8*50*1e-3*10**(p_low/10))} amp_high={sqrt(8*50*1e-3*10**(p_high/10))}
Bsrc src 0 V = ({amp_low} + ({amp_high}-{amp_low})*(uramp(time-{t_step}) - uramp(time-{t_step}-{t_edge}))/{t_edge})
+ * sin(2*3.141592653589793*{carrier}*time)
Rsrc src rf_in 50
Rload rf_out 0 50
Xdut rf_in rf_out vdd vss vdd_ps vss_ps ibias vctrl lin_disable pa_driver

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* every node whose level can follow the envelope: the linearizer drain and its gate with its bias
* node, the cascode gate, the power-stage gate and its bias, the gain-stage gate and its bias
save v(src) v(rf_out) v(xdut.lin_drain) v(xdut.lin_gate) v(xdut.xlin.gbias) v(xdut.cascode_gate)
+ v(xdut.gate) v(xdut.vbias_ps) v(xdut.gs_gate) v(xdut.vbias_gs)

* 32 points a carrier period for the per-cycle averages, step at 60 ns, settled well before 300 ns
tran 12.807377p 300n 0 3.2018443p
linearize v(src) v(rf_out) v(xdut.lin_drain) v(xdut.lin_gate) v(xdut.xlin.gbias) v(xdut.cascode_gate)
+ v(xdut.gate) v(xdut.vbias_ps) v(xdut.gs_gate) v(xdut.vbias_gs)
let src = v(src)
let out = v(rf_out)
let lin_drain = v(xdut.lin_drain)
let lin_gate = v(xdut.lin_gate)
let lin_gbias = v(xdut.xlin.gbias)
let vcas = v(xdut.cascode_gate)
let gate = v(xdut.gate)
let vbias_ps = v(xdut.vbias_ps)
let gs_gate = v(xdut.gs_gate)
let vbias_gs = v(xdut.vbias_gs)
wrdata envelope_step.dat src out lin_drain lin_gate lin_gbias vcas gate vbias_ps gs_gate vbias_gs
.endc
.end
