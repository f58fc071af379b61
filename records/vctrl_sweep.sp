* PA driver small-signal gain at 2.44 GHz against vctrl, 1.0 to 1.8 V, and with the linearizer disabled
.include spice/inductor.spice
.include spice/floorplan_runs.spice
.include spice/input_match.spice
.include spice/interstage.spice
.include spice/phase_network.spice
.include spice/output_match.spice
.include spice/pa_driver.spice
.include bench/pins.spice

V1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
Xdut rf_in rf_out vdd vss vdd_ps vss_ps ibias vctrl lin_disable pa_driver

.control
set num_threads=1
op
let high = v(logic_level)
set logic_high = $&high
let bench_vctrl = v(vc_src)
set vctrl_set = $&bench_vctrl

* The figure names count tenths of a volt above 1 V (gain_db_vctrl_1p0 to 1p8), because a
* control-language loop cannot build them from the swept value.
set tenths = 0
foreach level 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8
  alter vc dc = $level
  sp lin 1 2.44g 2.44g
  let gain = db(s_2_1)
  echo "gain_db_vctrl_1p$tenths = $&gain"
  let next = $tenths + 1
  set tenths = $&next
end

alter vc dc = $vctrl_set
alter vdis dc = $logic_high
sp lin 1 2.44g 2.44g
let gain = db(s_2_1)
echo "gain_off_db = $&gain"
.endc
.end
