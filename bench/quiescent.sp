* PA driver quiescent power, no RF input, linearizer on
.include spice/inductor.spice
.include spice/floorplan_runs.spice
.include spice/input_match.spice
.include spice/interstage.spice
.include spice/phase_network.spice
.include spice/output_match.spice
.include spice/pa_driver.spice
.include bench/pins.spice

Rsrc rf_in 0 50
Rload rf_out 0 50
Xdut rf_in rf_out vdd vss vdd_ps vss_ps ibias vctrl lin_disable pa_driver

.control
set num_threads=1
* from a transient, because a failed operating point silently becomes a transient one
tran 0.1n 300n
meas tran isup avg i(vdd) from=200n to=300n
meas tran vsup avg v(vdd) from=200n to=300n
meas tran igain avg i(l.xdut.xl_load.l1) from=200n to=300n
meas tran ipower avg i(l.xdut.xl_choke.l1) from=200n to=300n
meas tran ictrl avg i(vc) from=200n to=300n
let pdc_mw = -1e3 * vsup * isup
let gain_stage_ma = 1e3 * igain
let power_stage_ma = 1e3 * ipower
let bias_ma = -1e3 * isup - gain_stage_ma - power_stage_ma
let vctrl_ua = -1e6 * ictrl
print pdc_mw gain_stage_ma power_stage_ma bias_ma vctrl_ua
.endc
.end
