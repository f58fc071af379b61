* Pin drivers shared by the benches: supply, bias current, control voltage, disable input
.param vctrl_set=1.2

Vdd vdd 0 {vdd}
* ideal pins: vdd_ps on the one supply, so i(vdd) is the whole supply current, and both grounds
* on the bench ground
Vdd_ps vdd_ps vdd 0
Vss vss 0 0
Vss_ps vss_ps 0 0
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
