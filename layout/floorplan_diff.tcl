# Differential core floorplan: half P above the x axis, half N its mirror image below

# Both power stages share one source strap across the axis, and each gain stage sits west of
# its own power stage with room for C_dc between them. The bias cell and the two supply
# bypasses are shared and sit on the axis.
set source_gap 4.0
set power_x 100.0
set drain_to_gate 44.0
set cdc_gap {26.0 15.0}
set bias_east 0.0
set lin_offset {-12.0 4.0}
set track_clearance 4.0
set run_reach 50.0
set bypass_clearance 20.0

# grounds on metal, apart until the package
set vss_strap {metal1 3.0}
set vss_gain_strap {metal1 2.0}
set vss_lin_strap {metal1 1.0}
set vss_ps_strap metal3

# run widths and layers, as in the single-ended floorplan
set run_layers {
    interstage  metal5  6.0
    gate        metal4  2.0
    drain       metal5 10.0
    trap_return metal4  2.0
    vbias_gs    metal3  0.6
    vbias_ps    metal3  0.6
    vcas        metal3  0.6
}

# pin, instance, port, metal
set pins {
    vdd           bypass       supply      metal4
    vdd_ps        bypass_ps    supply      metal4
    ibias         bias         ibias       metal1
    vctrl_p       lin_p        vctrl       metal2
    vctrl_n       lin_n        vctrl       metal2
    lin_disable_p lin_p        lin_disable metal2
    lin_disable_n lin_n        lin_disable metal2
}

proc stop {message} {
    puts stderr "floorplan_diff.tcl: $message"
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

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# cut, then the metal below and above it (um)
set via_sizes {
    via1 {0.26 metal1 0.32 metal2 0.40}
    via2 {0.28 metal2 0.40 metal3 0.50}
    via3 {0.32 metal3 0.50 metal4 0.50}
    via4 {1.18 metal4 1.30 metal5 1.60}
}
set metals {metal1 metal2 metal3 metal4 metal5}

proc stack {from to x y} {
    global via_sizes metals
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    for {set level $low} {$level < $high} {incr level} {
        lassign [dict get $via_sizes via[expr {$level + 1}]] cut below below_side above above_side
        square $below $x $y $below_side
        square $above $x $y $above_side
        square via[expr {$level + 1}] $x $y $cut
    }
}

# One straight piece of a run, its width across the direction of travel
proc segment {layer width x0 y0 x1 y1} {
    set half [expr {$width / 2.0}]
    if {$x0 == $x1} {
        rect $layer [expr {$x0 - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {$x0 + $half}] [expr {max($y0, $y1) + $half}]
    } elseif {$y0 == $y1} {
        rect $layer [expr {min($x0, $x1) - $half}] [expr {$y0 - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {$y0 + $half}]
    } else {
        stop "a piece from $x0 $y0 to $x1 $y1 is not straight"
    }
}

# A path's points on the grid, with repeated points dropped, and its length
proc tidy {path} {
    set points {}
    foreach {x y} $path {
        set point [list [grid $x] [grid $y]]
        if {[lrange $points end-1 end] ne $point} {
            lappend points {*}$point
        }
    }
    return $points
}

proc path_length {path} {
    set length 0.0
    foreach {x0 y0} [lrange $path 0 end-2] {x1 y1} [lrange $path 2 end] {
        if {$x1 eq ""} {
            break
        }
        set length [expr {$length + abs($x1 - $x0) + abs($y1 - $y0)}]
    }
    return $length
}

proc draw_path {layer width path} {
    foreach {x0 y0} [lrange $path 0 end-2] {x1 y1} [lrange $path 2 end] {
        if {$x1 eq ""} {
            break
        }
        segment $layer $width $x0 $y0 $x1 $y1
    }
}

# Place a cell with its origin at 0 0, upside down when flip is 1
proc place {cell instance flip} {
    box values 0 0 0 0
    if {$flip} {
        getcell $cell v child 0 0
    } else {
        getcell $cell child 0 0
    }
    identify $instance
    select clear
}

proc outline {instance} {
    select cell $instance
    set corners [box values]
    select clear
    return $corners
}

proc shift {instance dx dy} {
    select cell $instance
    move [grid $dx]um [grid $dy]um
    select clear
}

# Centre of a placed instance's port label; findlabel leaves the box where it was when it
# finds nothing
proc port {instance name} {
    box values -9999 -9999 -9998 -9998
    findlabel $instance/$name
    lassign [box values] x0 y0 x1 y1
    if {$x0 <= -9998} {
        stop "no port $name on $instance"
    }
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# Move an instance so that one of its ports lands on a point
proc put_port {instance name x y} {
    lassign [port $instance $name] px py
    shift $instance [expr {$x - $px}] [expr {$y - $py}]
}

# The N copy of a P instance: the same cell upside down, its outline mirrored about the axis
proc mirror {cell instance twin flip} {
    place $cell $twin [expr {!$flip}]
    lassign [outline $instance] x0 y0 x1 y1
    lassign [outline $twin] u0 v0 u1 v1
    shift $twin [expr {$x0 - $u0}] [expr {-$y1 - $v0}]
}

proc layer_of {net} {
    global run_layers
    set index [lsearch -exact $run_layers $net]
    return [lrange $run_layers [expr {$index + 1}] [expr {$index + 2}]]
}

if {[catch {
    drc off
    units microns
    gds readonly true
    foreach cell {gain_stage linearizer bias power_stage supply_bypass} {
        if {![file exists build/layout/$cell.gds]} {
            stop "build/layout/$cell.gds is missing"
        }
        gds read build/layout/$cell.gds
    }

    load floorplan_diff -silent

    # power stages, source straps facing the axis
    place power_stage power_p 0
    lassign [outline power_p] x0 y0 x1 y1
    shift power_p [expr {$power_x - $x0}] [expr {$source_gap / 2.0 - $y0}]
    mirror power_stage power_p power_n 0

    # gain stages, drain level with the power-stage gate
    lassign [port power_p gate] gate_x gate_y
    place gain_stage gain_p 0
    put_port gain_p drain [expr {$gate_x - $drain_to_gate}] $gate_y
    mirror gain_stage gain_p gain_n 0

    # linearizers, upside down in half P so that their vss faces the axis
    lassign [port gain_p bias] x y
    place linearizer lin_p 1
    put_port lin_p vss [expr {$x + [lindex $lin_offset 0]}] [expr {$y + [lindex $lin_offset 1]}]
    mirror linearizer lin_p lin_n 1

    # bias on the axis, its vss bus along it
    place bias bias 0
    lassign [outline bias] x0 y0 x1 y1
    shift bias [expr {$bias_east - $x1}] 0
    lassign [port bias vss] x y
    shift bias 0 [expr {-$y}]
    lassign [outline bias] bias_x0 bias_y0 bias_x1 bias_y1

    # supply bypasses on the axis, vdd west of the bias and vdd_ps east of the power stages
    place supply_bypass bypass 0
    lassign [outline bypass] x0 y0 x1 y1
    shift bypass [expr {$bias_x0 - $bypass_clearance - $x1}] [expr {-($y0 + $y1) / 2.0}]
    place supply_bypass bypass_ps 0
    lassign [outline power_p] x0 y0 power_x1 y1
    lassign [outline bypass_ps] x0 y0 x1 y1
    shift bypass_ps [expr {$power_x1 + $bypass_clearance - $x0}] [expr {-($y0 + $y1) / 2.0}]

    # The halves must mirror exactly, or the pairs' coupling is not what the runs file says.
    foreach {instance names} {
        power  {gate drain bias vcas vss}
        gain   {drain bias vss}
        lin    {vss vctrl lin_disable}
    } {
        foreach name $names {
            lassign [port ${instance}_p $name] px py
            lassign [port ${instance}_n $name] nx ny
            if {abs($px - $nx) > 0.003 || abs($py + $ny) > 0.003} {
                stop "$instance $name is at $px $py in half P and $nx $ny in half N"
            }
        }
    }

    # Bias columns east of the bias cell: N runs first, so that no two metal3 runs cross
    set columns {vbias_ps_n 4 vcas_n 6 vbias_gs_n 8 vbias_gs_p 12 vbias_ps_p 14 vcas_p 16}

    # Tracks for vbias_ps and vcas clear the linearizer and the gain stage.
    set top 0.0
    foreach instance {lin_p gain_p} {
        set top [expr {max($top, [lindex [outline $instance] 3])}]
    }
    set vcas_track [expr {$top + $track_clearance}]
    set vbias_track [expr {$vcas_track + 2.0}]

    # The vcas label lies under the drain strap's metal2, so the run drops onto the cell's west
    # trunk, at the gate port's x, and a metal1 stub along the vcas bus meets the label.
    set runs {}
    set landings {}
    set stubs {}
    foreach half {p n} sign {1 -1} {
        lassign [port gain_$half drain] drain_x drain_y
        lassign [port power_$half gate] gate_x gate_y
        lassign [port power_$half drain] strap_x strap_y
        lassign [port power_$half bias] feed_x feed_y
        lassign [port power_$half vcas] vcas_x vcas_y
        lassign [port gain_$half bias] gain_bias_x gain_bias_y
        lassign [outline power_$half] x0 y0 x1 y1
        set power_edge [expr {$sign > 0 ? $y1 : $y0}]
        set ring_y [expr {$power_edge - $sign * 0.375}]
        set out [expr {$power_edge + $sign * $run_reach}]

        set cdc_west [expr {$gate_x - [lindex $cdc_gap 0]}]
        set cdc_east [expr {$gate_x - [lindex $cdc_gap 1]}]
        set drain_run_x [expr {$strap_x + 6.0}]
        set trap_x [expr {$drain_run_x + 22.0}]

        lassign [port bias vbias_gs] - bus_gs
        lassign [port bias vbias_ps] - bus_ps
        lassign [port bias vcas] - bus_cas
        set column_gs [expr {$bias_x1 + [dict get $columns vbias_gs_$half]}]
        set column_ps [expr {$bias_x1 + [dict get $columns vbias_ps_$half]}]
        set column_cas [expr {$bias_x1 + [dict get $columns vcas_$half]}]

        lappend runs \
            interstage_$half [list $drain_x $drain_y $cdc_west $drain_y] \
            gate_$half [list $cdc_east $gate_y $gate_x $gate_y] \
            drain_$half [list $drain_run_x $strap_y $drain_run_x $out] \
            trap_return_$half [list $trap_x $ring_y $trap_x $out] \
            vbias_gs_$half [list $column_gs $bus_gs $column_gs $gain_bias_y $gain_bias_x $gain_bias_y] \
            vbias_ps_$half [list $column_ps $bus_ps $column_ps [expr {$sign * $vbias_track}] \
                [expr {$power_x - 4.0}] [expr {$sign * $vbias_track}] [expr {$power_x - 4.0}] $feed_y $feed_x $feed_y] \
            vcas_$half [list $column_cas $bus_cas $column_cas [expr {$sign * $vcas_track}] \
                [expr {$power_x - 6.0}] [expr {$sign * $vcas_track}] [expr {$power_x - 6.0}] $vcas_y $gate_x $vcas_y]

        # net, metal below, point
        lappend landings \
            interstage_$half metal2 $drain_x $drain_y \
            gate_$half metal1 $gate_x $gate_y \
            trap_return_$half metal1 $trap_x $ring_y \
            vbias_gs_$half metal2 $column_gs $bus_gs \
            vbias_gs_$half metal1 $gain_bias_x $gain_bias_y \
            vbias_ps_$half metal2 $column_ps $bus_ps \
            vbias_ps_$half metal1 $feed_x $feed_y \
            vcas_$half metal2 $column_cas $bus_cas \
            vcas_$half metal1 $gate_x $vcas_y
        foreach offset {-4.0 -2.0 0.0 2.0 4.0} {
            lappend landings drain_$half metal3 [expr {$drain_run_x + $offset}] $strap_y
        }
        lappend stubs metal1 0.5 [list $gate_x $vcas_y $vcas_x $vcas_y]
    }

    # runs, in a cell of their own so that they extract alone
    load floorplan_diff_runs -silent
    set table [open build/layout/floorplan_diff_runs.txt w]
    puts $table "# kind name layer width_um length_um path_um"
    foreach {net path} $runs {
        lassign [layer_of [regsub {_[pn]$} $net ""]] layer width
        set path [tidy $path]
        draw_path $layer $width $path
        puts $table "run $net $layer $width [format %.3f [path_length $path]] $path"
        lassign [lrange $path 0 1] x y
        box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
        label $net c $layer
    }
    foreach {net metal x y} $landings {
        lassign [layer_of [regsub {_[pn]$} $net ""]] layer width
        if {$layer ne $metal} {
            stack $metal $layer $x $y
        }
    }

    # runs alone, capacitance only
    file mkdir build/floorplan_diff
    extract path build/floorplan_diff
    extract no all
    extract do capacitance
    extract no coupling
    extract all
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice -p build/floorplan_diff -o build/floorplan_diff/floorplan_diff_runs.ext.spice floorplan_diff_runs

    load floorplan_diff -silent
    box values 0 0 0 0
    getcell floorplan_diff_runs child 0 0
    identify runs
    select clear

    foreach {layer width path} $stubs {
        draw_path $layer $width [tidy $path]
    }

    # The bias buses end at the cell's east edge, and stubs carry them on to the columns.
    foreach bus {vbias_gs vbias_ps vcas} {
        lassign [port bias $bus] - y
        set reach [expr {max([dict get $columns ${bus}_p], [dict get $columns ${bus}_n])}]
        segment metal2 0.6 [expr {$bias_x1 - 1.0}] $y [expr {$bias_x1 + $reach}] $y
    }
    lassign [port bias vss] - bias_vss_y
    segment metal1 0.6 [expr {$bias_x1 - 1.0}] $bias_vss_y [expr {$bias_x1 + 1.0}] $bias_vss_y

    # ground straps: name, layer, width, path from the half's own ground to the pin
    lassign [port gain_p vss] vss_pin_x -
    lassign [outline power_p] power_x0 power_y0 power_x1 -
    set vss_ps_pin_x [expr {$power_x0 + 2.0}]
    set power_middle [expr {($power_x0 + $power_x1) / 2.0}]
    set strap_width [expr {$power_x1 - $power_x0 - 2.0}]
    set straps {}
    foreach half {p n} sign {1 -1} {
        lassign [port gain_$half vss] x y
        lappend straps vss_gain_$half {*}$vss_gain_strap [list $x $y $x 0.0]
        lassign [port lin_$half vss] x y
        lappend straps vss_lin_$half {*}$vss_lin_strap [list $x $y $x 0.0 $vss_pin_x 0.0]
        lappend straps vss_ps_$half $vss_ps_strap $strap_width \
            [list $power_middle [expr {$sign * $source_gap / 2.0}] $power_middle 0.0]
    }
    lappend straps vss_bias {*}$vss_strap [list [expr {$bias_x1 + 1.0}] $bias_vss_y $vss_pin_x $bias_vss_y]

    # Straps stop at the cell's port rather than pass it, so that they keep clear of the
    # cell's other metal1; the source straps overlap each power stage's own strap by 3 um.
    foreach {name layer width path} $straps {
        set path [tidy $path]
        puts $table "strap $name $layer $width [format %.3f [path_length $path]] $path"
        if {[string match vss_ps_* $name]} {
            lassign $path x y0 - y1
            set half [expr {$width / 2.0}]
            rect $layer [expr {$x - $half}] [expr {$y0 + ($y0 > 0 ? 3.0 : -3.0)}] [expr {$x + $half}] $y1
            continue
        }
        draw_path $layer $width $path
    }
    close $table

    # pins
    box values [grid [expr {$vss_pin_x - 0.5}]] -0.5 [grid [expr {$vss_pin_x + 0.5}]] 0.5
    label vss c [lindex $vss_strap 0]
    box values [grid [expr {$vss_ps_pin_x - 0.5}]] -0.5 [grid [expr {$vss_ps_pin_x + 0.5}]] 0.5
    label vss_ps c $vss_ps_strap
    foreach {pin instance name layer} $pins {
        box values -9999 -9999 -9998 -9998
        findlabel $instance/$name
        if {[lindex [box values] 0] <= -9998} {
            stop "no port $name on $instance to label $pin on"
        }
        label $pin c $layer
    }

    # Each tap group's spread about the middle of its cells' outlines
    set groups [open build/layout/floorplan_diff_groups.txt w]
    puts $groups "# group centre_x centre_y radius_um"
    foreach {group instances} {
        vss    {gain_p gain_n lin_p lin_n bias}
        vss_ps {power_p power_n}
    } {
        set corners {}
        foreach instance $instances {
            lassign [outline $instance] x0 y0 x1 y1
            lappend corners $x0 $y0 $x0 $y1 $x1 $y0 $x1 $y1
        }
        set xs [lmap {x y} $corners {set x}]
        set ys [lmap {x y} $corners {set y}]
        set cx [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set cy [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
        set radius [tcl::mathfunc::max {*}[lmap {x y} $corners {expr {hypot($x - $cx, $y - $cy)}}]]
        puts $groups "$group [format %.2f $cx] [format %.2f $cy] [format %.1f $radius]"
    }
    close $groups

    gds write build/layout/floorplan_diff.gds
} message]} {
    stop $message
}
quit -noprompt
