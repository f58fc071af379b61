# Supply bypass: two MIM arrays of 30 um units and a row of parallel res_high_po units

# MIM units, seven columns
set unit_side 30.0
set columns 7
set undamped_units 17          ;# XC1, bottom plates on ground
set damping_units 49           ;# XC2, bottom plates on damp
set column_gap 1.0
set row_gap 1.6

# damping resistor, 25 units of about 100 ohm in parallel
# At the generator's 0.5 um the body (xhrpoly) is 0.34 um long, under the 0.35 um of Magic's
# P+ poly.1a width check, so the units are 0.51 um long in layout and schematic alike.
set resistor_width 5.73
set resistor_length 0.51
set resistor_units 25
set channel_gap 1.0            ;# MIM rows to the resistor row

# The drain choke carries about 25 mA peak at OP1dB (2.8 V of swing at fast_cold on 8 nH),
# 17.7 mA rms, which needs 1.2 um of metal3 or metal4 at 14.9 mA/um rms (tech LEF, 90 C).
# Both straps are 4 um.
set strap 4.0

# generator geometry that the wiring meets
set plate_inset 0.395          ;# MIM unit edge to its metal4 top plate
set head_near 0.225            ;# resistor body centre to the metal1 of each head
set head_far 2.27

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
    port make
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

# One leg's units row by row from the left, returning the top of its last row
proc mim_array {prefix units y} {
    global columns column_pitch row_pitch unit_side unit_height
    for {set unit 0} {$unit < $units} {incr unit} {
        set x [expr {($unit % $columns) * $column_pitch}]
        set row_y [expr {$y + ($unit / $columns) * $row_pitch}]
        place sky130_fd_pr__cap_mim_m3_1 ${prefix}_$unit $x $row_y w $unit_side l $unit_side
    }
    return [expr {$row_y + $unit_height}]
}

if {[catch {
    load supply_bypass -silent
    drc off

    # unit pitch from a first unit, removed again
    lassign [place sky130_fd_pr__cap_mim_m3_1 probe 0 0 w $unit_side l $unit_side] x1 y1 x2 y2
    select cell probe
    delete
    set unit_width [expr {$x2 - $x1}]
    set unit_height [expr {$y2 - $y1}]
    set column_pitch [expr {$unit_width + $column_gap}]
    set row_pitch [expr {$unit_height + $row_gap}]
    set plate [expr {$unit_height - 2 * $plate_inset}]
    set width [expr {($columns - 1) * $column_pitch + $unit_width}]

    # undamped leg above the straps
    set undamped_top [mim_array undamped $undamped_units [expr {$strap + $row_gap}]]

    # resistor row in the channel, one generator cell of separate units, centred
    lassign [place sky130_fd_pr__res_high_po_5p73 damping 0 [expr {$undamped_top + $channel_gap}] \
        w $resistor_width l $resistor_length nx $resistor_units guard 0] res_x1 res_y1 res_x2 res_y2
    set shift [grid [expr {($width - $res_x2 - $res_x1) / 2.0}]]
    select cell damping
    move e ${shift}um
    select clear
    set res_x1 [expr {$res_x1 + $shift}]
    set res_x2 [expr {$res_x2 + $shift}]
    set res_middle [expr {($res_y1 + $res_y2) / 2.0}]
    set res_pitch [expr {($res_x2 - $res_x1 - $resistor_width) / ($resistor_units - 1)}]

    # damping leg above the channel
    set damping_bottom [expr {$res_y2 + $channel_gap}]
    set damping_top [mim_array damping $damping_units $damping_bottom]
    set height $damping_top

    # bottom plates, one metal3 sheet a leg, split along the resistor row
    rect metal3 0 0 $width [expr {$res_middle - 0.3}]
    rect metal3 0 [expr {$res_middle + 0.3}] $width $damping_top

    # Top plates of every column on one metal4 stripe, down to the supply strap. The stripe
    # keeps to the plate's width, clear of each unit's bottom-plate via3 strip on its right.
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $column_pitch + $plate_inset}]
        rect metal4 $x 0 [expr {$x + $plate}] [expr {$damping_top - $plate_inset}]
    }
    rect metal4 0 0 $width $strap

    # resistor heads: damp above the body, ground below, each by via1 then via2 beside it
    set via_reach [expr {$resistor_width / 2.0 - 0.165}]
    foreach side {1 -1} {
        set near [expr {$res_middle + $side * $head_near}]
        set far [expr {$res_middle + $side * $head_far}]
        set via_near [expr {$res_middle + $side * ($head_near + 0.175)}]
        set via_far [expr {$res_middle + $side * ($head_far - 0.17)}]
        rect metal2 $res_x1 $near $res_x2 $far
        for {set unit 0} {$unit < $resistor_units} {incr unit} {
            set centre [expr {$res_x1 + $resistor_width / 2.0 + $unit * $res_pitch}]
            rect via1 [expr {$centre - $via_reach}] $via_near [expr {$centre - 0.2}] $via_far
            rect via2 [expr {$centre + 0.2}] $via_near [expr {$centre + $via_reach}] $via_far
        }
    }

    # ports on the straps along the bottom edge
    tag ground metal3 1.0 1.0 3.0 3.0
    tag supply metal4 [expr {$width - 3.0}] 1.0 [expr {$width - 1.0}] 3.0

    puts "supply_bypass: [format %.2f $width] x [format %.2f $height] um"
    file mkdir build/layout
    gds write build/layout/supply_bypass.gds
} message]} {
    puts stderr "supply_bypass: $message"
    exit 1
}
quit -noprompt
