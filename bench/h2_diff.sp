* Differential PA driver: H2 at the differential output at the drive of the 1-dB point, one short transient
.include spice/inductor.spice
.include spice/floorplan_diff_runs.spice
.include spice/inductor_pair.spice
.include spice/input_match.spice
.include spice/interstage.spice
.include spice/phase_network.spice
.include spice/output_match.spice
.include spice/pa_driver_diff.spice
.include bench/pins.spice

* Small signal for 40 ns, then a 10 ns edge up to the available power at which the nominal chain
* is 1 dB compressed at tt (ip1db_dbm of compression_diff), held to 120 ns. The envelope settles
* with about 11 ns, so the last 20 ns are steady. bench/post/h2_diff.py reads the same windows.
.param p_small=-25 p_drive=-5.89 carrier=2.44g t_step=40n t_edge=10n
.param a_small={sqrt(8*100*1e-3*10**(p_small/10))} a_drive={sqrt(8*100*1e-3*10**(p_drive/10))}
Bsrc_p src_p 0 V = {a_small/2} + ({a_drive/2}-{a_small/2})*(uramp(time-{t_step}) - uramp(time-{t_step}-{t_edge}))/{t_edge}
Bsrc_n src_n 0 V = -v(src_p)
Btone_p tone_p 0 V = v(src_p)*sin(2*3.141592653589793*{carrier}*time)
Btone_n tone_n 0 V = v(src_n)*sin(2*3.141592653589793*{carrier}*time)
Rsrc_p tone_p rf_in_p 50
Rsrc_n tone_n rf_in_n 50
Rload_p rf_out_p 0 50
Rload_n rf_out_n 0 50
Xdut rf_in_p rf_in_n rf_out_p rf_out_n vdd vss vdd_ps vss_ps ibias vctrl lin_disable pa_driver_diff

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
save v(tone_p) v(tone_n) v(rf_out_p) v(rf_out_n)

* the compression ramp's grid, 32 points a carrier period
tran 12.807377p 120n 0 6.4037p
linearize v(tone_p) v(tone_n) v(rf_out_p) v(rf_out_n)
let src = v(tone_p) - v(tone_n)
let out = v(rf_out_p) - v(rf_out_n)
wrdata h2_diff.dat src out
.endc
.end
