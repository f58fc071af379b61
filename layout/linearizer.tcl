# Cold-FET linearizer

# cold FET, total width over all fingers
set cold_width 10
set cold_fingers 2
set cold_length 0.5

set switch_width 2
set switch_length 0.5

# R2 and R3 take one segment each, R4 five. Every extra segment adds a head pair worth
# about 0.97 um of body, so 19.1 um segments keep 100 kohm within 0.1 %.
set segment_width 0.35
set segment_length 19.1

# drain return R1, 1.57 kohm
set return_width 1.41
set return_length 5.6

# HV ring centre line to the FET diffusion. Nearer than 1.4 um the ring's hvi comes within the
# 0.7 um hvi spacing of the FET's, which sits in the generator's own cell. Magic then either
# bridges the two with a complaint that parent and child disagree, or leaves the gap.
set ring_margin 1.5

# HV ring to resistor ring
set ring_gap 1.5

# With -5 dBm available at the chain input the cold FET carries up to 1.5 mA rms (fast_cold) and
# under 0.04 mA average. The kit allows 6.1 mA/um rms on met1 and met2 at 90 C, so the met2 drain
# straps stay as wide as the contact column (0.29 um), clear of the gates, and the rest is wider.
set drain_bus 0.5
set source_bar 0.4
set vss_width 0.4

# Magic carries on after a Tcl error, and the generators only print what they refuse,
# so we leave with exit 1 before any GDS is written.
proc stop {message} {
    puts stderr "linearizer.tcl: $message"
    exit 1
}

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

# one via1 cut, metal 0.085 um past it on every side
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# Places a kit device with its origin at (x, y). The generator clamps a size it refuses and
# draws anyway, so every parameter asked for is read back.
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    set cell [instance list celldef $name]
    set drawn [cellname list property $cell parameters]
    foreach {key value} $args {
        if {![dict exists $drawn $key] || [dict get $drawn $key] != $value} {
            stop "$name was drawn with $key [dict get $drawn $key], not $value"
        }
    }
    select cell $name
    delete
    box values $x $y $x $y
    getcell $cell child 0 0
    identify $name
    select clear
    return $cell
}

if {[catch {
    drc off
    units microns
    load linearizer

    # resistor array, left to right R3, R2, R4 (5 segments)
    set array [place XR sky130_fd_pr__res_high_po_0p35 0 0 \
        w $segment_width l $segment_length nx 7 viagt 100]
    lassign [cellname list property $array FIXED_BBOX] ring_left ring_bottom ring_right ring_top
    for {set i 0} {$i < 7} {incr i} {
        set segment($i) [expr {($i - 3) * ($segment_width + 0.48)}]
    }

    # levels on the end pads, from the body outwards
    set half [expr {$segment_length / 2.0}]
    set pad_inner [expr {$half + 0.2}]
    set pad_gate [expr {$half + 1.35}]
    set pad_outer [expr {$half + 1.75}]
    set pad_end [expr {$half + 2.05}]

    # FET column
    # Strips are a gate length plus a 0.29 um contact column apart. With gate contacts on one
    # side only, the generator puts the diffusion 0.155 um off its origin, away from the pads,
    # and centres the pads 0.275 um past the diffusion.
    set finger_width [expr {double($cold_width) / $cold_fingers}]
    set cold_pitch [expr {$cold_length + 0.29}]
    set cold_half [expr {($cold_fingers * $cold_pitch + 0.29) / 2.0}]
    set switch_pitch [expr {$switch_length + 0.29}]
    set switch_half [expr {($switch_pitch + 0.29) / 2.0}]
    set column_half [expr {max($cold_half, $switch_half)}]
    set fet_right [expr {$ring_left - $ring_gap}]
    set column [expr {$fet_right - $ring_margin - $column_half}]
    set fet_left [expr {$column - $column_half - $ring_margin}]

    # cold FET, gate pads level with the gate pad of R3
    set cold_y [expr {$pad_gate - $finger_width / 2.0 - 0.12}]
    set cold_top [expr {$cold_y + $finger_width / 2.0 - 0.155}]
    set cold_bottom [expr {$cold_top - $finger_width}]
    set bar_top [expr {$cold_bottom - 0.2}]
    place XM1 sky130_fd_pr__nfet_g5v0d10v5 $column $cold_y \
        w $finger_width l $cold_length nf $cold_fingers guard 0 botc 0

    # switch, gate pad at the bottom next to the lin_disable strap
    set switch_y [expr {-$pad_inner - 0.155}]
    set switch_bottom [expr {$switch_y - $switch_width / 2.0 + 0.155}]
    set switch_top [expr {$switch_bottom + $switch_width}]
    set switch_gate [expr {$switch_bottom - 0.275}]
    place XM2 sky130_fd_pr__nfet_g5v0d10v5 $column $switch_y \
        w $switch_width l $switch_length nf 1 guard 0 topc 0 botc 1

    # R1 right under the cold FET, its top head 0.14 um below the source bar
    # Head metal reaches 2.05 um past each end of the body, and rpm 2.28 um.
    set return_top [expr {$bar_top - $source_bar - 0.14 - 2.05}]
    set return_bottom [expr {$return_top - $return_length}]
    place XR1 sky130_fd_pr__res_high_po_1p41 $column [expr {$return_top - $return_length / 2.0}] \
        w $return_width l $return_length guard 0
    if {$return_bottom - 2.28 < $switch_top + 1.0} {
        stop "R1 no longer fits above the switch"
    }

    # guard ring
    set fet_bottom [expr {min($ring_bottom, $switch_gate - 1.0)}]
    box values [grid $fet_left] [grid $fet_bottom] [grid $fet_right] [grid $ring_top]
    # the kit's ring proc reads the box in internal units
    units internal
    sky130::mvsubconn_guard_draw
    units microns

    # A bare 0.17 um tap side gets only 0.54 um of hvi, under the 0.6 um of hvi.1,
    # so the tap is widened to 0.3 um all round.
    rect mvpsd [expr {$fet_left - 0.15}] $fet_bottom [expr {$fet_left + 0.15}] $ring_top
    rect mvpsd [expr {$fet_right - 0.15}] $fet_bottom [expr {$fet_right + 0.15}] $ring_top
    rect mvpsd $fet_left [expr {$fet_bottom - 0.15}] $fet_right [expr {$fet_bottom + 0.15}]
    rect mvpsd $fet_left [expr {$ring_top - 0.15}] $fet_right [expr {$ring_top + 0.15}]

    # vss on the ring's left and top sides
    rect mcon [expr {$fet_left - 0.085}] [expr {$fet_bottom + 0.3}] \
        [expr {$fet_left + 0.085}] [expr {$ring_top - 0.3}]
    rect m1 [expr {$fet_left - $vss_width / 2.0}] [expr {$fet_bottom + 0.24}] \
        [expr {$fet_left + $vss_width / 2.0}] $ring_top
    rect mcon [expr {$fet_left + 0.3}] [expr {$ring_top - 0.085}] \
        [expr {$fet_right - 0.3}] [expr {$ring_top + 0.085}]
    pin vss m1 [expr {$fet_left - $vss_width / 2.0}] [expr {$ring_top - $vss_width / 2.0}] \
        [expr {$ring_right - 0.025}] [expr {$ring_top + $vss_width / 2.0}]

    # cold FET sources down to a bar, drains up on met2
    set strip_left [expr {$column - $cold_fingers * $cold_pitch / 2.0}]
    for {set k 0} {$k <= $cold_fingers} {incr k} {
        set x [expr {$strip_left + $k * $cold_pitch}]
        if {$k % 2 == 0} {
            rect m1 [expr {$x - 0.115}] [expr {$bar_top - $source_bar}] [expr {$x + 0.115}] $cold_bottom
            set last_source $x
            continue
        }
        rect via1 [expr {$x - 0.13}] [expr {$cold_bottom + 0.03}] \
            [expr {$x + 0.13}] [expr {$cold_top - 0.03}]
        rect m1 [expr {$x - 0.13}] $cold_bottom [expr {$x + 0.13}] $cold_top
        rect m2 [expr {$x - 0.145}] $cold_bottom [expr {$x + 0.145}] $cold_top
        if {![info exists first_drain]} {
            set first_drain $x
        }
        set last_drain $x
    }
    rect m1 $fet_left [expr {$bar_top - $source_bar}] [expr {$last_source + 0.115}] $bar_top

    # gate bar straight across to R3
    set gate_left [expr {$strip_left + $cold_pitch / 2.0 - 0.23}]
    pin gate m1 $gate_left [expr {$pad_gate - 0.115}] \
        [expr {$segment(0) + 0.125}] [expr {$pad_gate + 0.115}]

    # drain straight down over the source bar to the top head of R1
    set drain_via [expr {$return_top + 2.05 - 0.16}]
    via1 $column $drain_via
    pin drain m2 [expr {$first_drain - $drain_bus / 2.0}] [expr {$drain_via - 0.16}] \
        [expr {$last_drain + $drain_bus / 2.0}] $cold_bottom

    # bottom head of R1 to the vss strap on the ring
    set return_vss [expr {$return_bottom - 1.0}]
    rect m1 $fet_left [expr {$return_vss - $vss_width / 2.0}] \
        $column [expr {$return_vss + $vss_width / 2.0}]

    # vctrl up from R2
    via1 $segment(1) $pad_outer
    pin vctrl m2 [expr {$segment(1) - 0.16}] [expr {$pad_outer - 0.16}] \
        [expr {$segment(1) + 0.16}] [expr {$ring_top + $vss_width / 2.0}]

    # top joins: R4 to vss, then the folds of R4
    rect m1 [expr {$segment(2) - 0.125}] $pad_outer [expr {$segment(2) + 0.125}] $ring_top
    foreach {a b} {3 4 5 6} {
        rect m1 [expr {$segment($a) - 0.125}] $pad_outer [expr {$segment($b) + 0.125}] $pad_end
    }

    # bottom joins: gbias, the folds of R4
    foreach {a b} {0 1 2 3 4 5} {
        rect m1 [expr {$segment($a) - 0.125}] [expr {-$pad_end}] \
            [expr {$segment($b) + 0.125}] [expr {-$pad_outer}]
    }

    # switch source to vss, drain to gbias
    set switch_source [expr {$column - $switch_pitch / 2.0}]
    set switch_drain [expr {$column + $switch_pitch / 2.0}]
    rect m1 $fet_left [expr {-$pad_inner - 0.15}] [expr {$switch_source + 0.115}] \
        [expr {-$pad_inner + 0.15}]
    rect m1 [expr {$switch_drain - 0.115}] [expr {-$pad_inner - 0.15}] \
        [expr {$segment(0) + 0.125}] [expr {-$pad_inner + 0.15}]

    # lin_disable from the end of R4 to the switch gate
    set disable_y [expr {$switch_gate - 0.215}]
    via1 $column $disable_y
    via1 $segment(6) $disable_y
    pin lin_disable m2 [expr {$column - 0.16}] [expr {$disable_y - 0.16}] \
        [expr {$segment(6) + 0.16}] [expr {$disable_y + 0.16}]

    gds write build/layout/linearizer.gds
} message]} {
    stop $message
}
quit -noprompt
