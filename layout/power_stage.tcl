# Cascode power stage from the kit's generators, sizes as in spice/power_stage.spice (um)

# input device
set input_w 5.0
set input_l 0.15
set input_nf 140
set input_parts 1              ;# generator instances along the row, an even finger count each

# cascode
set cascode_w 10.0
set cascode_l 0.5
set cascode_nf 80
set cascode_parts 1

# gate feeds and cascode bypass
set feed_l 20.5                ;# res_high_po 1p41, 5 kohm
set cascode_feed_l 1.37        ;# res_high_po 5p73, 150 ohm
set cascode_feed_height 5.53   ;# its poly with both heads
set cascode_feed_inset 2.0     ;# from the bypass's west edge, under the upper row of units
set bypass_side 15.8           ;# the generator clamps a side above 30 um
set bypass_columns 4            ;# eight units of about 0.5 pF, 4 pF in all
set bypass_rows 2              ;# two or more, since the top plates join between rows

# wiring
set strap 6.0                  ;# metal3 alone carries 80 mA at 14.9 mA/um rms (tech LEF, 90 C)
set gate_bus 1.5
set vcas_bus 1.0
set input_band 1.2             ;# via rows at the finger ends, so other nets see little metal2
set cascode_band 2.0
set cascode_stripe 0.36        ;# metal1 of a cascode stripe, 80% of 2 mA peak runs past its via rows
set part_gap 1.0
set space 0.4
set ring 0.5
# The vcas strip reaches past the ring, because a metal3 landing on it must keep 1.2 um from the
# bypass's bottom plates (capm.2b_a).
set vcas_reach 0.6

# generator geometry that the wiring meets
set stripe_edge 0.145          ;# diffusion edge to the first contact stripe centre
set pad_near 0.16              ;# diffusion edge to the metal1 gate pads
set head 0.44                  ;# poly beyond the diffusion where a gate contact sits
set tail 0.13                  ;# poly beyond the diffusion without a contact
set plate_inset 0.395          ;# MIM unit edge to its metal4 top plate

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
}

# p tap strip with its contacts along the middle, kept 0.5 um from its ends
proc tap {x1 y1 x2 y2} {
    foreach layer {psd li metal1} {
        rect $layer $x1 $y1 $x2 $y2
    }
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        set contact [list [expr {$x1 + 0.5}] [expr {$middle - 0.085}] [expr {$x2 - 0.5}] [expr {$middle + 0.085}]]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        set contact [list [expr {$middle - 0.085}] [expr {$y1 + 0.5}] [expr {$middle + 0.085}] [expr {$y2 - 0.5}]]
    }
    rect psc {*}$contact
    rect mcon {*}$contact
}

# Place a generator cell with its lower left corner at x y and return its box.
# The generators clamp a size they refuse with only a message, so we compare what was drawn.
proc place {device name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    set drawn [cellname list property [instance list celldef $name] parameters]
    foreach {key value} $args {
        if {![dict exists $drawn $key]} {
            error "$name: the generator has no $key"
        }
        if {[dict get $drawn $key] != $value} {
            error "$name: $key $value was drawn as [dict get $drawn $key]"
        }
    }
    select cell $name
    move to [grid $x]um [grid $y]um
    set corners [box values]
    select clear
    return [lmap value $corners {expr {$value / 200.0}}]
}

# A row of fingers in parts, returning every source/drain stripe centre and the right edge
proc finger_row {device prefix parts nf x y args} {
    global stripe_edge part_gap
    if {$nf % (2 * $parts) != 0} {
        error "$prefix: $nf fingers do not split into $parts even parts"
    }
    set each [expr {$nf / $parts}]
    set stripes {}
    for {set part 0} {$part < $parts} {incr part} {
        lassign [place $device ${prefix}_$part $x $y nf $each {*}$args] x1 y1 x2 y2
        set pitch [expr {($x2 - $x1 - 2 * $stripe_edge) / $each}]
        for {set stripe 0} {$stripe <= $each} {incr stripe} {
            lappend stripes [expr {$x1 + $stripe_edge + $stripe * $pitch}]
        }
        set x [expr {$x2 + $part_gap}]
    }
    return [list $stripes [expr {$x - $part_gap}]]
}

# Move a row east with its stripes
proc shift_row {prefix parts stripes_name shift} {
    upvar $stripes_name stripes
    set shift [grid $shift]
    for {set part 0} {$part < $parts} {incr part} {
        select cell ${prefix}_$part
        move e ${shift}um
    }
    select clear
    set stripes [lmap x $stripes {expr {$x + $shift}}]
    return $shift
}

# Via1 on every other stripe, from stripe first (0 or 1)
proc stripe_vias {stripes first y1 y2} {
    set index 0
    foreach x $stripes {
        if {$index % 2 == $first} {
            rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        }
        incr index
    }
}

if {[catch {
    load power_stage -silent
    drc off

    # rows, bottom up
    set vss_top [expr {$ring + $strap}]
    set input_bus_low [expr {$vss_top + $space}]
    set input_bottom [expr {$input_bus_low + $gate_bus + $pad_near}]
    set input_top [expr {$input_bottom + $input_w}]
    set input_bus_high [expr {$input_top + $pad_near}]
    set cascode_bottom [expr {$input_bus_high + $gate_bus + $space}]
    set cascode_top [expr {$cascode_bottom + $cascode_w}]
    set vcas_low [expr {$cascode_top + $pad_near}]
    set vcas_high [expr {$vcas_low + $vcas_bus}]
    set drain_low [expr {$vcas_high + $space}]
    set drain_high [expr {$drain_low + $strap}]

    # gate feed, gate end at the bottom
    lassign [place sky130_fd_pr__res_high_po_1p41 feed [expr {$ring + 1.0}] $input_bus_low l $feed_l guard 0] \
        feed_x1 feed_y1 feed_x2 feed_y2
    set trunk_x1 [expr {$feed_x2 + $space}]
    set trunk_x2 [expr {$trunk_x1 + $gate_bus}]
    set rows_x1 [expr {$trunk_x2 + $space}]

    # finger rows, the narrower one centred on the wider
    lassign [finger_row sky130_fd_pr__nfet_01v8 input $input_parts $input_nf $rows_x1 [expr {$input_bottom - $head}] \
        w $input_w l $input_l guard 0] input_stripes input_x2
    lassign [finger_row sky130_fd_pr__nfet_g5v0d10v5 cascode $cascode_parts $cascode_nf $rows_x1 [expr {$cascode_bottom - $tail}] \
        w $cascode_w l $cascode_l guard 0 botc 0] cascode_stripes cascode_x2
    set rows_x2 [expr {max($input_x2, $cascode_x2)}]
    set shift [shift_row input $input_parts input_stripes [expr {($rows_x2 - $input_x2) / 2.0}]]
    set input_x1 [expr {$rows_x1 + $shift}]
    set input_x2 [expr {$input_x2 + $shift}]
    set shift [shift_row cascode $cascode_parts cascode_stripes [expr {($rows_x2 - $cascode_x2) / 2.0}]]
    set cascode_x1 [expr {$rows_x1 + $shift}]
    set cascode_x2 [expr {$cascode_x2 + $shift}]

    # input sources down to the source strap
    set input_band_top [expr {$input_bottom + $input_band}]
    stripe_vias $input_stripes 0 [expr {$input_bottom + 0.1}] [expr {$input_band_top - 0.1}]
    rect metal2 $input_x1 $ring $input_x2 $input_band_top

    # mid, input drains facing cascode sources across the input gate bus
    set mid_low [expr {$input_top - $input_band}]
    set mid_high [expr {$cascode_bottom + $cascode_band}]
    stripe_vias $input_stripes 1 [expr {$mid_low + 0.1}] [expr {$input_top - 0.1}]
    stripe_vias $cascode_stripes 0 [expr {$cascode_bottom + 0.1}] [expr {$mid_high - 0.1}]
    rect metal2 [expr {min($input_x1, $cascode_x1)}] $mid_low [expr {max($input_x2, $cascode_x2)}] $mid_high

    # cascode stripes, drains up to the drain strap over the vcas bus
    foreach x $cascode_stripes {
        rect metal1 [expr {$x - $cascode_stripe / 2}] $cascode_bottom [expr {$x + $cascode_stripe / 2}] $cascode_top
    }
    set drain_band [expr {$cascode_top - $cascode_band}]
    stripe_vias $cascode_stripes 1 [expr {$drain_band + 0.1}] [expr {$cascode_top - 0.1}]
    rect metal2 $cascode_x1 $drain_band $cascode_x2 $drain_high
    rect metal2 $rows_x1 $drain_low $rows_x2 $drain_high
    rect metal3 $rows_x1 $drain_low $rows_x2 $drain_high
    rect via2 [expr {$rows_x1 + 0.3}] [expr {$drain_low + 0.3}] [expr {$rows_x2 - 0.3}] [expr {$drain_high - 0.3}]

    # input gate comb, fed at its left end
    rect metal1 $trunk_x1 $input_bus_low $rows_x2 [expr {$input_bus_low + $gate_bus}]
    rect metal1 $trunk_x1 $input_bus_high $rows_x2 [expr {$input_bus_high + $gate_bus}]
    rect metal1 $trunk_x1 $input_bus_low $trunk_x2 [expr {$input_bus_high + $gate_bus}]
    rect metal1 [expr {$feed_x1 + 0.05}] [expr {$feed_y1 + 0.03}] $trunk_x2 [expr {$feed_y1 + 2.1}]

    # bypass units, spaced by the size of the first
    # Each unit brings its bottom plate up to a metal4 strip on its right edge, so the top
    # plates are joined by metal4 only in the gaps between unit rows.
    if {$bypass_rows < 2} {
        error "the bypass needs two rows of units or more"
    }
    set bypass_x1 [expr {$rows_x2 + 4.0}]
    set row_gap 1.6
    lassign [place sky130_fd_pr__cap_mim_m3_1 bypass_0_0 $bypass_x1 $ring w $bypass_side l $bypass_side] x1 y1 x2 y2
    set column_pitch [expr {$x2 - $x1 + 1.0}]
    set row_pitch [expr {$y2 - $y1 + $row_gap}]
    set plate [expr {$y2 - $y1 - 2 * $plate_inset}]
    for {set column 0} {$column < $bypass_columns} {incr column} {
        for {set row 0} {$row < $bypass_rows} {incr row} {
            set x [expr {$bypass_x1 + $column * $column_pitch}]
            set y [expr {$ring + $row * $row_pitch}]
            if {$column > 0 || $row > 0} {
                place sky130_fd_pr__cap_mim_m3_1 bypass_${column}_$row $x $y w $bypass_side l $bypass_side
            }
            if {$row > 0} {
                rect metal4 [expr {$x + $plate_inset}] [expr {$y - $row_gap - $plate_inset}] \
                    [expr {$x + $plate_inset + $plate}] [expr {$y + $plate_inset}]
            }
        }
    }
    set bypass_x2 [expr {$x + $x2 - $x1}]
    set bypass_y2 [expr {$y + $y2 - $y1}]
    rect metal3 $bypass_x1 $ring $bypass_x2 $bypass_y2
    set link_y [expr {$y2 + 0.3}]
    rect metal4 [expr {$bypass_x1 + $plate_inset}] $link_y [expr {$x + $plate_inset + $plate}] [expr {$link_y + $row_gap - 0.6}]

    # cascode gate bus, stacked up to the top plates
    set stack_x1 [expr {$rows_x2 + 0.6}]
    set stack_x2 [expr {$stack_x1 + 1.6}]
    rect metal1 $cascode_x1 $vcas_low $stack_x2 $vcas_high
    foreach via {via1 via2 via3} {
        rect $via $stack_x1 $vcas_low $stack_x2 $vcas_high
    }
    rect metal4 $stack_x1 $vcas_low [expr {$bypass_x1 + 1.0}] $vcas_high

    # cascode gate feed under the bypass, its gate end at the top on the bus
    lassign [place sky130_fd_pr__res_high_po_5p73 cascode_feed [expr {$bypass_x1 + $cascode_feed_inset}] \
        [expr {$vcas_low - $cascode_feed_height}] l $cascode_feed_l guard 0] \
        cascode_feed_x1 cascode_feed_y1 cascode_feed_x2 cascode_feed_y2
    if {[grid $cascode_feed_y2] != [grid $vcas_low]} {
        error "the cascode feed's poly is [expr {$cascode_feed_y2 - $cascode_feed_y1}] um long, not $cascode_feed_height"
    }
    rect metal1 $stack_x2 $vcas_low [expr {$cascode_feed_x2 - 0.02}] $vcas_high
    rect metal1 [expr {$cascode_feed_x1 + 0.02}] [expr {$cascode_feed_y2 - 2.1}] [expr {$cascode_feed_x2 - 0.02}] $vcas_high

    # guard ring
    set width [expr {$bypass_x2 + 1.0 + $ring}]
    set height [expr {max($drain_high, $feed_y2, $bypass_y2) + 1.0 + $ring}]
    tap 0 0 $width $ring
    tap 0 [expr {$height - $ring}] $width $height
    tap 0 0 $ring $height
    tap [expr {$width - $ring}] 0 $width $height

    # A tap row over the cascode gate bus keeps every cascode finger within 15 um of a p tap (LU.2).
    tap $rows_x1 $drain_low [expr {$width - $ring}] [expr {$drain_low + $ring}]

    # vcas from the feed's far end north past the ring on metal2, over the tap row
    set vcas_x [expr {($cascode_feed_x1 + $cascode_feed_x2) / 2.0}]
    rect via1 [expr {$vcas_x - 0.5}] [expr {$cascode_feed_y1 + 0.3}] [expr {$vcas_x + 0.5}] [expr {$cascode_feed_y1 + 1.8}]
    rect metal2 [expr {$vcas_x - 0.5}] [expr {$cascode_feed_y1 + 0.3}] [expr {$vcas_x + 0.5}] [expr {$height + $vcas_reach}]

    # source strap across the cell, joined to the ring
    foreach layer {metal1 metal2 metal3} {
        rect $layer 0 0 $width $vss_top
    }
    rect via1 1.0 1.0 [expr {$bypass_x1 - 1.0}] [expr {$vss_top - 1.0}]
    rect via2 1.0 1.0 [expr {$bypass_x1 - 1.0}] [expr {$vss_top - 1.0}]

    # ports
    tag vss metal3 1.0 1.0 3.0 3.0
    tag drain metal3 $rows_x1 [expr {$drain_low + 1.0}] [expr {$rows_x1 + 2.0}] [expr {$drain_high - 1.0}]
    tag gate metal1 $trunk_x1 $input_bus_low $trunk_x2 [expr {$input_bus_low + $gate_bus}]
    tag bias metal1 [expr {$feed_x1 + 0.05}] [expr {$feed_y2 - 2.1}] [expr {$feed_x2 - 0.05}] [expr {$feed_y2 - 0.03}]
    tag vcas metal2 [expr {$vcas_x - 0.5}] [expr {$height - 0.4}] [expr {$vcas_x + 0.5}] [expr {$height + $vcas_reach}]

    # inner net, named for the benches' probes
    tag cascode_gate metal1 $cascode_x1 $vcas_low [expr {$cascode_x1 + 2.0}] $vcas_high
    puts "power_stage: vcas port ends at [format {%.3f %.3f} $vcas_x [expr {$height + $vcas_reach}]]"

    file mkdir build/layout
    gds write build/layout/power_stage.gds
} message]} {
    puts stderr "power_stage: $message"
    exit 1
}
quit -noprompt
