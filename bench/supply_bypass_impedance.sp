* Supply bypass impedance at the bond-loop resonance and at the carrier
Vdd vdd 0 {vdd}

* 1 A of AC into supply, which sits at vdd through 1 Mohm
Rfeed vdd supply 1meg
Iac 0 supply dc 0 ac 1
Xdut supply 0 supply_bypass

.control
set num_threads=1
ac lin 1 0.55g 0.55g
let real_z_550mhz = real(v(supply))
let mag_z_550mhz = mag(v(supply))
print real_z_550mhz mag_z_550mhz
ac lin 1 2.44g 2.44g
let mag_z_2440mhz = mag(v(supply))
print mag_z_2440mhz
.endc
.end
