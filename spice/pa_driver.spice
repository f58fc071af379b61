* 2.44 GHz class-AB PA driver with a driven-gate cold-FET linearizer
.subckt pa_driver rf_in rf_out vdd vss vdd_ps vss_ps ibias vctrl lin_disable
Xin rf_in gs_gate vss input_match
Xgs interstage gs_gate vbias_gs vss gain_stage
Xis vdd interstage gate lin_drain vss vss_ps interstage
Xph interstage lin_gate vss phase_network
Xlin lin_drain lin_gate vctrl lin_disable vss linearizer
Xps drain gate vbias_ps vcas vss_ps power_stage
Xom vdd_ps drain rf_out vss_ps output_match
Xb vdd ibias vbias_gs vbias_ps_ref vcas_ref vss bias
Xrun_bias vbias_ps_ref vbias_ps vss vss_ps run_vbias_ps
Xrun_vcas vcas_ref vcas vss vss_ps run_vcas
Xbyp vdd vss supply_bypass
Xbyp_ps vdd_ps vss_ps supply_bypass
.ends pa_driver
