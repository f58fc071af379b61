* 2.44 GHz class-AB PA driver with a driven-gate cold-FET linearizer
.subckt pa_driver rf_in rf_out vdd vss vdd_ps vss_ps ibias vctrl lin_disable
Xin rf_in gs_gate vss input_match
Xgs interstage gs_gate vbias_gs vss gain_stage

* gain-stage load
* Resonates interstage with the power-stage input through C_dc. The interstage run's capacitance
* moved the tank, and 6.9 nH puts the AM-PM minimum back at tt (0.5 deg, against 2.8 deg at 7.8 nH).
XL_load vdd interstage inductor l=6.9n

* The long run from the gain-stage drain reaches C_dc beside the power stage, where L_load
* retunes its capacitance, and only a short run is left on the gate.
Xrun_interstage interstage dc_in vss vss_ps run_interstage
Xis interstage dc_in dc_out lin_drain interstage
Xrun_gate dc_out gate vss_ps vss_ps run_gate

Xph interstage lin_gate vss phase_network
Xlin lin_drain lin_gate vctrl lin_disable vss linearizer
Xps drain gate vbias_ps vcas vss_ps power_stage

* drain feed; 8 nH keeps its 12 ohm series loss off the carrier and its DC drop near 0.3 V
Xrun_drain drain drain_end vss_ps vss_ps run_drain
XL_choke vdd_ps drain_end inductor l=8n
Xom drain_end rf_out trap_return vss_ps output_match
Xrun_trap trap_return vss_ps vss_ps vss_ps run_trap_return

Xb vdd ibias vbias_gs vbias_ps_ref vcas_ref vss bias
Xrun_bias vbias_ps_ref vbias_ps vss vss_ps run_vbias_ps
Xrun_vcas vcas_ref vcas vss vss_ps run_vcas
Xbyp vdd vss supply_bypass
Xbyp_ps vdd_ps vss_ps supply_bypass
.ends pa_driver
