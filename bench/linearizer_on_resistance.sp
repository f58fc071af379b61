* Linearizer drain resistance with the cold FET on, vctrl 1.2 V and lin_disable low
Vdd vdd 0 {vdd}

* vctrl through 1 kohm and lin_disable through 50 ohm, as in the chain's benches
Vc vc_src 0 1.2
Rc vc_src vctrl 1k
Vdis dis_src 0 0
Rdis dis_src lin_disable 50

* about 5 mV on the drain, from vdd through 470 kohm
Rforce vdd force 470k
Vsense force drain 0
Xdut drain gate vctrl lin_disable 0 linearizer

.control
set num_threads=1
op
let r_on_ohm = v(drain) / i(vsense)
let v_drain_mv = 1e3 * v(drain)
print r_on_ohm v_drain_mv
.endc
.end
