* PA driver in the package: S-parameters in both linearizer states and the chip-side supply impedance
.include spice/inductor.spice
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
