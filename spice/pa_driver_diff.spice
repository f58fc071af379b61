* Differential 2.44 GHz PA driver: two halves of pa_driver's cells on coupled loads
.subckt pa_driver_diff rf_in_p rf_in_n rf_out_p rf_out_n vdd vss vdd_ps vss_ps ibias vctrl lin_disable

* half P
Xin_p rf_in_p gs_gate_p vss_gain_p input_match
Xgs_p interstage_p gs_gate_p vbias_gs_p vss_gain_p gain_stage
* C_dc 0.6 pF (17.3 um a side): the drawn interstage run is 18 um, so C_dc is back at its value
* before the single-ended floorplan's 0.71 nH run
Xis_p interstage_p dc_in_p dc_out_p lin_drain_p interstage c_dc_side=17.3
* Each linearizer gate is driven from the other half's interstage node, which carries the
* antiphase signal, so the differential version needs no phase network. 1.32 pF (25.5 um a side)
* against about 28 fF of gate load with Miller lets the gate swing 0.48 dB over its drain at 166
* degrees (tt, carrier AC), where the phase network gave 0.40 dB at 163 degrees.
XCx_p lin_gate_p interstage_n sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
Xlin_p lin_drain_p lin_gate_p vctrl lin_disable vss_lin_p linearizer
Xps_p drain_p gate_p vbias_ps_p vcas_p cascode_gate_p vss_ps_p power_stage
* Each cascode gate has its own feed, so it has no differential virtual ground, and the cell's
* 4 pF lets it swing with the input: 14.7 dBm of OP1dB at slow_hot in a diagnostic deck, 15.2 dBm
* with 4 pF more to its own source ground (8 in all), which the bench then gave as 15.4 dBm.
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
* The common mode sees 1.38 nH, resonant near 2.4 f0 with the interstage node. 15 ohm in the tap
* damps it (seven 5.73 by 0.57 um units, 15.0 ohm at tt) and drops 89 mV at the two stages' 6 mA.
Xload interstage_p interstage_n load_tap inductor_pair l=4.588n k=0.7
XRtap vdd load_tap vss sky130_fd_pr__res_high_po w=5.73 l=0.57 m=7

* drain chokes, 8 nH a side in the differential mode
* The tap carries both power stages' current, so the common mode is damped by coupling alone.
Xchoke drain_end_p drain_end_n vdd_ps inductor_pair l=4.32n k=0.85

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
.ends pa_driver_diff
