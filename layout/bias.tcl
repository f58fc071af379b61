# Bias cell: pfet mirror row, the replicas beside it, the bypass MIMs below

# Sizes
set unit_w 4            ;# one 12.5 uA mirror unit
set mirror_l 1
set gs_replica_w 2.5    ;# 40:1 against the gain stage
set gs_replica_l 0.5
set ps_replica_w 5      ;# one finger of the power stage input
set ps_replica_l 0.15
set cas_ref_w 4.4       ;# near the cascode current density
set cas_ref_l 0.5
set stack_w 10
set stack_l 0.5
set mim_side 22         ;# 1 pF

# Mirror row by drain net, symmetric about its centre so every output shares the reference centroid
set mirror_row {
    dummy vbias_ps vbias_gs ibias vcas vbias_ps vbias_gs ibias vcas vbias_ps
    vbias_ps vcas ibias vbias_gs vbias_ps vcas ibias vbias_gs vbias_ps dummy
}

# Replicas right of the mirror: name, device, w, l, drain, source
set replicas [list \
    [list gs_replica nfet_g5v0d10v5 $gs_replica_w $gs_replica_l vbias_gs vss] \
    [list cas_ref    nfet_g5v0d10v5 $cas_ref_w    $cas_ref_l    vcas     nstack] \
    [list stack      nfet_01v8      $stack_w      $stack_l      nstack   vss] \
    [list ps_replica nfet_01v8      $ps_replica_w $ps_replica_l vbias_ps vss] \
]

# Floorplan
set unit_spacing 0.42   ;# diffusion gap between mirror units
set ring_clearance 0.8  ;# diffusion edge to the well tap centreline
set device_gap 1.5
set buses {vdd vbias_gs vbias_ps vcas}
set bus_width 0.6       ;# 250 uA at most, far below 2.8 mA/um
set bus_pitch 1.2
set strap_width 0.32    ;# drawn via1 plus its metal1 end enclosure
set mim_gap 2.0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {type x y size} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc port_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

proc generate {device args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# Bounds in um of one layer of a generated cell inside a window; "" takes every layer
proc extent {cell layer {window {-100 -100 100 100}}} {
    set saved [units]
    units microns
    load $cell
    box values {*}$window
    if {$layer eq ""} {select area} else {select area $layer}
    set bounds [select bbox]
    select clear
    load bias
    units {*}$saved
    return $bounds
}

proc centre {bounds axis} {
    lassign $bounds x1 y1 x2 y2
    if {$axis eq "x"} {
        return [expr {($x1 + $x2) / 2.0}]
    }
    return [expr {($y1 + $y2) / 2.0}]
}

proc shift {bounds dx dy} {
    lassign $bounds x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Metal1 of a single-finger generated MOS, whose drain is on the left
proc mos_pins {cell diff_layer w l} {
    set diff [extent $cell $diff_layer]
    lassign $diff x1 y1 x2 y2
    if {abs(($y2 - $y1) - $w) > 0.001} {
        error "$cell: diffusion is [expr {$y2 - $y1}] um high, not $w"
    }
    set half_l [expr {$l / 2.0}]
    return [dict create \
        diff $diff \
        drain [extent $cell metal1 [list $x1 $y1 -$half_l $y2]] \
        source [extent $cell metal1 [list $half_l $y1 $x2 $y2]] \
        top_pad [extent $cell metal1 [list $x1 [expr {$y2 + 0.01}] $x2 [expr {$y2 + 1}]]] \
        bottom_pad [extent $cell metal1 [list $x1 [expr {$y1 - 1}] $x2 [expr {$y1 - 0.01}]]] \
        below [extent $cell metal1 [list -100 -100 100 [expr {$y1 - 0.01}]]]]
}

proc strap {x y1 y2} {
    set half [expr {$::strap_width / 2.0}]
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Metal1 strap from a device up onto its metal2 bus
proc strap_to_bus {net x y1} {
    set y [dict get $::bus_y $net]
    strap $x $y1 [expr {$y + $::bus_width / 2.0}]
    via via1 $x $y 0.26
}

# Magic carries on after a script error, so every step below runs under one catch
if {[catch {
    cellname create bias
    load bias

    # Mirror units
    set unit [generate pfet_g5v0d10v5 w $unit_w l $mirror_l nf 1 guard 0 topc 0 botc 1]
    set pins [mos_pins $unit mvpdiff $unit_w $mirror_l]
    lassign [dict get $pins diff] diff_x1 diff_y1 diff_x2 diff_y2
    lassign [dict get $pins bottom_pad] pad_x1 pad_y1 pad_x2 pad_y2
    set drain_x [centre [dict get $pins drain] x]
    set source_x [centre [dict get $pins source] x]
    set poly_bottom [lindex [extent $unit poly] 1]
    set unit_pitch [expr {$diff_x2 - $diff_x1 + $unit_spacing}]

    set last [expr {[llength $mirror_row] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        place $unit [expr {$i * $unit_pitch}] 0
    }

    # Mirror well and its tap ring
    set ring_x1 [expr {$diff_x1 - $ring_clearance}]
    set ring_x2 [expr {$last * $unit_pitch + $diff_x2 + $ring_clearance}]
    set ring_top [expr {$diff_y2 + $ring_clearance}]
    set ring_bottom [expr {$poly_bottom - 0.5}]
    box values ${ring_x1}um ${ring_bottom}um ${ring_x2}um ${ring_top}um
    sky130::mvnwell_draw

    # Bus heights
    set bus_y [dict create]
    set y [expr {$ring_top + 1.0}]
    foreach net $buses {
        dict set bus_y $net $y
        set y [expr {$y + $bus_pitch}]
    }

    # Mirror straps
    set strap_bottom [expr {$diff_y2 - 0.05}]
    for {set i 0} {$i <= $last} {incr i} {
        set x [expr {$i * $unit_pitch}]
        set net [lindex $mirror_row $i]
        set source [expr {$x + $source_x}]
        set drain [expr {$x + $drain_x}]

        # The tap ring joins vdd under every source strap
        strap_to_bus vdd $source $strap_bottom
        via mcon $source $ring_top 0.17

        if {$net eq "ibias"} {
            rect metal1 [expr {$drain - 0.115}] $pad_y1 [expr {$drain + 0.115}] [expr {$diff_y1 + 0.05}]
            continue
        }

        # Dummy gates go to their own sources, so LVS drops the dummies as shorted
        if {$net eq "dummy"} {
            set net vdd
            rect metal1 $x $pad_y1 [expr {$source + 0.115}] [expr {$diff_y1 + 0.05}]
        }
        strap_to_bus $net $drain $strap_bottom
    }

    # Gate bar
    set gate_x1 [expr {$unit_pitch + $pad_x1}]
    set gate_x2 [expr {($last - 1) * $unit_pitch + $pad_x2}]
    rect metal1 $gate_x1 $pad_y1 $gate_x2 $pad_y2
    port_label ibias metal1 [expr {($gate_x1 + $gate_x2) / 2.0}] [expr {($pad_y1 + $pad_y2) / 2.0}]

    # Replicas and the cascode reference, their ring bottoms on the vss bus
    set vss_y [expr {$ring_bottom - 0.8}]
    set well_x2 [expr {$ring_x2 + 0.415}]
    set cursor [expr {$well_x2 + $device_gap}]
    set open_sources [dict create]
    foreach replica $replicas {
        lassign $replica name device w l drain_net source_net
        set cell [generate $device w $w l $l nf 1 guard 1 topc 1 botc 0 viagb 100]
        set diff_layer [expr {[string match *g5v0d10v5 $device] ? "mvndiff" : "ndiff"}]
        set pins [mos_pins $cell $diff_layer $w $l]
        set outline [extent $cell ""]

        set x [expr {$cursor - [lindex $outline 0]}]
        set y [expr {$vss_y - [centre [dict get $pins below] y]}]
        place $cell $x $y
        set cursor [expr {$x + [lindex $outline 2] + $device_gap}]

        lassign [shift [dict get $pins diff] $x $y] - diff_bottom - diff_top
        set drain [shift [dict get $pins drain] $x $y]
        set source [shift [dict get $pins source] $x $y]
        set gate [shift [dict get $pins top_pad] $x $y]

        # Diode: gate pad to drain
        lassign $gate - gate_y1 gate_x2 gate_y2
        rect metal1 [lindex $drain 0] $gate_y1 $gate_x2 $gate_y2
        if {[dict exists $bus_y $drain_net]} {
            strap_to_bus $drain_net [centre $drain x] [expr {$diff_top - 0.05}]
        } else {
            strap [centre $drain x] [expr {$diff_top - 0.05}] $gate_y2
        }

        # Source down to vss, or across to the drain of the next device in its stack
        if {$source_net eq "vss"} {
            rect metal1 [lindex $source 0] $vss_y [lindex $source 2] [expr {$diff_bottom + 0.05}]
        } else {
            dict set open_sources $source_net $source
        }
        if {[dict exists $open_sources $drain_net]} {
            set upper [dict get $open_sources $drain_net]
            set link_y [centre $upper y]
            rect metal1 [lindex $upper 0] [expr {$link_y - 0.2}] [lindex $drain 2] [expr {$link_y + 0.2}]
            dict unset open_sources $drain_net
        }
    }
    if {[dict size $open_sources] > 0} {
        error "no device below the source on [dict keys $open_sources]"
    }

    # Buses
    set cell_x1 [expr {$ring_x1 - 0.5}]
    set cell_x2 [expr {$cursor - $device_gap}]
    foreach net $buses {
        set y [dict get $bus_y $net]
        rect metal2 $cell_x1 [expr {$y - $bus_width / 2.0}] $cell_x2 [expr {$y + $bus_width / 2.0}]
        port_label $net metal2 [expr {$cell_x1 + 1.0}] $y
    }
    rect metal1 $cell_x1 [expr {$vss_y - $bus_width / 2.0}] $cell_x2 [expr {$vss_y + $bus_width / 2.0}]
    port_label vss metal1 [expr {$cell_x1 + 1.0}] $vss_y

    # Bypass MIMs below the vss bus, top plates up to their buses
    set mim [generate cap_mim_m3_1 w $mim_side l $mim_side]
    set plate [extent $mim metal3]
    set top_plate [extent $mim mimcapcontact]
    set mim_x [expr {$cell_x1 - [lindex $plate 0]}]
    set mim_y [expr {$vss_y - $bus_width / 2.0 - $mim_gap - [lindex $plate 3]}]
    foreach net {vbias_gs vbias_ps} {
        place $mim $mim_x $mim_y
        set bottom [shift $plate $mim_x $mim_y]
        set top [shift $top_plate $mim_x $mim_y]

        # Bottom plate up to the vss bus
        set x [expr {[lindex $bottom 0] + 1.5}]
        rect metal3 [expr {$x - 0.5}] [lindex $bottom 3] [expr {$x + 1.5}] [expr {$vss_y + 0.3}]
        rect metal2 [expr {$x - 0.3}] [expr {$vss_y - 0.3}] [expr {$x + 1.3}] [expr {$vss_y + 0.3}]
        via via2 $x $vss_y 0.28
        via via1 [expr {$x + 1.0}] $vss_y 0.26

        # Top plate strap
        set x [centre $top x]
        set y [dict get $bus_y $net]
        rect metal4 [expr {$x - 0.5}] [expr {[lindex $top 3] - 1.0}] [expr {$x + 0.5}] [expr {$y + 0.3}]
        rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 1.0}] [expr {$y + 0.3}]
        via via3 $x $y 0.32
        via via2 [expr {$x + 0.64}] $y 0.28

        set mim_x [expr {$mim_x + [lindex $plate 2] - [lindex $plate 0] + $mim_gap}]
    }
} message]} {
    puts stderr "bias.tcl: $message"
    exit 1
}

select top cell
gds write build/layout/bias.gds
quit -noprompt
