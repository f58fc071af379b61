* Differential PA driver with the damping choices that were not built: tap short, choke coupling
* Diagnostic copy of spice/pa_driver_diff.spice (pa_driver_diff_damping), swept with signoff sim --at.
* The defaults give the product: 15 ohm in the gain-stage tap and the drain chokes at k 0.85.
* choke_k keeps the differential inductance l (1 + k) of the product's 4.32 nH at k 0.85.
.param tap_short=0 choke_k=0.85
.param tap_short_ohm={tap_short > 0 ? 1e-3 : 1e12}
.param choke_l={4.32n*1.85/(1 + choke_k)}

.subckt pa_driver_diff_damping rf_in_p rf_in_n rf_out_p rf_out_n vdd vss vdd_ps vss_ps ibias vctrl lin_disable

* half P
Xin_p rf_in_p gs_gate_p vss_gain_p input_match
Xgs_p interstage_p gs_gate_p vbias_gs_p vss_gain_p gain_stage
Xis_p interstage_p dc_in_p dc_out_p lin_drain_p interstage c_dc_side=17.3
XCx_p lin_gate_p interstage_n sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
Xlin_p lin_drain_p lin_gate_p vctrl lin_disable vss_lin_p linearizer
Xps_p drain_p gate_p vbias_ps_p vcas_p cascode_gate_p vss_ps_p power_stage
* Each cascode gate has its own feed, so it has no differential virtual ground, and the cell's
* 4 pF lets it swing with the input: 14.7 dBm of OP1dB at slow_hot. 4 pF more, 8 in all, to its
* own source ground gives 15.2 dBm.
XCcas_p cascode_gate_p vss_ps_p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 m=8
Xrun_drain_p drain_p drain_end_p vss_ps_p vss_ps_p run_drain_p
Xom_p drain_end_p rf_out_p trap_return_p vss_ps_p output_match
Xrun_trap_p trap_return_p vss_ps_p vss_ps_p vss_ps_p run_trap_return_p

* half N
Xin_n rf_in_n gs_gate_n vss_gain_n input_match
Xgs_n interstage_n gs_gate_n vbias_gs_n vss_gain_n gain_stage
Xis_n interstage_n dc_in_n dc_out_n lin_drain_n interstage c_dc_side=17.3
XCx_n lin_gate_n interstage_p sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
Xlin_n lin_drain_n lin_gate_n vctrl lin_disable vss_lin_n linearizer
Xps_n drain_n gate_n vbias_ps_n vcas_n cascode_gate_n vss_ps_n power_stage
XCcas_n cascode_gate_n vss_ps_n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 m=8
Xrun_drain_n drain_n drain_end_n vss_ps_n vss_ps_n run_drain_n
Xom_n drain_end_n rf_out_n trap_return_n vss_ps_n output_match
Xrun_trap_n trap_return_n vss_ps_n vss_ps_n vss_ps_n run_trap_return_n

* runs that the two halves draw side by side
Xrun_interstage interstage_p dc_in_p interstage_n dc_in_n vss_gain_p vss_ps_p vss_gain_n vss_ps_n run_interstage_pair
Xrun_gate dc_out_p gate_p dc_out_n gate_n vss_ps_p vss_ps_p vss_ps_n vss_ps_n run_gate_pair
Xrun_vbias_gs vbias_gs vbias_gs_p vbias_gs vbias_gs_n vss_bias vss_gain_p vss_bias vss_gain_n run_vbias_gs_pair
Xrun_vbias_ps vbias_ps_ref vbias_ps_p vbias_ps_ref vbias_ps_n vss_bias vss_ps_p vss_bias vss_ps_n run_vbias_ps_pair
Xrun_vcas vcas_ref vcas_p vcas_ref vcas_n vss_bias vss_ps_p vss_bias vss_ps_n run_vcas_pair

* gain-stage loads, 7.8 nH a side in the differential mode
* With tap_short = 1 a 1 mohm resistor across XRtap stands for the 0 ohm tap. The poly body stays
* in place, so the tap keeps its capacitance to vss.
Xload interstage_p interstage_n load_tap inductor_pair l=4.588n k=0.7
XRtap vdd load_tap vss sky130_fd_pr__res_high_po w=5.73 l=0.57 m=7
Rtap_short vdd load_tap {tap_short_ohm}

* drain chokes, 8 nH a side in the differential mode at every choke_k
Xchoke drain_end_p drain_end_n vdd_ps inductor_pair l={choke_l} k={choke_k}

* shared bias and supply bypasses, on the axis
Xb vdd ibias vbias_gs vbias_ps_ref vcas_ref vss_bias bias
Xbyp vdd vss supply_bypass
Xbyp_ps vdd_ps vss_ps supply_bypass

* ground straps to the pins on the axis
Xstrap_gain_p vss_gain_p vss strap_vss_gain_p
Xstrap_gain_n vss_gain_n vss strap_vss_gain_n
Xstrap_lin_p vss_lin_p vss strap_vss_lin_p
Xstrap_lin_n vss_lin_n vss strap_vss_lin_n
Xstrap_bias vss_bias vss strap_vss_bias
Xstrap_ps_p vss_ps_p vss_ps strap_vss_ps_p
Xstrap_ps_n vss_ps_n vss_ps strap_vss_ps_n
.ends pa_driver_diff_damping

* sweeps of bench/sparams_diff_sweep.spice on the copy
* port order p1, n1, p2, n2, because se2gmm pairs adjacent ports
V1 rf_in_p 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_in_n 0 dc 0 ac 0 portnum 2 z0 50
V3 rf_out_p 0 dc 0 ac 0 portnum 3 z0 50
V4 rf_out_n 0 dc 0 ac 0 portnum 4 z0 50
Xdut rf_in_p rf_in_n rf_out_p rf_out_n vdd vss vdd_ps vss_ps ibias vctrl lin_disable pa_driver_diff_damping

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let high = v(logic_level)
set logic_high = $&high
let vctrl_level = @vc[dc]
set vctrl_level = $&vctrl_level

* enabled, disabled, then enabled with vctrl still at 0 V as before the radio sets it
foreach index 1 2 3
  if $index eq 1
    set state = on
    alter vdis dc = 0
    alter vc dc = $vctrl_level
  end
  if $index eq 2
    set state = off
    alter vdis dc = $logic_high
    alter vc dc = $vctrl_level
  end
  if $index eq 3
    set state = vctrl_zero
    alter vdis dc = 0
    alter vc dc = 0
  end
  sp lin 496 0.1g 10g

  * real and imaginary parts, column by column (s11, s21, s31, s41, s12 and so on)
  set columns = ( )
  foreach column 1 2 3 4
    foreach row 1 2 3 4
      let s{$row}{$column}r = real(s_{$row}_{$column})
      let s{$row}{$column}i = imag(s_{$row}_{$column})
      set columns = ( $columns s{$row}{$column}r s{$row}{$column}i )
    end
  end
  wrdata sparams_diff_{$state}.dat $columns
end
.endc
