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
Xis vdd interstage gate lin_drain 0 0 interstage
Xph interstage lin_gate 0 phase_network
Xlin lin_drain lin_gate vctrl lin_disable 0 linearizer
Xb vdd ibias vbias_gs vbias_ps_ref vcas_ref 0 bias
Xrun_bias vbias_ps_ref vbias_ps 0 0 run_vbias_ps
Xrun_vcas vcas_ref vcas 0 0 run_vcas
Rgate gate 0 1g
Igate 0 gate dc 0 ac 1

* power-stage input with the output match and load
Xps drain ps_gate vbias_ps vcas 0 power_stage
Xom vdd drain rf_out 0 output_match
Rload rf_out 0 50
Ips 0 ps_gate dc 0 ac 1

* output match seen from the drain
Xom_alone vdd om_drain om_out 0 output_match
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
