* S-parameter sweeps, linearizer on and disabled, under the pin drivers of the deck that includes it
V1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
Xdut rf_in rf_out vdd vss vdd_ps vss_ps ibias vctrl lin_disable pa_driver

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let high = v(logic_level)
set logic_high = $&high

sp lin 496 0.1g 10g
let s11r = real(s_1_1)
let s11i = imag(s_1_1)
let s21r = real(s_2_1)
let s21i = imag(s_2_1)
let s12r = real(s_1_2)
let s12i = imag(s_1_2)
let s22r = real(s_2_2)
let s22i = imag(s_2_2)
wrdata sparams_on.dat s11r s11i s21r s21i s12r s12i s22r s22i

* input match over the radio band, 0.5 MHz steps
sp lin 168 2.4g 2.4835g
let s11r = real(s_1_1)
let s11i = imag(s_1_1)
wrdata sparams_band_on.dat s11r s11i

alter vdis dc = $logic_high
sp lin 496 0.1g 10g
let s11r = real(s_1_1)
let s11i = imag(s_1_1)
let s21r = real(s_2_1)
let s21i = imag(s_2_1)
let s12r = real(s_1_2)
let s12i = imag(s_1_2)
let s22r = real(s_2_2)
let s22i = imag(s_2_2)
wrdata sparams_off.dat s11r s11i s21r s21i s12r s12i s22r s22i

sp lin 168 2.4g 2.4835g
let s11r = real(s_1_1)
let s11i = imag(s_1_1)
wrdata sparams_band_off.dat s11r s11i
.endc
