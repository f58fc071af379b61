# Core floorplan: the drawn cells in two ground groups, and the runs between them

# Group centres 800 um apart. The vss taps (gain stage, linearizer, bias) stay within 100 um of
# the first and the power stage's within 80 um of the second, which the substrate bound needs.
set centre_vss {0 0}
set centre_ps {800 0}

# Cells whose taps belong to each ground group, and the radius each group must keep; the supply
# bypasses carry no tap
set tap_groups {
    vss    {gain lin bias} 100
    vss_ps {power}       80
}

# cell, instance, the point of the cell that is placed (its origin, or the middle of its east or
# north edge), and where it goes
set placements {
    gain_stage    gain      origin  60.6   -6.85
    linearizer    lin       origin   8.2   25.0
    bias          bias      origin -20.0  -50.0
    power_stage   power     origin 724.0  -18.0
    supply_bypass bypass    east   -60.0    0.0
    supply_bypass bypass_ps north  800.0  -40.0
}

# runs: net, layer, width, then the path's corners (um)
# The interstage run is the long one: the gain-stage drain reaches C_dc beside the power stage,
# so L_load retunes its capacitance and `gate` sees only the short run from C_dc.
set runs {
    interstage  metal5  6.0  {71.0 -7.0  697.0 -7.0}
    gate        metal4  2.0  {708.0 -7.0  728.06 -7.0}
    drain       metal5 10.0  {764.0 9.5  764.0 68.0}
    trap_return metal4  2.0  {786.0 17.75  786.0 68.0}
    vbias_ps    metal3  0.6  {38.0 -43.62  680.0 -43.62  680.0 12.5  726.2 12.5}
    vcas        metal3  0.6  {41.0 -42.42  41.0 32.0  805.565 32.0  805.565 18.3}
}

# IP pins on the drawn cells, labelled in the top cell: pin, the cell's own port, its metal
set pins {
    vss         gain/vss          metal1
    vss_ps      power/vss         metal3
    vdd         bypass/supply     metal4
    vdd_ps      bypass_ps/supply  metal4
    ibias       bias/ibias        metal1
    vctrl       lin/vctrl         metal2
    lin_disable lin/lin_disable   metal2
}

# Where a run meets a cell: the lowest metal there, and the point
set landings {
    interstage  metal2 71.0 -7.0
    gate        metal1 728.06 -7.0
    drain       metal3 764.0 12.2
    trap_return metal1 786.0 17.75
    vbias_ps    metal2 38.0 -43.62
    vcas        metal2 41.0 -42.42
}

proc stop {message} {
    puts stderr "floorplan.tcl: $message"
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

# A via stack from one metal up to another, centred on a point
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
        stop "a run piece from $x0 $y0 to $x1 $y1 is not straight"
    }
}

if {[catch {
    drc off
    units microns
    # runs, in a cell of their own so that they extract alone
    load floorplan_runs -silent
    set table [open build/layout/floorplan_runs.txt w]
    puts $table "# net layer width_um length_um"
    foreach {net layer width path} $runs {
        set length 0.0
        foreach {x0 y0} [lrange $path 0 end-2] {x1 y1} [lrange $path 2 end] {
            if {$x1 eq ""} {
                break
            }
            segment $layer $width $x0 $y0 $x1 $y1
            set length [expr {$length + abs($x1 - $x0) + abs($y1 - $y0)}]
        }
        puts $table "$net $layer $width [format %.2f $length]"
        lassign [lrange $path 0 1] x y
        box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
        label $net c $layer
    }
    close $table

    # The vcas run drops from the north onto the tip of the power stage's vcas port, a metal2
    # strip past its ring, where its metal3 keeps 1.2 um from the bypass's bottom plates.
    stack metal2 metal3 805.565 18.3

    foreach {net metal x y} $landings {
        set layer [lindex $runs [expr {[lsearch $runs $net] + 1}]]
        if {$layer ne $metal} {
            stack $metal $layer $x $y
        }
    }

    # metal2 stubs from the bias buses, which end at the cell's east edge
    segment metal2 0.6 33.0 -43.62 38.0 -43.62
    segment metal2 0.6 33.0 -42.42 41.0 -42.42
    # metal2 stub from the gain-stage drain strap
    segment metal2 0.6 67.0 -7.0 71.0 -7.0

    # the drain strap takes a row of stacks under the run
    foreach x {760.0 762.0 764.0 766.0 768.0} {
        stack metal3 metal5 $x 12.2
    }

    # runs alone, capacitance only
    file mkdir build/floorplan
    extract path build/floorplan
    extract no all
    extract do capacitance
    extract no coupling
    extract all
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice -p build/floorplan -o build/floorplan/floorplan_runs.ext.spice floorplan_runs

    gds readonly true
    foreach cell [lsort -unique [lmap {cell instance anchor x y} $placements {set cell}]] {
        if {![file exists build/layout/$cell.gds]} {
            stop "build/layout/$cell.gds is missing"
        }
        gds read build/layout/$cell.gds
    }

    load floorplan -silent
    foreach {cell instance anchor x y} $placements {
        box values $x $y $x $y
        getcell $cell child 0 0
        identify $instance
        if {$anchor ne "origin"} {
            lassign [box values] x0 y0 x1 y1
            switch $anchor {
                east {set dx [expr {$x - $x1}]; set dy [expr {$y - ($y0 + $y1) / 2.0}]}
                north {set dx [expr {$x - ($x0 + $x1) / 2.0}]; set dy [expr {$y - $y1}]}
                default {stop "no anchor $anchor"}
            }
            move [grid $dx]um [grid $dy]um
        }
        select clear
    }
    box values 0 0 0 0
    getcell floorplan_runs child 0 0
    identify runs
    select clear

    # findlabel leaves the box where it was when it finds nothing
    foreach {pin port layer} $pins {
        box values -9999 -9999 -9998 -9998
        findlabel $port
        if {[lindex [box values] 0] <= -9998} {
            stop "no port $port to label $pin on"
        }
        label $pin c $layer
    }

    # Each group's tap radius, taken from its cells' outlines (the guard rings lie inside them),
    # for the substrate bound of the design notes
    set groups [open build/layout/floorplan_groups.txt w]
    puts $groups "# group centre_x centre_y radius_um"
    foreach {group instances rule} $tap_groups centre [list $centre_vss $centre_ps] {
        lassign $centre cx cy
        set radius 0.0
        foreach instance $instances {
            select cell $instance
            lassign [box values] x0 y0 x1 y1
            foreach x [list $x0 $x1] {
                foreach y [list $y0 $y1] {
                    set radius [expr {max($radius, hypot($x - $cx, $y - $cy))}]
                }
            }
            select clear
        }
        puts $groups "$group $cx $cy [format %.1f $radius]"
        if {$radius > $rule} {
            stop "the $group taps reach [format %.1f $radius] um from their centre, over $rule um"
        }
    }
    close $groups

    gds write build/layout/floorplan.gds
} message]} {
    stop $message
}
quit -noprompt
