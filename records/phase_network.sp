* Phase network at 2.44 GHz, loaded by the linearizer as in the PA driver
.include spice/inductor.spice
.include spice/phase_network.spice
.include bench/pins.spice

* The network is driven from an ideal AC source standing in for the interstage node. The
* linearizer drain is coupled to that node through a copy of C_block (interstage.spice), so the
* FET gate loads the output with its Miller capacitance as it does in the chain. Vsense takes
* the network's own input current and leaves the drain branch out of zin.
Vin in 0 dc 0 ac 1
Vsense in net_in 0
Xph net_in out 0 phase_network
Xblock in lin_drain sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xlin lin_drain out vctrl lin_disable 0 linearizer

.control
set num_threads=1
ac lin 1 2.44g 2.44g
let zin = v(in) / i(vsense)
let zin_re_ohm = real(zin)
let zin_im_ohm = imag(zin)
let gain_db = db(v(out) / v(in))
let phase_deg = 180 / pi * cph(v(out) / v(in))
print zin_re_ohm zin_im_ohm gain_db phase_deg
.endc
.end
