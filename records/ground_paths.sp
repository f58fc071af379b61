* Ground return paths of the PA driver in the package at 2.44 GHz, grounds 1 Mohm apart
* Diagnostic copy of the top level (pa_driver_ground_paths) with a 0 V sense source in every
* block's ground lead and in the three runs from the vss group into the power stage. The product
* netlist is spice/pa_driver.spice and is not used here.
.include spice/inductor.spice
.include spice/floorplan_runs.spice
.include spice/input_match.spice
.include spice/interstage.spice
.include spice/phase_network.spice
.include spice/output_match.spice
.include bench/package.spice

.subckt pa_driver_ground_paths rf_in rf_out vdd vss vdd_ps vss_ps ibias vctrl lin_disable
Xin rf_in gs_gate input_match_vss input_match
Xgs interstage gs_gate vbias_gs gain_stage_vss gain_stage
XL_load vdd interstage inductor l=6.9n
Xrun_interstage interstage dc_in interstage_vss interstage_vss_ps run_interstage
Xis interstage dc_in dc_out lin_drain interstage
Xrun_gate dc_out gate interstage_vss_ps interstage_vss_ps run_gate
Xph interstage lin_gate phase_network_vss phase_network
Xlin lin_drain lin_gate vctrl lin_disable linearizer_vss linearizer
Xps drain gate_ps vbias_ps_ps vcas_ps power_stage_vss_ps power_stage
Xrun_drain drain drain_end output_match_vss_ps output_match_vss_ps run_drain
XL_choke vdd_ps drain_end inductor l=8n
Xom drain_end rf_out trap_return output_match_vss_ps output_match
Xrun_trap trap_return output_match_vss_ps output_match_vss_ps output_match_vss_ps run_trap_return
Xb vdd ibias vbias_gs vbias_ps_ref vcas_ref bias_vss bias
Xrun_bias vbias_ps_ref vbias_ps runs_vss runs_vss_ps run_vbias_ps
Xrun_vcas vcas_ref vcas runs_vss runs_vss_ps run_vcas
Xbyp vdd bypass_vss supply_bypass
Xbyp_ps vdd_ps bypass_ps_vss_ps supply_bypass

* ground leads, current from the ground net into the block
Vinput_match vss input_match_vss 0
Vgain_stage vss gain_stage_vss 0
Vinterstage vss interstage_vss 0
Vinterstage_ps vss_ps interstage_vss_ps 0
Vruns vss runs_vss 0
Vruns_ps vss_ps runs_vss_ps 0
Vphase_network vss phase_network_vss 0
Vlinearizer vss linearizer_vss 0
Vbias vss bias_vss 0
Vbypass vss bypass_vss 0
Vpower_stage vss_ps power_stage_vss_ps 0
Voutput_match vss_ps output_match_vss_ps 0
Vbypass_ps vss_ps bypass_ps_vss_ps 0

* runs into the power stage, current from the vss group
Vgate_run gate gate_ps 0
Vbias_run vbias_ps vbias_ps_ps 0
Vcascode_run vcas vcas_ps 0
.ends pa_driver_ground_paths

* 50 ohm source and load, each returning to the board through its own sense source
Vsrc src 0 dc 0 ac 1
Rsrc src rf_in_feed 50
Vrf_in rf_in_feed rf_in 0
Rload rf_out load_return 50
Vload load_return 0 0
Xdut rf_in rf_out vdd vss vdd_ps vss_ps ibias vctrl lin_disable pa_driver_ground_paths

.control
set num_threads=1

* The grounds are held 1 Mohm apart so that no return current crosses the substrate.
alter rsubstrate = 1e6
ac lin 1 2.44g 2.44g

* Every pin current is taken from the board into the chip and divided by the load current,
* so the pin ratios add up to one. _share is the magnitude, _inphase the part in phase with
* the load current. signoff prints 30 figures a line, so the small paths are lumped.
let load = i(vload)
let vss_bonds = -(i(lbond_vss1) + i(lbond_vss2) + i(lbond_vss3)) / load
let vss_ps_bonds = -(i(lbond_vss_ps1) + i(lbond_vss_ps2) + i(lbond_vss_ps3)) / load
let vdd_bond = i(lbond_vdd) / load
let vdd_ps_bond = i(lbond_vdd_ps) / load
let rf_in_return = i(vrf_in) / load
let bias_pins = (-i(vc) - i(vdis) - v(ibias) / 1e6) / load

* ground leads, from the ground net into each block
let input_match_vss = i(v.xdut.vinput_match) / load
let gain_stage_vss = i(v.xdut.vgain_stage) / load
let interstage_vss = i(v.xdut.vinterstage) / load
let interstage_vss_ps = i(v.xdut.vinterstage_ps) / load
let runs_vss = i(v.xdut.vruns) / load
let runs_vss_ps = i(v.xdut.vruns_ps) / load
let phase_network_vss = i(v.xdut.vphase_network) / load
let linearizer_vss = i(v.xdut.vlinearizer) / load
let bias_vss = i(v.xdut.vbias) / load
let bypass_vss = i(v.xdut.vbypass) / load
let power_stage_vss_ps = i(v.xdut.vpower_stage) / load
let output_match_vss_ps = i(v.xdut.voutput_match) / load
let bypass_ps_vss_ps = i(v.xdut.vbypass_ps) / load
let substrate = (v(vss) - v(vss_ps)) / 1e6 / load

* runs from the vss group into the power stage
let gate_run = i(v.xdut.vgate_run) / load
let bias_runs = (i(v.xdut.vbias_run) + i(v.xdut.vcascode_run)) / load

* what the pins, the vss leads and the vss_ps leads leave over, the worst of the three
let pins_left = mag(1 - vss_bonds - vss_ps_bonds - vdd_bond - vdd_ps_bond - rf_in_return - bias_pins)
let vss_left = mag(vss_bonds - input_match_vss - gain_stage_vss - interstage_vss - phase_network_vss - linearizer_vss - bias_vss - bypass_vss - runs_vss - substrate)
let vss_ps_left = mag(vss_ps_bonds - power_stage_vss_ps - output_match_vss_ps - bypass_ps_vss_ps - interstage_vss_ps - runs_vss_ps + substrate)
let unaccounted = pins_left
if vss_left > unaccounted
  let unaccounted = vss_left
end
if vss_ps_left > unaccounted
  let unaccounted = vss_ps_left
end

let vss_bonds_share = mag(vss_bonds)
let vss_bonds_inphase = real(vss_bonds)
let vss_ps_bonds_share = mag(vss_ps_bonds)
let vss_ps_bonds_inphase = real(vss_ps_bonds)
let vdd_bond_share = mag(vdd_bond)
let vdd_bond_inphase = real(vdd_bond)
let vdd_ps_bond_share = mag(vdd_ps_bond)
let vdd_ps_bond_inphase = real(vdd_ps_bond)
let rf_in_return_share = mag(rf_in_return)
let rf_in_return_inphase = real(rf_in_return)
let bias_pins_share = mag(bias_pins)
print vss_bonds_share vss_bonds_inphase vss_ps_bonds_share vss_ps_bonds_inphase
print vdd_bond_share vdd_bond_inphase vdd_ps_bond_share vdd_ps_bond_inphase
print rf_in_return_share rf_in_return_inphase bias_pins_share unaccounted

let input_match_vss_share = mag(input_match_vss)
let input_match_vss_inphase = real(input_match_vss)
let gain_stage_vss_share = mag(gain_stage_vss)
let gain_stage_vss_inphase = real(gain_stage_vss)
let phase_network_vss_share = mag(phase_network_vss)
let phase_network_vss_inphase = real(phase_network_vss)
let linearizer_vss_share = mag(linearizer_vss)
let linearizer_vss_inphase = real(linearizer_vss)
let bias_vss_share = mag(bias_vss)
let bias_vss_inphase = real(bias_vss)
let bypass_vss_share = mag(bypass_vss)
let bypass_vss_inphase = real(bypass_vss)
print input_match_vss_share input_match_vss_inphase gain_stage_vss_share gain_stage_vss_inphase
print phase_network_vss_share phase_network_vss_inphase linearizer_vss_share linearizer_vss_inphase
print bias_vss_share bias_vss_inphase bypass_vss_share bypass_vss_inphase

let power_stage_vss_ps_inphase = real(power_stage_vss_ps)
let output_match_vss_ps_inphase = real(output_match_vss_ps)
let bypass_ps_vss_ps_inphase = real(bypass_ps_vss_ps)
print power_stage_vss_ps_inphase output_match_vss_ps_inphase bypass_ps_vss_ps_inphase

let gate_run_share = mag(gate_run)
let gate_run_inphase = real(gate_run)
let bias_runs_share = mag(bias_runs)
print gate_run_share gate_run_inphase bias_runs_share
.endc
.end
