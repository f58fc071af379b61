* PA driver model: power section, gate to rf_out, driven through the interstage's own impedance
.include spice/inductor.spice
.include spice/floorplan_runs.spice
.include spice/output_match.spice
.include bench/pins.spice
* ramp and source impedance, written by bench/model.py
.include model_params.spice

Bsrc src 0 V = {amp_start}*exp({growth}*time)*sin(2*3.141592653589793*{carrier}*time)
Xsource src gate source_impedance
Xps drain gate vbias_ps vcas 0 power_stage
Xrun_drain drain drain_end 0 0 run_drain
XL_choke vdd drain_end inductor l=8n
Xom drain_end rf_out trap_return 0 output_match
Xrun_trap trap_return 0 0 0 run_trap_return
Rload rf_out 0 50
Xb vdd ibias vbias_gs vbias_ps_ref vcas_ref 0 bias
Xrun_bias vbias_ps_ref vbias_ps 0 0 run_vbias_ps
Xrun_vcas vcas_ref vcas 0 0 run_vcas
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
save v(src) v(gate) v(rf_out)
tran 12.807377p $stop_time 0 6.4037p
linearize v(src) v(gate) v(rf_out)
let src = v(src)
let gate = v(gate)
let out = v(rf_out)
wrdata power.dat src gate out
.endc
.end
