* Lumped on-chip inductor, Q of 10 at 2.44 GHz
.subckt inductor a b l=1n
L1 a m {l}
* series loss sets Q = 10 at the carrier
R1 m b {2*3.14159265*2.44e9*l/10}
.ends inductor
