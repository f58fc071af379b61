* Cross-driven differential PA driver quiescent power, no RF input, linearizer on
.include spice/inductor.spice
.include spice/floorplan_diff_runs.spice
.include spice/inductor_pair.spice
.include spice/input_match.spice
.include spice/interstage.spice
.include spice/output_match.spice
.include records/pa_driver_diff_cross.spice
.include bench/pins.spice

Rsrc_p rf_in_p 0 50
Rsrc_n rf_in_n 0 50
Rload_p rf_out_p 0 50
Rload_n rf_out_n 0 50
Xdut rf_in_p rf_in_n rf_out_p rf_out_n vdd vss vdd_ps vss_ps ibias vctrl lin_disable pa_driver_diff

.control
set num_threads=1
* from a transient, because a failed operating point silently becomes a transient one
tran 0.1n 300n
meas tran isup avg i(vdd) from=200n to=300n
meas tran vsup avg v(vdd) from=200n to=300n
meas tran igain_p avg i(l.xdut.xload.l1) from=200n to=300n
meas tran igain_n avg i(l.xdut.xload.l2) from=200n to=300n
meas tran ipower_p avg i(l.xdut.xchoke.l1) from=200n to=300n
meas tran ipower_n avg i(l.xdut.xchoke.l2) from=200n to=300n
meas tran ictrl avg i(vc) from=200n to=300n
let pdc_mw = -1e3 * vsup * isup
* Each pair's L1 runs from half P's end towards the tap and its L2 from the tap towards half N,
* so half P's supply current reads negative in L1.
let gain_stage_p_ma = -1e3 * igain_p
let gain_stage_n_ma = 1e3 * igain_n
let power_stage_p_ma = -1e3 * ipower_p
let power_stage_n_ma = 1e3 * ipower_n
let bias_ma = -1e3 * isup - gain_stage_p_ma - gain_stage_n_ma - power_stage_p_ma - power_stage_n_ma
let vctrl_ua = -1e6 * ictrl
print pdc_mw gain_stage_p_ma gain_stage_n_ma power_stage_p_ma power_stage_n_ma bias_ma vctrl_ua
.endc
.end
