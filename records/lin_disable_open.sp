* PA driver with lin_disable left open, against a copy with lin_disable driven low
.include spice/inductor.spice
.include spice/floorplan_runs.spice
.include spice/input_match.spice
.include spice/interstage.spice
.include spice/phase_network.spice
.include spice/output_match.spice
.include spice/pa_driver.spice
.include bench/pins.spice

* Xdut has nothing on its lin_disable pin (node lin_open) but the IP's own pull-down. Xref is
* the enabled reference, with the pin drivers of bench/pins.spice and its own bias current.
V1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
Xdut rf_in rf_out vdd vss vdd_ps vss_ps ibias vctrl lin_open pa_driver

V3 ref_in 0 dc 0 ac 0 portnum 3 z0 50
V4 ref_out 0 dc 0 ac 0 portnum 4 z0 50
Ibref ibias_ref 0 50u
Ribref ibias_ref 0 1meg
Rcref vc_src vctrl_ref 1k
Xref ref_in ref_out vdd vss vdd_ps vss_ps ibias_ref vctrl_ref lin_disable pa_driver

.control
set num_threads=1

* pin level from a transient, because a failed operating point silently becomes a transient one
tran 0.1n 300n
meas tran lin_disable_v avg v(lin_open) from=200n to=300n
meas tran lin_gate_v avg v(xdut.lin_gate) from=200n to=300n
meas tran lin_gate_ref_v avg v(xref.lin_gate) from=200n to=300n

sp lin 1 2.44g 2.44g
let s21_db = db(s_2_1)
let s21_enabled_db = db(s_4_3)
let s21_difference_db = s21_db - s21_enabled_db
print s21_db s21_enabled_db s21_difference_db
.endc
.end
