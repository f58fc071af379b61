# Common-source gain stage

# amplifier, total width over all fingers
set amp_width 100
set amp_fingers 20
set amp_length 0.5

# gate feed, 1 kohm
set feed_width 0.69
set feed_length 1.0

# HV ring centre line to the FET diffusion, as in the linearizer. The top side also clears
# the gate pads.
set ring_margin 1.5
set ring_top_margin 2.0

# HV ring to the feed resistor
set ring_gap 2.0

# The drain carries 3 mA average, and about 3.7 mA rms with a carrier as large as that (a hand
# figure). The tech LEF allows 2.8 mA/um average and 6.1 mA/um rms on met2 at 90 C, so 1.1 um
# would do and the strap is 1.2 um. Every extra square of it loads the interstage tank.
set drain_strap 1.2
set drain_reach 1.5

set source_bar 0.4

# Magic carries on after a Tcl error, and the generators only print what they refuse,
# so we leave with exit 1 before any GDS is written.
proc stop {message} {
    puts stderr "gain_stage.tcl: $message"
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
    load gain_stage

    # amplifier, gate pads on top
    # With gate contacts on one side only, the generator puts the diffusion 0.155 um below its
    # origin and the gate pads 0.16 to 0.39 um above the diffusion. Strips are a gate length
    # plus a 0.29 um contact column apart.
    set finger_width [expr {double($amp_width) / $amp_fingers}]
    set pitch [expr {$amp_length + 0.29}]
    set amp_half [expr {($amp_fingers * $pitch + 0.29) / 2.0}]
    set amp_top [expr {$finger_width / 2.0 - 0.155}]
    set amp_bottom [expr {$amp_top - $finger_width}]
    set gate_low [expr {$amp_top + 0.16}]
    set gate_high [expr {$amp_top + 0.39}]
    place XM1 sky130_fd_pr__nfet_g5v0d10v5 0 0 \
        w $finger_width l $amp_length nf $amp_fingers guard 0 botc 0

    # guard ring
    set ring_left [expr {-$amp_half - $ring_margin}]
    set ring_right [expr {$amp_half + $ring_margin}]
    set ring_bottom [expr {$amp_bottom - $ring_margin}]
    set ring_top [expr {$amp_top + $ring_top_margin}]
    box values [grid $ring_left] [grid $ring_bottom] [grid $ring_right] [grid $ring_top]
    # the kit's ring proc reads the box in internal units
    units internal
    sky130::mvsubconn_guard_draw
    units microns

    # A bare 0.17 um tap side gets only 0.54 um of hvi, under the 0.6 um of hvi.1,
    # so the tap is widened to 0.3 um all round.
    rect mvpsd [expr {$ring_left - 0.15}] $ring_bottom [expr {$ring_left + 0.15}] $ring_top
    rect mvpsd [expr {$ring_right - 0.15}] $ring_bottom [expr {$ring_right + 0.15}] $ring_top
    rect mvpsd $ring_left [expr {$ring_bottom - 0.15}] $ring_right [expr {$ring_bottom + 0.15}]
    rect mvpsd $ring_left [expr {$ring_top - 0.15}] $ring_right [expr {$ring_top + 0.15}]

    # sources down to a bar on the ring's bottom side
    set strip_left [expr {-$amp_half + 0.145}]
    set bar_low [expr {$ring_bottom - $source_bar / 2.0}]
    for {set k 0} {$k <= $amp_fingers} {incr k 2} {
        set x [expr {$strip_left + $k * $pitch}]
        rect m1 [expr {$x - 0.115}] $bar_low [expr {$x + 0.115}] $amp_bottom
    }
    rect mcon [expr {$ring_left + 0.3}] [expr {$ring_bottom - 0.085}] \
        [expr {$ring_right - 0.3}] [expr {$ring_bottom + 0.085}]
    pin vss m1 $ring_left $bar_low $ring_right [expr {$bar_low + $source_bar}]

    # drains up to one met2 strap across the middle of the fingers, out to the right
    set strap_low [expr {($amp_top + $amp_bottom - $drain_strap) / 2.0}]
    set strap_high [expr {$strap_low + $drain_strap}]
    for {set k 1} {$k < $amp_fingers} {incr k 2} {
        set x [expr {$strip_left + $k * $pitch}]
        rect m1 [expr {$x - 0.13}] $strap_low [expr {$x + 0.13}] $strap_high
        rect via1 [expr {$x - 0.13}] [expr {$strap_low + 0.03}] [expr {$x + 0.13}] [expr {$strap_high - 0.03}]
    }
    set first_drain [expr {$strip_left + $pitch}]
    set strap_right [expr {$ring_right + $drain_reach}]
    rect m2 [expr {$first_drain - 0.16}] $strap_low $strap_right $strap_high
    pin drain m2 [expr {$strap_right - $drain_strap}] $strap_low $strap_right $strap_high

    # feed resistor left of the ring, its upper head level with the gate bar
    # Head metal runs from the body's end to 2.05 um past it.
    set feed_x [expr {$ring_left - $ring_gap - 0.345}]
    set feed_half [expr {$feed_length / 2.0}]
    set feed_y [expr {($gate_low + $gate_high) / 2.0 - $feed_half - 1.0}]
    place XR1 sky130_fd_pr__res_high_po_0p69 $feed_x $feed_y \
        w $feed_width l $feed_length guard 0

    # gate bar from the upper head across the ring and every gate pad
    pin gate m1 [expr {$feed_x - 0.295}] $gate_low [expr {$amp_half - 0.31}] $gate_high

    # bias on the lower head
    set head_low [expr {$feed_y - $feed_half - 2.05}]
    pin bias m1 [expr {$feed_x - 0.295}] $head_low [expr {$feed_x + 0.295}] [expr {$head_low + 1.0}]

    gds write build/layout/gain_stage.gds
} message]} {
    stop $message
}
quit -noprompt
