* Mixed-mode S-parameter sweeps of the differential driver in three linearizer states, under the pin drivers of the deck that includes it
* port order p1, n1, p2, n2, because se2gmm pairs adjacent ports
V1 rf_in_p 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_in_n 0 dc 0 ac 0 portnum 2 z0 50
V3 rf_out_p 0 dc 0 ac 0 portnum 3 z0 50
V4 rf_out_n 0 dc 0 ac 0 portnum 4 z0 50
Xdut rf_in_p rf_in_n rf_out_p rf_out_n vdd vss vdd_ps vss_ps ibias vctrl lin_disable pa_driver_diff

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let high = v(logic_level)
set logic_high = $&high
let vctrl_level = @vc[dc]
set vctrl_level = $&vctrl_level

* enabled, disabled, then enabled with vctrl still at 0 V as before the radio sets it
foreach index 1 2 3
  if $index eq 1
    set state = on
    alter vdis dc = 0
    alter vc dc = $vctrl_level
  end
  if $index eq 2
    set state = off
    alter vdis dc = $logic_high
    alter vc dc = $vctrl_level
  end
  if $index eq 3
    set state = vctrl_zero
    alter vdis dc = 0
    alter vc dc = 0
  end
  sp lin 496 0.1g 10g

  * real and imaginary parts, column by column (s11, s21, s31, s41, s12 and so on)
  set columns = ( )
  foreach column 1 2 3 4
    foreach row 1 2 3 4
      let s{$row}{$column}r = real(s_{$row}_{$column})
      let s{$row}{$column}i = imag(s_{$row}_{$column})
      set columns = ( $columns s{$row}{$column}r s{$row}{$column}i )
    end
  end
  wrdata sparams_diff_{$state}.dat $columns
end
.endc
