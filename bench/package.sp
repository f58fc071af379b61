* PA driver in the package: S-parameters in three linearizer states, ground return and supply impedance
.include spice/inductor.spice
.include spice/floorplan_runs.spice
.include spice/input_match.spice
.include spice/interstage.spice
.include spice/phase_network.spice
.include spice/output_match.spice
.include spice/pa_driver.spice
.include bench/package.spice
.include bench/sparams_sweep.spice

* test currents between each supply pin and its own ground, idle during the S-parameter sweeps
Iz_vdd vss vdd dc 0 ac 0
Iz_vdd_ps vss_ps vdd_ps dc 0 ac 0

* The port sources keep their 50 ohm in an AC run, so the RF pins stay terminated while the
* supply impedance is read with the port drive set to zero.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* third state: enabled, vctrl still at 0 V, as before the radio sets it
let vctrl_level = @vc[dc]
set vctrl_level = $&vctrl_level
alter vdis dc = 0
alter vc dc = 0
sp lin 496 0.1g 10g
let s11r = real(s_1_1)
let s11i = imag(s_1_1)
let s21r = real(s_2_1)
let s21i = imag(s_2_1)
let s12r = real(s_1_2)
let s12i = imag(s_1_2)
let s22r = real(s_2_2)
let s22i = imag(s_2_2)
wrdata sparams_vctrl_zero.dat s11r s11i s21r s21i s12r s12i s22r s22i

* ground return of the load current, driven from rf_in, in each state
ac lin 496 0.1g 10g
let vss_bonds = i(lbond_vss1) + i(lbond_vss2) + i(lbond_vss3)
let load = i(v2)
let vssr = real(vss_bonds)
let vssi = imag(vss_bonds)
let loadr = real(load)
let loadi = imag(load)
wrdata return_vctrl_zero.dat vssr vssi loadr loadi

alter vc dc = $vctrl_level
alter vdis dc = 0
ac lin 496 0.1g 10g
let vss_bonds = i(lbond_vss1) + i(lbond_vss2) + i(lbond_vss3)
let load = i(v2)
let vssr = real(vss_bonds)
let vssi = imag(vss_bonds)
let loadr = real(load)
let loadi = imag(load)
wrdata return_on.dat vssr vssi loadr loadi

alter vdis dc = $logic_high
ac lin 496 0.1g 10g
let vss_bonds = i(lbond_vss1) + i(lbond_vss2) + i(lbond_vss3)
let load = i(v2)
let vssr = real(vss_bonds)
let vssi = imag(vss_bonds)
let loadr = real(load)
let loadi = imag(load)
wrdata return_off.dat vssr vssi loadr loadi

* supply impedance, linearizer on, no port drive
alter vdis dc = 0
alter @v1[acmag] = 0

alter @iz_vdd[acmag] = 1
ac lin 581 0.1g 3g
let zr = real(v(vdd) - v(vss))
let zi = imag(v(vdd) - v(vss))
wrdata supply_vdd.dat zr zi

alter @iz_vdd[acmag] = 0
alter @iz_vdd_ps[acmag] = 1
ac lin 581 0.1g 3g
let zr = real(v(vdd_ps) - v(vss_ps))
let zi = imag(v(vdd_ps) - v(vss_ps))
wrdata supply_vdd_ps.dat zr zi
.endc
.end
