* Linearizer gate drive of the differential driver: one AC point at the carrier, then one power ramp with the linearizer on
* the compression ramp of bench/compression_diff_ramp.spice, one state
.param p_start=-22 p_stop=5 ramp=580n carrier=2.44g
.param amp_start={sqrt(8*100*1e-3*10**(p_start/10))} growth={log(10)/20*(p_stop-p_start)/ramp}
Bsrc_p src_p 0 V = {amp_start/2}*exp({growth}*time)*sin(2*3.141592653589793*{carrier}*time)
Bsrc_n src_n 0 V = {-amp_start/2}*exp({growth}*time)*sin(2*3.141592653589793*{carrier}*time)
* AC drive in antiphase, zero in the transient
Vac_p src_p ac_p dc 0 ac 0.5
Vac_n src_n ac_n dc 0 ac 0.5 180
Rsrc_p ac_p rf_in_p 50
Rsrc_n ac_n rf_in_n 50
Rload_p rf_out_p 0 50
Rload_n rf_out_n 0 50
Xdut rf_in_p rf_in_n rf_out_p rf_out_n vdd vss vdd_ps vss_ps ibias vctrl lin_disable pa_driver_diff
Vramp ramp_length 0 {ramp}
Rramp ramp_length 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let stop = v(ramp_length)
set stop_time = $&stop

* carrier point
ac lin 1 2.44g 2.44g
set columns = ( )
foreach node lin_gate_p lin_drain_p interstage_p lin_gate_n lin_drain_n interstage_n
  let {$node}_re = real(v(xdut.{$node}))
  let {$node}_im = imag(v(xdut.{$node}))
  set columns = ( $columns {$node}_re {$node}_im )
end
wrdata lin_gate_drive_ac.dat $columns

* ramp, on the compression bench's grid
set nodes = ( v(src_p) v(src_n) v(rf_out_p) v(rf_out_n) i(vdd) v(vdd) )
set nodes = ( $nodes v(xdut.lin_gate_p) v(xdut.lin_drain_p) v(xdut.interstage_p) )
set nodes = ( $nodes v(xdut.lin_gate_n) v(xdut.lin_drain_n) v(xdut.interstage_n) )
save $nodes
tran 12.807377p $stop_time 0 6.4037p
linearize $nodes
let src = v(src_p) - v(src_n)
let out = v(rf_out_p) - v(rf_out_n)
let isup = -i(vdd)
let vsup = v(vdd)
let lin_gate_p = v(xdut.lin_gate_p)
let lin_drain_p = v(xdut.lin_drain_p)
let interstage_p = v(xdut.interstage_p)
let lin_gate_n = v(xdut.lin_gate_n)
let lin_drain_n = v(xdut.lin_drain_n)
let interstage_n = v(xdut.interstage_n)
wrdata lin_gate_drive_ramp.dat src out isup vsup lin_gate_p lin_drain_p interstage_p lin_gate_n lin_drain_n interstage_n
.endc
