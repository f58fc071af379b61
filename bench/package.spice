* Pin drivers in a package: bond wires between the board and the supply and ground pins
.param vctrl_set=1.2

* bond counts and substrate
* Three downbonds on each ground pin, the most the package takes. The substrate joins the two
* grounds through 1 ohm, the worse case for isolation, until the tap rings are drawn.
.param ground_bonds=3
.param r_substrate=1
.param l_supply_bond=1n r_supply_bond=0.1
.param l_ground_bond=0.3n r_ground_bond=0.05

* board supply, one bond on each supply pin; i(vdd) is the whole supply current
* Flat at vdd unless a deck sets supply_start to 0 (alterparam and reset), which ramps the board
* supply from zero over supply_ramp.
.param supply_start=1 supply_ramp=100n
Vdd vdd_board 0 dc {vdd} pwl(0 {supply_start*vdd} {supply_ramp} {vdd})
Lbond_vdd vdd_board vdd_wire {l_supply_bond}
Rbond_vdd vdd_wire vdd {r_supply_bond}
Lbond_vdd_ps vdd_board vdd_ps_wire {l_supply_bond}
Rbond_vdd_ps vdd_ps_wire vdd_ps {r_supply_bond}

* ground pins to the board ground through parallel bonds
Lbond_vss vss vss_wire {l_ground_bond/ground_bonds}
Rbond_vss vss_wire 0 {r_ground_bond/ground_bonds}
Lbond_vss_ps vss_ps vss_ps_wire {l_ground_bond/ground_bonds}
Rbond_vss_ps vss_ps_wire 0 {r_ground_bond/ground_bonds}
Rsubstrate vss vss_ps {r_substrate}

* bench bias current with 1 Mohm beside it
Ib ibias 0 50u
Rib ibias 0 1meg
Vc vc_src 0 {vctrl_set}
Rc vc_src vctrl 1k
* lin_disable from a 1.8 V logic source through 50 ohm, low until the deck alters it
Vdis dis_src 0 dc 0
Rdis dis_src lin_disable 50
* reads the corner's logic level into .control
Vlogic logic_level 0 {vlogic}
Rlogic logic_level 0 1meg
