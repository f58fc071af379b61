* PA driver two-tone intermodulation, 2.43 and 2.45 GHz, linearizer on
.include spice/inductor.spice
.include spice/input_match.spice
.include spice/interstage.spice
.include spice/phase_network.spice
.include spice/output_match.spice
.include spice/pa_driver.spice
.include bench/pins.spice

* Tighter reltol and a 3.125 ps step ceiling, because with the defaults the IM3 figures move by
* up to 0.2 dB from one step size to the next. With both, halving the step moves them by under 0.05 dB.
.options reltol=1e-4

* Available power per tone, set once from the tt compression figures (OP1dB 13.28 dBm at
* 1.6 us ramp) for tones 9 dB below OP1dB. The gain per tone sits about 2 dB above small signal
* there, so the level was found by two runs. The post script prints the output per tone to check it.
.param tone_dbm=-20.1 f_low=2.43g f_high=2.45g
.param tone_amp={sqrt(8*50*1e-3*10**(tone_dbm/10))}
Bsrc src 0 V = {tone_amp}*(sin(2*3.141592653589793*{f_low}*time) + sin(2*3.141592653589793*{f_high}*time))
Rsrc src rf_in 50
Rload rf_out 0 50
Xdut rf_in rf_out vdd 0 ibias vctrl lin_disable pa_driver

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(rf_out) v(xdut.gate) v(xdut.lin_drain)

* settle for 100 ns, then keep 100 ns (two envelope periods) on a 12.5 ps grid
tran 12.5p 200n 100n 3.125p
linearize v(src) v(rf_out) v(xdut.gate) v(xdut.lin_drain)
let src = v(src)
let out = v(rf_out)
let gate = v(xdut.gate)
let lin_drain = v(xdut.lin_drain)
wrdata two_tone.dat src out gate lin_drain
.endc
.end
