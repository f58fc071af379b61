* Differential compression ramps, linearizer on and disabled, under the pin drivers of the deck that includes it
* available differential power ramped linearly in dB, -35 to +2 dBm over 795 ns (about 0.019 dB a cycle)
* The ramp runs twice as fast as the single-ended one to keep the run near 5 minutes. At tt a ramp of
* half that rate moved op1db by 0.05 dB, the extension by 0.04 dB and pae by 0.2 points. It starts
* at -35 dBm because the cross-driven linearizer expands from about 15 dB below the input 1-dB
* point: from -22 dBm the reference gain at slow_cold sat 0.9 dB over |Sdd21| and OP1dB read 0.8 dB
* low.
.param p_start=-35 p_stop=2 ramp=795n carrier=2.44g
* open-circuit differential amplitude behind 100 ohm, split in antiphase over two 50 ohm sources
.param amp_start={sqrt(8*100*1e-3*10**(p_start/10))} growth={log(10)/20*(p_stop-p_start)/ramp}
Bsrc_p src_p 0 V = {amp_start/2}*exp({growth}*time)*sin(2*3.141592653589793*{carrier}*time)
Bsrc_n src_n 0 V = {-amp_start/2}*exp({growth}*time)*sin(2*3.141592653589793*{carrier}*time)
Rsrc_p src_p rf_in_p 50
Rsrc_n src_n rf_in_n 50
Rload_p rf_out_p 0 50
Rload_n rf_out_n 0 50
Xdut rf_in_p rf_in_n rf_out_p rf_out_n vdd vss vdd_ps vss_ps ibias vctrl lin_disable pa_driver_diff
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
set nodes = ( v(src_p) v(src_n) v(rf_in_p) v(rf_in_n) v(rf_out_p) v(rf_out_n) i(vdd) v(vdd) )
set nodes = ( $nodes v(xdut.gate_p) v(xdut.gate_n) v(xdut.xps_p.mid) v(xdut.xps_n.mid) v(xdut.drain_p) v(xdut.drain_n) )
set nodes = ( $nodes v(xdut.vbias_ps_p) v(xdut.vbias_ps_n) v(xdut.xb.nstack) )
save $nodes

* The disabled ramp follows a reset, because after a transient ngspice's operating point is
* wrong in a circuit with coupled inductors (the package's bonds, the load and choke pairs).
foreach index 1 2
  set state = on
  if $index eq 2
    set state = off
    reset
    alter vdis dc = $logic_high
  end

  * 32 points a carrier period on a uniform grid, with the step ceiling at half the grid as in
  * the single-ended ramp
  tran 12.807377p $stop_time 0 6.4037p
  linearize $nodes
  let src = v(src_p) - v(src_n)
  let in = v(rf_in_p) - v(rf_in_n)
  let out = v(rf_out_p) - v(rf_out_n)
  let isup = -i(vdd)
  let vsup = v(vdd)
  let gate_p = v(xdut.gate_p)
  let gate_n = v(xdut.gate_n)
  let mid_p = v(xdut.xps_p.mid)
  let mid_n = v(xdut.xps_n.mid)
  let drain_p = v(xdut.drain_p)
  let drain_n = v(xdut.drain_n)
  let replica_p = v(xdut.vbias_ps_p)
  let replica_n = v(xdut.vbias_ps_n)
  let stack = v(xdut.xb.nstack)
  let in_cm = (v(rf_in_p) + v(rf_in_n)) / 2
  let out_cm = (v(rf_out_p) + v(rf_out_n)) / 2
  wrdata compression_diff_{$state}.dat src in out isup vsup gate_p gate_n mid_p mid_n drain_p drain_n replica_p replica_n stack in_cm out_cm
end
.endc
