* Pin drivers in a package: bond wires between the board and the supply and ground pins
.param vctrl_set=1.2

* bond wires, as in the datasheet's package table
* 25 um gold, 460 um long downbonds at 125 um pitch. vss sits on the input edge and vss_ps on the
* edge next to the output, at right angles to each other, so the two pins' bonds share no flux.
.param ground_bonds=2
.param bond_length=460u bond_radius=12.5u bond_pitch=125u
.param r_ground_bond=0.05
.param l_supply_bond=1n r_supply_bond=0.1

* package variants, each off by default
* Side by side, a pin's nearest bond runs parallel to the other pin's at one bond pitch.
* die_attach is the bulk resistivity in ohm cm under a conductive attach, 0 for a non-conductive one.
.param supply_side_by_side=0 ground_side_by_side=0 die_attach=0

* straight round wire at high frequency, and two parallel wires a distance d apart
.func wire_l(len, rad) {2e-7*len*(ln(2*len/rad) - 1)}
.func wire_m(len, d) {2e-7*len*(ln(len/d + sqrt(1 + (len/d)**2)) - sqrt(1 + (d/len)**2) + d/len)}
.param l_ground_bond={wire_l(bond_length, bond_radius)}
* signoff sim --at finds a parameter only at the start of a braced expression, so the pitch
* enters through d_next.
.param d_next={bond_pitch}
.param k_next={wire_m(bond_length, d_next)/l_ground_bond}
.param k_apart={wire_m(bond_length, 2*d_next)/l_ground_bond}

* The 1 nH supply bond is a 25 um gold wire of 1.18 mm, because wire_l(1.18 mm, 12.5 um) is
* 2e-7 * 1.18e-3 * (ln(189) - 1) = 1.00 nH.
.param supply_bond_length=1.179m
.param k_supply={supply_side_by_side*wire_m(supply_bond_length, d_next)/wire_l(supply_bond_length, bond_radius)}
.param k_grounds={ground_side_by_side*k_next}

* Three bond sites a ground pin; a site past ground_bonds is left open, and its coupling then
* carries no current.
.param r_bond2={ground_bonds >= 2 ? r_ground_bond : 1e12}
.param r_bond3={ground_bonds >= 3 ? r_ground_bond : 1e12}

* substrate between the two grounds
* 27 ohm is the lower bound for the core floorplan in the datasheet (vss taps within 100 um of one
* centre, the power stage's within 80 um of another, 800 um apart, 1 ohm cm or more below the p-well).
* The derivation is in the design notes.
.param r_substrate=27

* board supply, one bond on each supply pin; i(vdd) is the whole supply current
* Flat at vdd unless a deck sets supply_start to 0 (alterparam and reset), which ramps the board
* supply from zero over supply_ramp.
.param supply_start=1 supply_ramp=100n
Vdd vdd_board 0 dc {vdd} pwl(0 {supply_start*vdd} {supply_ramp} {vdd})
Lbond_vdd vdd_board vdd_wire {l_supply_bond}
Rbond_vdd vdd_wire vdd {r_supply_bond}
Lbond_vdd_ps vdd_board vdd_ps_wire {l_supply_bond}
Rbond_vdd_ps vdd_ps_wire vdd_ps {r_supply_bond}

* vss downbonds
Lbond_vss1 vss vss_wire1 {l_ground_bond}
Rbond_vss1 vss_wire1 0 {r_ground_bond}
Lbond_vss2 vss vss_wire2 {l_ground_bond}
Rbond_vss2 vss_wire2 0 {r_bond2}
Lbond_vss3 vss vss_wire3 {l_ground_bond}
Rbond_vss3 vss_wire3 0 {r_bond3}
Kbond_vss12 Lbond_vss1 Lbond_vss2 {k_next}
Kbond_vss23 Lbond_vss2 Lbond_vss3 {k_next}
Kbond_vss13 Lbond_vss1 Lbond_vss3 {k_apart}

* vss_ps downbonds
Lbond_vss_ps1 vss_ps vss_ps_wire1 {l_ground_bond}
Rbond_vss_ps1 vss_ps_wire1 0 {r_ground_bond}
Lbond_vss_ps2 vss_ps vss_ps_wire2 {l_ground_bond}
Rbond_vss_ps2 vss_ps_wire2 0 {r_bond2}
Lbond_vss_ps3 vss_ps vss_ps_wire3 {l_ground_bond}
Rbond_vss_ps3 vss_ps_wire3 0 {r_bond3}
Kbond_vss_ps12 Lbond_vss_ps1 Lbond_vss_ps2 {k_next}
Kbond_vss_ps23 Lbond_vss_ps2 Lbond_vss_ps3 {k_next}
Kbond_vss_ps13 Lbond_vss_ps1 Lbond_vss_ps3 {k_apart}

Rsubstrate vss vss_ps {r_substrate}

* conductive die attach
* Spreading resistance from each tap group to the back of a 250 um die, the substrate bound of the
* design notes taken to the die's thickness, with the tap radii of the drawn floorplan.
.param tap_radius_vss=86.2u tap_radius_vss_ps=78.3u die_thickness=250u well_sheet=2.2k
.func spreading(radius, rho, thick, sheet) {ln(thick*(radius/rho + 1/sheet)/(radius*(thick/rho + 1/sheet)))*sheet/(2*3.141592653589793)}
* ngspice refuses a function call inside a conditional, so the spreading resistance comes first
.param rho_attach={max(0.01*die_attach, 1e-9)}
.param r_spread_vss={spreading(tap_radius_vss, rho_attach, die_thickness, well_sheet)}
.param r_spread_vss_ps={spreading(tap_radius_vss_ps, rho_attach, die_thickness, well_sheet)}
.param r_attach_vss={die_attach > 0 ? r_spread_vss : 1e12}
.param r_attach_vss_ps={die_attach > 0 ? r_spread_vss_ps : 1e12}
Rattach_vss vss 0 {r_attach_vss}
Rattach_vss_ps vss_ps 0 {r_attach_vss_ps}

* pins side by side
Ksupply Lbond_vdd Lbond_vdd_ps {k_supply}
Kgrounds Lbond_vss1 Lbond_vss_ps1 {k_grounds}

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
