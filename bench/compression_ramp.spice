* Compression ramps, linearizer on and disabled, under the pin drivers of the deck that includes it
* available power ramped linearly in dB, -30 to +3 dBm over 1.6 us (about 0.008 dB a cycle)
.param p_start=-30 p_stop=3 ramp=1600n carrier=2.44g
.param amp_start={sqrt(8*50*1e-3*10**(p_start/10))} growth={log(10)/20*(p_stop-p_start)/ramp}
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
let high = v(logic_level)
set logic_high = $&high
let stop = v(ramp_length)
set stop_time = $&stop
save v(src) v(rf_out) i(vdd) v(vdd) v(xdut.gate) v(xdut.xps.mid) v(xdut.vbias_ps) v(xdut.xb.nstack) v(xdut.drain)

* 32 points a carrier period on a uniform grid for the per-cycle DFT. The step ceiling is half
* the grid, because AM-PM moved by 0.5 degree between a 12.8 ps and a 3.2 ps ceiling.
tran 12.807377p $stop_time 0 6.4037p
linearize v(src) v(rf_out) i(vdd) v(vdd) v(xdut.gate) v(xdut.xps.mid) v(xdut.vbias_ps) v(xdut.xb.nstack) v(xdut.drain)
let src = v(src)
let out = v(rf_out)
let isup = -i(vdd)
let vsup = v(vdd)
let gate = v(xdut.gate)
let mid = v(xdut.xps.mid)
let replica = v(xdut.vbias_ps)
let stack = v(xdut.xb.nstack)
let drain = v(xdut.drain)
wrdata compression_on.dat src out isup vsup gate mid replica stack drain

* After a transient, ngspice's operating point is wrong in a circuit with coupled inductors (the
* package's bonds): the disabled ramp started with the power-stage gate 0.13 V high. reset clears
* the first ramp's state.
reset
alter vdis dc = $logic_high
tran 12.807377p $stop_time 0 6.4037p
linearize v(src) v(rf_out) i(vdd) v(vdd) v(xdut.gate) v(xdut.xps.mid) v(xdut.vbias_ps) v(xdut.xb.nstack) v(xdut.drain)
let src = v(src)
let out = v(rf_out)
let isup = -i(vdd)
let vsup = v(vdd)
let gate = v(xdut.gate)
let mid = v(xdut.xps.mid)
let replica = v(xdut.vbias_ps)
let stack = v(xdut.xb.nstack)
let drain = v(xdut.drain)
wrdata compression_off.dat src out isup vsup gate mid replica stack drain
.endc
