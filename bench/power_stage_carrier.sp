* Power stage cascode gate swing at the carrier, biased from a replica finger
Vdd vdd 0 {vdd}

* 75 uA into one 5 um input finger, 1 Mohm beside it
Iref vdd vbias 75u
Rref vbias 0 1meg
Xreplica vbias vbias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode reference through 1 kohm
Vref cas_src 0 1.95
Rref_cas cas_src vcas 1k

* drain held at vdd through a sense source, gate driven from 50 ohm through a DC block
Vsense vdd drain 0
Vrf rf 0 dc 0 ac 1
Rrf rf rf_in 50
Cblock rf_in gate 20p

Xdut drain gate vbias vcas 0 power_stage

.control
set num_threads=1
* idle current from a transient, because a failed operating point silently becomes a transient one
tran 1n 2u
meas tran idrain avg i(vsense) from=1.5u to=2u
let idle_ma = 1e3 * idrain
print idle_ma

* swing at the cascode gate, inside the cell behind its feed
ac lin 1 2.44g 2.44g
let cascode_gate_ratio = mag(v(xdut.cascode_gate)) / mag(v(gate))
let vcas_ratio = mag(v(vcas)) / mag(v(gate))
let gm_ms = 1e3 * mag(i(vsense)) / mag(v(gate))
print cascode_gate_ratio vcas_ratio gm_ms
.endc
.end
