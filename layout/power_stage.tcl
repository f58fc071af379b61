# Cascode power stage: thin-oxide input row under a thick-oxide cascode row, gate feed and vcas bypass
# Sizes follow spice/power_stage.spice. Lengths are in um.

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

# gate feed and vcas bypass
set feed_l 20.5                ;# res_high_po 1p41, 5 kohm
set bypass_side 15.8           ;# the kit's generator clamps a side above 30 um
set bypass_columns 2
set bypass_rows 2

# wiring
set strap 6.0                  ;# met3 alone takes 80 mA at 14.9 mA/um rms (tech LEF, 90 C)
set gate_bus 1.5
set vcas_bus 1.0
set input_band 1.2             ;# via rows at the finger ends; short, so other nets see little metal2
set cascode_band 2.0           ;# a cascode stripe carries the rest of 2 mA peak in 0.23 um of metal1
set part_gap 1.0
set space 0.4
set ring 0.5

# fixed offsets of the kit's MOS generator, from its ruleset
set stripe_edge 0.145          ;# diffusion edge to the first contact stripe centre
set pad_near 0.16              ;# diffusion edge to the metal1 gate pads
set head 0.44                  ;# poly beyond the diffusion where a gate contact sits
set tail 0.13                  ;# poly beyond the diffusion without a contact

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

# Place one generator cell with its lower left corner at x y and return its box.
# The generators clamp a size they refuse and only print a message, so we read back what was drawn.
proc place {device name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    set drawn [cellname list property [instance list celldef $name] parameters]
    foreach {key value} $args {
        if {![dict exists $drawn $key] || [dict get $drawn $key] != $value} {
            error "$name: $key $value was drawn as [expr {[dict exists $drawn $key] ? [dict get $drawn $key] : {nothing}}]"
        }
    }
    select cell $name
    move to [grid $x]um [grid $y]um
    set corners [box values]
    select clear
    return [lmap value $corners {expr {$value / 200.0}}]
}

# A row of fingers split into parts, and the x centre of every source/drain stripe
proc finger_row {device prefix parts nf x y args} {
    global stripe_edge part_gap
    if {$nf % (2 * $parts) != 0} {
        error "$prefix: $nf fingers do not split into $parts even parts"
    }
    set each [expr {$nf / $parts}]
    set stripes {}
    for {set part 0} {$part < $parts} {incr part} {
        set corners [place $device ${prefix}_$part $x $y nf $each {*}$args]
        lassign $corners x1 y1 x2 y2
        set pitch [expr {($x2 - $x1 - 2 * $stripe_edge) / $each}]
        for {set stripe 0} {$stripe <= $each} {incr stripe} {
            lappend stripes [expr {$x1 + $stripe_edge + $stripe * $pitch}]
        }
        set x [expr {$x2 + $part_gap}]
    }
    return [list $stripes [expr {$x - $part_gap}] $y1 $y2]
}

# Move the parts of a row east by shift, with their stripes, and return the row's new left edge
proc center_row {prefix parts stripes_name shift} {
    global rows_x
    upvar $stripes_name stripes
    set shift [grid $shift]
    for {set part 0} {$part < $parts} {incr part} {
        select cell ${prefix}_$part
        move e ${shift}um
    }
    select clear
    set stripes [lmap x $stripes {expr {$x + $shift}}]
    return [expr {$rows_x + $shift}]
}

# Via1 on every other stripe of a row, starting with stripe first (0 or 1)
proc stripe_vias {stripes first y1 y2} {
    set index 0
    foreach x $stripes {
        if {$index % 2 == $first} {
            rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        }
        incr index
    }
}

proc draw {} {
    global input_w input_l input_nf input_parts cascode_w cascode_l cascode_nf cascode_parts
    global feed_l bypass_side bypass_columns bypass_rows
    global strap gate_bus vcas_bus input_band cascode_band space ring pad_near head tail rows_x

    load power_stage -silent
    drc off
    box values 0 0 0 0

    # row heights, bottom up
    set vss_top [expr {$ring + $strap}]
    set input_bus_low [expr {$vss_top + $space}]
    set input_bottom [expr {$input_bus_low + $gate_bus + $pad_near}]
    set input_top [expr {$input_bottom + $input_w}]
    set input_bus_high [expr {$input_top + $pad_near}]
    set cascode_bottom [expr {$input_bus_high + $gate_bus + $space}]
    set cascode_top [expr {$cascode_bottom + $cascode_w}]
    set vcas_low [expr {$cascode_top + $pad_near}]
    set vcas_high [expr {$vcas_low + $vcas_bus}]
    set tap_low [expr {$vcas_high + $space}]
    set drain_low $tap_low
    set drain_high [expr {$drain_low + $strap}]

    # gate feed resistor, gate end at the bottom
    set feed_x [expr {$ring + 1.0}]
    lassign [place sky130_fd_pr__res_high_po_1p41 feed $feed_x $input_bus_low l $feed_l guard 0] \
        feed_x1 feed_y1 feed_x2 feed_y2
    set trunk_x1 [expr {$feed_x2 + $space}]
    set trunk_x2 [expr {$trunk_x1 + $gate_bus}]
    set rows_x [expr {$trunk_x2 + $space}]

    # both finger rows, the narrower one centred on the wider
    lassign [finger_row sky130_fd_pr__nfet_01v8 input $input_parts $input_nf $rows_x [expr {$input_bottom - $head}] \
        w $input_w l $input_l guard 0] input_stripes input_x2
    lassign [finger_row sky130_fd_pr__nfet_g5v0d10v5 cascode $cascode_parts $cascode_nf $rows_x [expr {$cascode_bottom - $tail}] \
        w $cascode_w l $cascode_l guard 0 botc 0] cascode_stripes cascode_x2
    set rows_x2 [expr {max($input_x2, $cascode_x2)}]
    set input_x1 [center_row input $input_parts input_stripes [expr {($rows_x2 - $input_x2) / 2.0}]]
    set cascode_x1 [center_row cascode $cascode_parts cascode_stripes [expr {($rows_x2 - $cascode_x2) / 2.0}]]
    set input_x2 [expr {$input_x2 + $input_x1 - $rows_x}]
    set cascode_x2 [expr {$cascode_x2 + $cascode_x1 - $rows_x}]

    # input sources down to the source strap
    set input_band_top [expr {$input_bottom + $input_band}]
    stripe_vias $input_stripes 0 [expr {$input_bottom + 0.1}] [expr {$input_band_top - 0.1}]
    rect metal2 $input_x1 $ring $input_x2 $input_band_top

    # mid: input drains and cascode sources facing each other across the input gate bus
    set mid_low [expr {$input_top - $input_band}]
    set mid_high [expr {$cascode_bottom + $cascode_band}]
    stripe_vias $input_stripes 1 [expr {$mid_low + 0.1}] [expr {$input_top - 0.1}]
    stripe_vias $cascode_stripes 0 [expr {$cascode_bottom + 0.1}] [expr {$mid_high - 0.1}]
    rect metal2 [expr {min($input_x1, $cascode_x1)}] $mid_low [expr {max($input_x2, $cascode_x2)}] $mid_high

    # cascode drains up to the drain strap, over the cascode gate bus
    set drain_band [expr {$cascode_top - $cascode_band}]
    stripe_vias $cascode_stripes 1 [expr {$drain_band + 0.1}] [expr {$cascode_top - 0.1}]
    rect metal2 $cascode_x1 $drain_band $cascode_x2 $drain_high
    rect metal2 $rows_x $drain_low $rows_x2 $drain_high
    rect metal3 $rows_x $drain_low $rows_x2 $drain_high
    rect via2 [expr {$rows_x + 0.3}] [expr {$drain_low + 0.3}] [expr {$rows_x2 - 0.3}] [expr {$drain_high - 0.3}]

    # input gate comb, fed from the resistor at the left end
    rect metal1 $trunk_x1 $input_bus_low $rows_x2 [expr {$input_bus_low + $gate_bus}]
    rect metal1 $trunk_x1 $input_bus_high $rows_x2 [expr {$input_bus_high + $gate_bus}]
    rect metal1 $trunk_x1 $input_bus_low $trunk_x2 [expr {$input_bus_high + $gate_bus}]
    rect metal1 [expr {$feed_x1 + 0.05}] [expr {$feed_y1 + 0.03}] $trunk_x2 [expr {$feed_y1 + 2.1}]

    # bypass units to the right; every unit has its bottom plate contact on its right edge
    set bypass_x [expr {$rows_x2 + 4.0}]
    set unit_w [expr {$bypass_side + 1.86}]
    set unit_h [expr {$bypass_side + 0.4}]
    set column_gap 1.0
    set row_gap 1.6
    for {set column 0} {$column < $bypass_columns} {incr column} {
        for {set row 0} {$row < $bypass_rows} {incr row} {
            set x [expr {$bypass_x + $column * ($unit_w + $column_gap)}]
            set y [expr {$ring + $row * ($unit_h + $row_gap)}]
            place sky130_fd_pr__cap_mim_m3_1 bypass_${column}_$row $x $y w $bypass_side l $bypass_side
            if {$row > 0} {
                rect metal4 [expr {$x + 0.395}] [expr {$y - $row_gap - 0.395}] [expr {$x + $bypass_side + 0.005}] [expr {$y + 0.395}]
            }
        }
    }
    set bypass_x2 [expr {$bypass_x + $bypass_columns * ($unit_w + $column_gap) - $column_gap}]
    set bypass_y2 [expr {$ring + $bypass_rows * ($unit_h + $row_gap) - $row_gap}]
    rect metal3 $bypass_x $ring $bypass_x2 $bypass_y2
    set link_y [expr {$ring + $unit_h + 0.3}]
    rect metal4 [expr {$bypass_x + 0.395}] $link_y [expr {$bypass_x2 - $unit_w + $bypass_side + 0.005}] [expr {$link_y + $row_gap - 0.6}]

    # vcas bus along the cascode gates, up to the bypass top plates on metal4
    set stack_x1 [expr {$rows_x2 + 0.6}]
    set stack_x2 [expr {$stack_x1 + 1.6}]
    rect metal1 $cascode_x1 $vcas_low $stack_x2 $vcas_high
    rect via1 $stack_x1 $vcas_low $stack_x2 $vcas_high
    rect via2 $stack_x1 $vcas_low $stack_x2 $vcas_high
    rect via3 $stack_x1 $vcas_low $stack_x2 $vcas_high
    rect metal4 $stack_x1 $vcas_low [expr {$bypass_x + 1.0}] $vcas_high

    # guard ring, and the source strap across the whole cell
    set width [expr {$bypass_x2 + 1.0 + $ring}]
    set height [expr {max($drain_high, $feed_y2, $bypass_y2) + 1.0 + $ring}]
    foreach {x1 y1 x2 y2} [list 0 0 $width $ring 0 [expr {$height - $ring}] $width $height \
            0 0 $ring $height [expr {$width - $ring}] 0 $width $height] {
        rect psd $x1 $y1 $x2 $y2
        rect li $x1 $y1 $x2 $y2
        rect metal1 $x1 $y1 $x2 $y2
    }
    foreach {x1 y1 x2 y2} [list 0.5 0.165 [expr {$width - 0.5}] 0.335 \
            0.5 [expr {$height - 0.335}] [expr {$width - 0.5}] [expr {$height - 0.165}] \
            0.165 0.5 0.335 [expr {$height - 0.5}] [expr {$width - 0.335}] 0.5 [expr {$width - 0.165}] [expr {$height - 0.5}]] {
        rect psc $x1 $y1 $x2 $y2
        rect mcon $x1 $y1 $x2 $y2
    }
    # a tap row above the cascode keeps every finger within 15 um of a p tap (LU.2)
    foreach layer {psd li metal1} {
        rect $layer $rows_x $tap_low $width [expr {$tap_low + $ring}]
    }
    rect psc [expr {$rows_x + 0.2}] [expr {$tap_low + 0.165}] [expr {$width - 0.5}] [expr {$tap_low + 0.335}]
    rect mcon [expr {$rows_x + 0.2}] [expr {$tap_low + 0.165}] [expr {$width - 0.5}] [expr {$tap_low + 0.335}]

    rect metal1 0 0 $width $vss_top
    rect metal2 0 0 $width $vss_top
    rect metal3 0 0 $width $vss_top
    rect via1 1.0 1.0 [expr {$bypass_x - 1.0}] [expr {$vss_top - 1.0}]
    rect via2 1.0 1.0 [expr {$bypass_x - 1.0}] [expr {$vss_top - 1.0}]

    # ports
    tag vss metal3 1.0 1.0 3.0 3.0
    tag drain metal3 $rows_x [expr {$drain_low + 1.0}] [expr {$rows_x + 2.0}] [expr {$drain_high - 1.0}]
    tag gate metal1 $trunk_x1 $input_bus_low $trunk_x2 [expr {$input_bus_low + $gate_bus}]
    tag bias metal1 [expr {$feed_x1 + 0.05}] [expr {$feed_y2 - 2.1}] [expr {$feed_x2 - 0.05}] [expr {$feed_y2 - 0.03}]
    tag vcas metal1 $cascode_x1 $vcas_low [expr {$cascode_x1 + 2.0}] $vcas_high

    file mkdir build/layout
    gds write build/layout/power_stage.gds
}

if {[catch draw message]} {
    puts stderr "power_stage: $message"
    exit 1
}
quit -noprompt
