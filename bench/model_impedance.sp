* PA driver model: small-signal impedances at the carrier that fix the block benches' terminations
.include spice/inductor.spice
.include spice/floorplan_runs.spice
.include spice/input_match.spice
.include spice/interstage.spice
.include spice/phase_network.spice
.include spice/output_match.spice
.include bench/pins.spice

* driver side of gate, power stage removed; 1 Gohm gives the floating gate a DC path
Rsrc rf_in 0 50
Xin rf_in gs_gate 0 input_match
Xgs interstage gs_gate vbias_gs 0 gain_stage
XL_load vdd interstage inductor l=6.9n
Xrun_interstage interstage dc_in 0 0 run_interstage
Xis interstage dc_in dc_out lin_drain interstage
Xrun_gate dc_out gate 0 0 run_gate
Xph interstage lin_gate 0 phase_network
Xlin lin_drain lin_gate vctrl lin_disable 0 linearizer
Xb vdd ibias vbias_gs vbias_ps_ref vcas_ref 0 bias
Xrun_bias vbias_ps_ref vbias_ps 0 0 run_vbias_ps
Xrun_vcas vcas_ref vcas 0 0 run_vcas
Rgate gate 0 1g
Igate 0 gate dc 0 ac 1

* power-stage input with the output match and load
Xps drain ps_gate vbias_ps vcas 0 power_stage
Xrun_drain drain drain_end 0 0 run_drain
XL_choke vdd drain_end inductor l=8n
Xom drain_end rf_out trap_return 0 output_match
Xrun_trap trap_return 0 0 0 run_trap_return
Rload rf_out 0 50
Ips 0 ps_gate dc 0 ac 1

* output match seen from the drain
Xrun_om_drain om_drain om_drain_end 0 0 run_drain
XL_om_choke vdd om_drain_end inductor l=8n
Xom_alone om_drain_end om_out om_trap_return 0 output_match
Xrun_om_trap om_trap_return 0 0 0 run_trap_return
Rom_load om_out 0 50
Iom 0 om_drain dc 0 ac 1

.control
set num_threads=1
op
ac lin 1 2.44g 2.44g
let source_r = real(v(gate))
let source_x = imag(v(gate))
let input_r = real(v(ps_gate))
let input_x = imag(v(ps_gate))
let termination_r = real(v(om_drain))
let termination_x = imag(v(om_drain))
print source_r source_x input_r input_x termination_r termination_x
.endc
.end
