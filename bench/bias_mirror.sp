* Bias cell: mirror gain and bias levels with the 50 uA bench current
* supply and bench current ramp up together, so the run starts from an all-zero operating point
Vsup vsup 0 PWL(0 0 1u {vdd})
Rsup vsup vdd 10
Ib ibias 0 PWL(0 0 1u 50u)
Rib ibias 0 1meg
Xdut vdd ibias vbias_gs vbias_ps vcas 0 bias

.control
set num_threads=1
tran 10n 4u
meas tran isup avg i(vsup) from=3u to=4u
meas tran vref avg v(ibias) from=3u to=4u
meas tran vbias_gs avg v(vbias_gs) from=3u to=4u
meas tran vbias_ps avg v(vbias_ps) from=3u to=4u
meas tran vcas avg v(vcas) from=3u to=4u
* the pin current is the bench current plus 1 uA a volt in the 1 Mohm
let iref_ua = 50 + vref
let isup_ua = -1e6 * isup
let mirror_gain = isup_ua / iref_ua
print isup_ua iref_ua mirror_gain
.endc
.end
