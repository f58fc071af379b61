* Linearizer loss against input power, driven gate (the product) and a cold FET with its gate at AC ground
.include spice/inductor.spice
.include spice/floorplan_runs.spice
.include spice/input_match.spice
.include spice/interstage.spice
.include spice/phase_network.spice
.include spice/output_match.spice
.include spice/pa_driver.spice
.include bench/pins.spice

* Bench variant of pa_driver: Xph is removed and lin_gate is bypassed to vss by 100 pF (0.65 ohm
* at the carrier). The gate is still biased from vctrl through the linearizer's own feed. Without
* the phase network the interstage node loses its 1.47 kohm load, so the variant's own gain differs.
.subckt pa_driver_cold_gate rf_in rf_out vdd vss vdd_ps vss_ps ibias vctrl lin_disable
Xin rf_in gs_gate vss input_match
Xgs interstage gs_gate vbias_gs vss gain_stage
XL_load vdd interstage inductor l=6.9n
Xrun_interstage interstage dc_in vss vss_ps run_interstage
Xis interstage dc_in dc_out lin_drain interstage
Xrun_gate dc_out gate vss_ps vss_ps run_gate
Cbypass lin_gate vss 100p
Xlin lin_drain lin_gate vctrl lin_disable vss linearizer
Xps drain gate vbias_ps vcas vss_ps power_stage
Xrun_drain drain drain_end vss_ps vss_ps run_drain
XL_choke vdd_ps drain_end inductor l=8n
Xom drain_end rf_out trap_return vss_ps output_match
Xrun_trap trap_return vss_ps vss_ps vss_ps run_trap_return
Xb vdd ibias vbias_gs vbias_ps_ref vcas_ref vss bias
Xrun_bias vbias_ps_ref vbias_ps vss vss_ps run_vbias_ps
Xrun_vcas vcas_ref vcas vss vss_ps run_vcas
.ends pa_driver_cold_gate

* the compression ramp: available power -30 to +3 dBm over 1.6 us
.param p_start=-30 p_stop=3 ramp=1600n carrier=2.44g
.param amp_start={sqrt(8*50*1e-3*10**(p_start/10))} growth={log(10)/20*(p_stop-p_start)/ramp}
Bsrc src 0 V = {amp_start}*exp({growth}*time)*sin(2*3.141592653589793*{carrier}*time)

* product
Rsrc src rf_in 50
Rload rf_out 0 50
Xdut rf_in rf_out vdd vss vdd_ps vss_ps ibias vctrl lin_disable pa_driver

* variant, with pin drivers of its own so that neither copy loads the other's
Rsrc_cold src rf_in_cold 50
Rload_cold rf_out_cold 0 50
Vdd_cold vdd_cold 0 {vdd}
Ib_cold ibias_cold 0 50u
Rib_cold ibias_cold 0 1meg
Rc_cold vc_src vctrl_cold 1k
Rdis_cold dis_src lin_disable_cold 50
Xcold rf_in_cold rf_out_cold vdd_cold 0 vdd_cold 0 ibias_cold vctrl_cold lin_disable_cold pa_driver_cold_gate

* reads the ramp length into .control
Vramp ramp_length 0 {ramp}
Rramp ramp_length 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let high = v(logic_level)
set logic_high = $&high
let stop = v(ramp_length)
set stop_time = $&stop
save v(src) v(rf_out) i(vdd) v(vdd) v(xdut.gate) v(rf_out_cold) i(vdd_cold) v(xcold.gate)

* same grid and step ceiling as bench/compression.sp
tran 12.807377p $stop_time 0 6.4037p
linearize v(src) v(rf_out) i(vdd) v(vdd) v(xdut.gate) v(rf_out_cold) i(vdd_cold) v(xcold.gate)
let src = v(src)
let out = v(rf_out)
let isup = -i(vdd)
let vsup = v(vdd)
let gate = v(xdut.gate)
let out_cold = v(rf_out_cold)
let isup_cold = -i(vdd_cold)
let gate_cold = v(xcold.gate)
wrdata linearizer_loss_on.dat src out isup vsup gate out_cold isup_cold gate_cold

alter vdis dc = $logic_high
tran 12.807377p $stop_time 0 6.4037p
linearize v(src) v(rf_out) i(vdd) v(vdd) v(xdut.gate) v(rf_out_cold) i(vdd_cold) v(xcold.gate)
let src = v(src)
let out = v(rf_out)
let isup = -i(vdd)
let vsup = v(vdd)
let gate = v(xdut.gate)
let out_cold = v(rf_out_cold)
let isup_cold = -i(vdd_cold)
let gate_cold = v(xcold.gate)
wrdata linearizer_loss_off.dat src out isup vsup gate out_cold isup_cold gate_cold
.endc
.end
