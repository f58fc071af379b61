* PA driver model: driver section, rf_in to gate, power stage on a fixed drain termination
.include spice/inductor.spice
.include spice/floorplan_runs.spice
.include spice/input_match.spice
.include spice/interstage.spice
.include spice/phase_network.spice
.include bench/pins.spice
* ramp and termination, written by bench/model.py
.include model_params.spice

Bsrc src 0 V = {amp_start}*exp({growth}*time)*sin(2*3.141592653589793*{carrier}*time)
Rsrc src rf_in 50
Xin rf_in gs_gate 0 input_match
Xgs interstage gs_gate vbias_gs 0 gain_stage
XL_load vdd interstage inductor l=6.9n
Xrun_interstage interstage dc_in 0 0 run_interstage
Xis interstage dc_in dc_out lin_drain interstage
Xrun_gate dc_out gate 0 0 run_gate
Xph interstage lin_gate 0 phase_network
Xlin lin_drain lin_gate vctrl lin_disable 0 linearizer
Xps drain gate vbias_ps vcas 0 power_stage
Xb vdd ibias vbias_gs vbias_ps_ref vcas_ref 0 bias
Xrun_bias vbias_ps_ref vbias_ps 0 0 run_vbias_ps
Xrun_vcas vcas_ref vcas 0 0 run_vcas

* the output match's impedance at the carrier, fed through a choke
Lchoke vdd drain 1u
Xterm drain 0 termination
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
save v(src) v(gate)
tran 12.807377p $stop_time 0 6.4037p
linearize v(src) v(gate)
let src = v(src)
let gate = v(gate)
wrdata driver.dat src gate
.endc
.end
