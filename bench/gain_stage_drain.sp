* Gain stage drain and gate-drain capacitance at the carrier, biased from a replica diode
Vdd vdd 0 {vdd}

* 50 uA into a 2.5 um replica, 1 Mohm beside it, node bypassed
Iref vdd vbias 50u
Rref vbias 0 1meg
Xreplica vbias vbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
Cbias vbias 0 1n

* gate on an AC ground through a sense source, drain driven from vdd
Cgate gate gate_sense 1n
Vgate gate_sense 0 0
Vdrain drain 0 dc {vdd} ac 1

Xdut drain gate vbias 0 gain_stage

.control
set num_threads=1
* idle current from a transient, because a failed operating point silently becomes a transient one
tran 1n 2u
meas tran idrain avg i(vdrain) from=1.5u to=2u
let idle_ma = -1e3 * idrain
print idle_ma

ac lin 1 2.44g 2.44g
let omega = 2 * pi * 2.44e9
let cdrain_ff = 1e15 * imag(-i(vdrain)) / omega
let cgd_ff = 1e15 * imag(i(vgate)) / omega
print cdrain_ff cgd_ff
.endc
.end
