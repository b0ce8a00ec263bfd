# R-2R ladder array

source layout/lib/wiring.tcl

set stack_sheet [expr {1.0 / (1.0/[dict get $sheet metal2] + 1.0/[dict get $sheet metal3] \
    + 1.0/[dict get $sheet metal4])}]
set upper_sheet [expr {1.0 / (1.0/[dict get $sheet metal3] + 1.0/[dict get $sheet metal4])}]

# Array geometry in um
set segment_width 5.73
set segment_length 86.99
set column_pitch 6.21
set row_gap 1.0
set columns 96
set rows 4
# Head metal of the generated segment, measured from its centre
set head_inner 43.47
set head_outer 45.515
set head_half 2.845
set stub_half 2.75

# Switch sizes: the same total width as ten fingers of 90 um and of 27 um
set pmos_fingers 30
set pmos_width 30
set nmos_fingers 20
set nmos_width 13.5
set finger_pitch 0.48

# Supply rails: a metal2 piece under each switch, joined to a metal5 plate
# through a via stack; the pins sit at the plates' centres
set rail_height 4.0
set plate_space 1.6
set vss_plate_apron 12.0
set rail_budget 0.5

set out_dir build/layout
file mkdir $out_dir

source layout/lib/draw.tcl

# Wiring resistance per path
set wiring [dict create]
proc add_ohms {path ohms} {
    global wiring
    if {[dict exists $wiring $path]} {
        dict set wiring $path [expr {[dict get $wiring $path] + $ohms}]
    } else {
        dict set wiring $path $ohms
    }
}

proc column_x {column} {
    global column_pitch segment_width
    return [expr {$column * $column_pitch + $segment_width / 2.0}]
}

# Generate the device cells
set segment_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
    w $segment_width l $segment_length guard 0 nx 1]
set rung_metal_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_m1 \
    w 0.4 l 12.6]
set pmos_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $pmos_width l 0.15 nf $pmos_fingers guard 1 topc 1 botc 1 \
    viagl 0 viagr 0 viagt 0 viagb 0]
set nmos_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $nmos_width l 0.15 nf $nmos_fingers guard 1 topc 1 botc 1 \
    viagl 0 viagr 0 viagt 0 viagb 0]

cellname create ladder_array
load ladder_array
snap internal

# Read back the cell outlines
lassign [cell_size $segment_cell] width_check segment_height
if {abs($width_check - $segment_width) > 0.01} {
    error "segment cell is $width_check um wide, expected $segment_width"
}
lassign [cell_size $pmos_cell] pmos_outline_x pmos_outline_y
lassign [cell_size $nmos_cell] nmos_outline_x nmos_outline_y
lassign [cell_size $rung_metal_cell] rung_metal_outline_x rung_metal_outline_y
set row_pitch [expr {$segment_height + $row_gap}]
puts "segment $segment_width x $segment_height um, row pitch $row_pitch um"
puts "pmos $pmos_outline_x x $pmos_outline_y um, nmos $nmos_outline_x x $nmos_outline_y um"

proc row_y {row} {
    global row_pitch segment_height
    return [expr {$row * $row_pitch + $segment_height / 2.0}]
}

# Floorplan: a unit is four segments in a U over two columns and both
# active rows, so both of its ends sit at the bottom of row 1.
# Slot s holds columns 2s+1 and 2s+2; the first and last columns and rows
# 0 and 3 are dummies.
# Legs 9 and 8 and rung 9 are built of quads: four units in a row, joined
# at the bottom heads into two strings of two units in parallel. A quad
# has the resistance of one unit and four times its area.
set slots {
    legT.A legT.B leg0.A leg0.B rung1 leg1.A leg1.B rung2 leg2.A leg2.B
    rung3 leg3.A leg3.B rung4
    leg9.A1 leg9.A2 leg9.A3 leg9.A4 leg8.A1 leg8.A2 leg8.A3 leg8.A4
    rung9.1 rung9.2 rung9.3 rung9.4
    leg8.B1 leg8.B2 leg8.B3 leg8.B4 leg9.B1 leg9.B2 leg9.B3 leg9.B4
    shunt rung8 leg7.A leg7.B rung7 leg6.A leg6.B rung6 leg5.A leg5.B
    rung5 leg4.A leg4.B
}
if {[llength $slots] != 47} {
    error "floorplan has [llength $slots] units, expected 47"
}
if {$columns != 2 * [llength $slots] + 2} {
    error "$columns columns do not hold [llength $slots] units and two dummies"
}

# End roles: each unit end is a column with a net and a role.
# Legs run from the switch end through a join to the ladder node.
proc slot_of {unit} {
    global slots
    set index [lsearch -exact $slots $unit]
    if {$index < 0} {
        error "unit $unit is not placed"
    }
    return $index
}

# Quad columns c1 to c8: the outer ends c1 and c8, the centre end c4,
# and bottom straps over c2-c3, c4-c5 and c6-c7
proc quad_columns {quad} {
    set s [slot_of ${quad}1]
    for {set k 2} {$k <= 4} {incr k} {
        if {[slot_of $quad$k] != $s + $k - 1} {
            error "quad $quad is not in four neighbouring slots"
        }
    }
    set result {}
    for {set k 1} {$k <= 8} {incr k} {
        lappend result [expr {2*$s + $k}]
    }
    return $result
}

# Quads: path, outer net and role, centre net and role, and for a rung
# the node past its metal resistor
set quads {
    leg9.A leg9 J9 join S9 switch {}
    leg9.B leg9 J9 join TAP node {}
    leg8.A leg8 J8 join S8 switch {}
    leg8.B leg8 J8 join N8 node {}
    rung9. rung9 N8 start R9_M metal TAP
}
set quad_paths {leg9 leg8 rung9}

set legs {T 0 1 2 3 4 5 6 7 8 9}
set ends [dict create]
set straps {}
foreach {quad path outer outer_role centre centre_role to} $quads {
    lassign [quad_columns $quad] c1 c2 c3 c4 c5 c6 c7 c8
    foreach column [list $c1 $c8] {
        dict set ends $column [list $outer $path $outer_role]
    }
    dict set ends $c4 [list $centre $path $centre_role $to]
    foreach column [list $c2 $c3 $c5 $c6 $c7] {
        dict set ends $column [list {} $path strap]
    }
    lappend straps [list $c2 $c3] [list $c4 $c5] [list $c6 $c7]
}
foreach bit $legs {
    if {"leg$bit" in $quad_paths} {
        continue
    }
    set a [slot_of leg$bit.A]
    set b [slot_of leg$bit.B]
    set node [expr {$bit eq "T" ? "N0" : "N$bit"}]
    if {$bit in {T 0 1 2 3}} {
        # node end left, switch end right
        set node_col [expr {2*$a + 1}]
        set join_a [expr {2*$a + 2}]
        set join_b [expr {2*$b + 1}]
        set switch_col [expr {2*$b + 2}]
    } else {
        # switch end left, node end right
        set switch_col [expr {2*$a + 1}]
        set join_a [expr {2*$a + 2}]
        set join_b [expr {2*$b + 1}]
        set node_col [expr {2*$b + 2}]
    }
    dict set ends $node_col [list $node leg$bit node]
    dict set ends $join_a [list J$bit leg$bit join]
    dict set ends $join_b [list J$bit leg$bit join]
    dict set ends $switch_col [list S$bit leg$bit switch]
}

# Rungs run from the lower node to the metal resistor end
for {set k 1} {$k <= 8} {incr k} {
    set s [slot_of rung$k]
    set from [expr {$k == 1 ? "N0" : "N[expr {$k - 1}]"}]
    set to N$k
    if {$s < 14} {
        set start_col [expr {2*$s + 1}]
        set metal_col [expr {2*$s + 2}]
    } else {
        set metal_col [expr {2*$s + 1}]
        set start_col [expr {2*$s + 2}]
    }
    dict set ends $start_col [list $from rung$k start]
    dict set ends $metal_col [list R${k}_M rung$k metal $to]
}
set s [slot_of shunt]
dict set ends [expr {2*$s + 1}] [list TAP shunt start]
dict set ends [expr {2*$s + 2}] [list VSS shunt ground]
if {[dict size $ends] != 2 * [llength $slots]} {
    error "[dict size $ends] unit ends assigned, expected [expr {2 * [llength $slots]}]"
}

# Check that the quad paths share their centroid
set centroids {}
foreach path $quad_paths {
    set sum 0.0
    set count 0
    dict for {column end} $ends {
        if {[lindex $end 1] eq $path} {
            set sum [expr {$sum + $column}]
            incr count
        }
    }
    lappend centroids [expr {$sum / $count}]
}
if {[tcl::mathfunc::max {*}$centroids] - [tcl::mathfunc::min {*}$centroids] > 1e-9} {
    error "legs 9 and 8 and rung 9 have centroids at columns $centroids"
}
puts [format "legs 9 and 8 and rung 9 centred on column %.1f, the array on column %.1f" \
    [lindex $centroids 0] [expr {($columns - 1) / 2.0}]]

# Segments
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        place $segment_cell [column_x $column] [row_y $row]
    }
}

# Unit jumpers: two across the middle gap, one over the top heads
set y1 [row_y 1]
set y2 [row_y 2]
set middle_ohms [expr {[dict get $sheet metal1] * ($row_pitch - $head_inner - $head_outer) \
    / (2 * $head_half)}]
set last_column [expr {$columns - 1}]
for {set column 1} {$column < $last_column} {incr column} {
    set x [column_x $column]
    rect metal1 [expr {$x - $head_half}] [expr {$y1 + $head_inner}] \
        [expr {$x + $head_half}] [expr {$y2 - $head_inner}]
}
set head_height [expr {$head_outer - $head_inner}]
set top_ohms [expr {1.0 / (1.0/[dict get $sheet metal1] + 1.0/[dict get $sheet metal2]) \
    * $column_pitch / $head_height}]
set top_via [expr {[via_ohms via1 [expr {2*$stub_half - 0.1}] [expr {$head_height - 0.2}]] / 2.0}]
for {set s 0} {$s < [llength $slots]} {incr s} {
    set xa [column_x [expr {2*$s + 1}]]
    set xb [column_x [expr {2*$s + 2}]]
    rect metal1 [expr {$xa - $head_half}] [expr {$y2 + $head_inner}] \
        [expr {$xb + $head_half}] [expr {$y2 + $head_outer}]
    rect metal2 [expr {$xa - $stub_half}] [expr {$y2 + $head_inner}] \
        [expr {$xb + $stub_half}] [expr {$y2 + $head_outer}]
    foreach x [list $xa $xb] {
        rect via1 [expr {$x - $stub_half + 0.05}] [expr {$y2 + $head_inner + 0.1}] \
            [expr {$x + $stub_half - 0.05}] [expr {$y2 + $head_outer - 0.1}]
    }
}
set unit_ohms [expr {2*$middle_ohms + $top_ohms + 2*$top_via}]

# Quad straps over the bottom heads of row 1, drawn as the top jumpers
set strap_ohms [expr {$top_ohms + 2*$top_via}]
foreach pair $straps {
    set xa [column_x [lindex $pair 0]]
    set xb [column_x [lindex $pair 1]]
    rect metal1 [expr {$xa - $head_half}] [expr {$y1 - $head_outer}] \
        [expr {$xb + $head_half}] [expr {$y1 - $head_inner}]
    rect metal2 [expr {$xa - $stub_half}] [expr {$y1 - $head_outer}] \
        [expr {$xb + $stub_half}] [expr {$y1 - $head_inner}]
    foreach x [list $xa $xb] {
        rect via1 [expr {$x - $stub_half + 0.05}] [expr {$y1 - $head_outer + 0.1}] \
            [expr {$x + $stub_half - 0.05}] [expr {$y1 - $head_inner - 0.1}]
    }
}

# Dummy ring, each segment shorted by a strap and tied to VSS
set y0 [row_y 0]
set y3 [row_y 3]
set left [expr {[column_x 0] - $head_half}]
set right [expr {[column_x $last_column] + $head_half}]
rect metal1 $left [expr {$y0 - $head_outer}] $right [expr {$y0 - $head_inner}]
rect metal1 $left [expr {$y3 + $head_inner}] $right [expr {$y3 + $head_outer}]
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    foreach row {0 3} {
        set y [row_y $row]
        rect metal1 [expr {$x - 1.0}] [expr {$y - $head_outer}] [expr {$x + 1.0}] [expr {$y + $head_outer}]
    }
}
foreach column [list 0 $last_column] {
    set x [column_x $column]
    rect metal1 [expr {$x - 1.0}] [expr {$y0 - $head_outer}] [expr {$x + 1.0}] [expr {$y3 + $head_outer}]
}

# Channel below the array: metal resistors at the top, then bus tracks
set head_top [expr {$y1 - $head_inner}]
set head_bottom [expr {$y1 - $head_outer}]
set head_middle [expr {($head_top + $head_bottom) / 2.0}]
set metal_center -10.0
set metal_top_pad {-3.5 -0.5}
set metal_bottom_pad {-19.5 -16.5}
set track_top -21.5
set track_space 1.7

# Bus members: net -> list of {column path role}
set members [dict create]
dict for {column end} $ends {
    lassign $end net path role to
    if {$role eq "metal"} {
        dict lappend members $to [list $column $path metal]
    } elseif {$role ni {switch strap}} {
        dict lappend members $net [list $column $path $role]
    }
}
foreach column [list 0 $last_column] {
    dict lappend members VSS [list $column ring ground]
}

# Assign bus tracks, first fit from the left; VSS gets the lowest one
set bus_width [dict create]
dict for {net list} $members {
    dict set bus_width $net 4.0
}
dict set bus_width N4 32.0
dict set bus_width N8 8.0
dict set bus_width TAP 8.0
dict set bus_width J9 12.0
dict set bus_width J8 8.0
set extents [dict create]
dict for {net list} $members {
    set xs {}
    foreach member $list {
        lappend xs [column_x [lindex $member 0]]
    }
    dict set extents $net [list [expr {[tcl::mathfunc::min {*}$xs] - $stub_half - 1.5}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $stub_half + 1.5}]]
}
set order [lsort -command {apply {{a b} {
    global extents
    expr {[lindex [dict get $extents $a] 0] < [lindex [dict get $extents $b] 0] ? -1 : 1}
}}} [lsearch -all -inline -not -exact [dict keys $members] VSS]]
lappend order VSS
set tracks {}
foreach net $order {
    lassign [dict get $extents $net] x1 x2
    set placed 0
    for {set t 0} {$t < [llength $tracks]} {incr t} {
        set fits 1
        foreach other [lindex $tracks $t] {
            lassign [dict get $extents $other] o1 o2
            if {!($x2 + $track_space <= $o1 || $o2 + $track_space <= $x1)} {
                set fits 0
                break
            }
        }
        if {$fits && $net ne "VSS"} {
            lset tracks $t [concat [lindex $tracks $t] $net]
            set placed 1
            break
        }
    }
    if {!$placed} {
        lappend tracks [list $net]
    }
}
set track_y [dict create]
set y $track_top
foreach track $tracks {
    set height 0
    foreach net $track {
        set height [expr {max($height, [dict get $bus_width $net])}]
    }
    foreach net $track {
        set w [dict get $bus_width $net]
        dict set track_y $net [list [expr {$y - $w}] $y]
    }
    set y [expr {$y - $height - $track_space}]
}
set channel_bottom $y
puts [format "%d bus tracks, channel bottom at %.2f um" [llength $tracks] $channel_bottom]

# Stacked stub of metal2 to metal4 with vias along it
proc stub {x top bottom} {
    global stub_half
    rect metal2 [expr {$x - $stub_half}] $bottom [expr {$x + $stub_half}] $top
    rect metal3 [expr {$x - $stub_half}] $bottom [expr {$x + $stub_half}] $top
    rect metal4 [expr {$x - $stub_half}] $bottom [expr {$x + $stub_half}] $top
}
proc stub_vias {x top bottom} {
    global stub_half
    rect via2 [expr {$x - $stub_half + 0.05}] $bottom [expr {$x + $stub_half - 0.05}] $top
    rect via3 [expr {$x - $stub_half + 0.05}] $bottom [expr {$x + $stub_half - 0.05}] $top
}
proc stub_ohms {length} {
    global stack_sheet stub_half
    return [expr {$stack_sheet * $length / (2 * $stub_half)}]
}
proc head_via {x} {
    global head_top head_bottom stub_half
    rect via1 [expr {$x - $stub_half + 0.05}] [expr {$head_bottom + 0.1}] \
        [expr {$x + $stub_half - 0.05}] [expr {$head_top - 0.1}]
    return [via_ohms via1 [expr {2*$stub_half - 0.1}] [expr {$head_top - $head_bottom - 0.2}]]
}
proc track_via {x net} {
    global track_y stub_half
    lassign [dict get $track_y $net] t1 t2
    rect via4 [expr {$x - $stub_half + 0.05}] [expr {$t1 + 0.1}] [expr {$x + $stub_half - 0.05}] [expr {$t2 - 0.1}]
    return [via_ohms via4 [expr {2*$stub_half - 0.1}] [expr {$t2 - $t1 - 0.2}]]
}
proc track_middle {net} {
    global track_y
    lassign [dict get $track_y $net] t1 t2
    return [expr {($t1 + $t2) / 2.0}]
}

# Node points: a ladder node is taken at its leg's end, so bus pieces
# toward the rungs count in the rungs
set node_point [dict create]
dict for {net list} $members {
    foreach member $list {
        lassign $member column path role
        if {$role eq "node"} {
            dict set node_point $net [column_x $column]
        }
    }
}

proc bus_ohms {net x} {
    global node_point bus_width sheet
    if {![dict exists $node_point $net]} {
        return 0.0
    }
    return [expr {[dict get $sheet metal5] * abs($x - [dict get $node_point $net]) \
        / [dict get $bus_width $net]}]
}

# Buses
dict for {net span} $extents {
    lassign $span x1 x2
    lassign [dict get $track_y $net] t1 t2
    rect metal5 $x1 $t1 $x2 $t2
}
foreach net [dict keys $extents] {
    if {[string match J* $net]} {
        continue
    }
    lassign [dict get $extents $net] x1 x2
    lassign [dict get $track_y $net] t1 t2
    mark $net metal5 [expr {$x1 + 0.2}] [expr {$t1 + 0.5}] [expr {$x1 + 1.2}] [expr {$t2 - 0.5}] \
        [expr {$net in {TAP VSS}}]
}

# Join buses: the piece between the two ends counts in the leg. A quad
# leg's join has two ends on each side, which share the current.
dict for {net list} $members {
    if {![string match J* $net]} {
        continue
    }
    set xs {}
    foreach member $list {
        lappend xs [column_x [lindex $member 0]]
    }
    set xs [lsort -real $xs]
    if {[llength $xs] == 2} {
        set length [expr {[lindex $xs 1] - [lindex $xs 0]}]
    } else {
        lassign $xs a1 a2 b1 b2
        set length [expr {($a2 - $a1)/4.0 + ($b1 - $a2) + ($b2 - $b1)/4.0}]
    }
    add_ohms [lindex $list 0 1] [expr {[dict get $sheet metal5] * $length / [dict get $bus_width $net]}]
}

# Switch row geometry
set pmos_half_x [expr {$pmos_outline_x / 2.0}]
set pmos_half_y [expr {$pmos_outline_y / 2.0}]
set nmos_half_x [expr {$nmos_outline_x / 2.0}]
set nmos_half_y [expr {$nmos_outline_y / 2.0}]
set pmos_y [expr {$channel_bottom - 3.0 - $pmos_half_y}]
set pmos_drain_bar [list [expr {$pmos_y + $pmos_half_y + 0.5}] [expr {$pmos_y + $pmos_half_y + 2.5}]]
set vref_rail [list [expr {$pmos_y - $pmos_half_y - 0.5 - $rail_height}] [expr {$pmos_y - $pmos_half_y - 0.5}]]
set nmos_y [expr {[lindex $vref_rail 0] - 3.5 - $nmos_half_y}]
set nmos_drain_bar [list [expr {$nmos_y + $nmos_half_y + 0.5}] [expr {$nmos_y + $nmos_half_y + 2.5}]]
set vss_rail [list [expr {$nmos_y - $nmos_half_y - 0.5 - $rail_height}] [expr {$nmos_y - $nmos_half_y - 0.5}]]
set rail_left [expr {[column_x 0] - $stub_half - 3.0}]
set rail_right [expr {[column_x $last_column] + $stub_half + 3.0}]

# Plates of metal5 over the switch row: VREF over the PMOS devices, VSS
# over the NMOS devices and below them
set vref_plate [list [lindex $vref_rail 0] [lindex $pmos_drain_bar 1]]
set vss_plate [list [expr {[lindex $vss_rail 0] - $vss_plate_apron}] [expr {[lindex $vref_rail 0] - $plate_space}]]

# Unit end stubs
set end_ohms [dict create]
dict for {column end} $ends {
    lassign $end net path role to
    if {$role eq "strap"} {
        continue
    }
    set x [column_x $column]
    set ohms [head_via $x]
    if {$role eq "metal"} {
        # down to the metal resistor, then from its far end to the node bus
        set pad_top [lindex $metal_top_pad 1]
        stub $x $head_top [lindex $metal_top_pad 0]
        stub_vias $x [expr {$head_bottom - 0.2}] [expr {$pad_top + 0.1}]
        set ohms [expr {$ohms + [stub_ohms [expr {$head_middle - $pad_top}]]}]
        place $rung_metal_cell $x $metal_center
        lassign $metal_top_pad p1 p2
        rect metal1 [expr {$x - $stub_half}] $p1 [expr {$x + $stub_half}] $p2
        rect via1 [expr {$x - $stub_half + 0.05}] [expr {$p1 + 0.5}] [expr {$x + $stub_half - 0.05}] [expr {$p2 - 0.1}]
        set ohms [expr {$ohms + [via_ohms via1 [expr {2*$stub_half - 0.1}] [expr {$p2 - $p1 - 0.6}]]}]
        mark $net metal1 [expr {$x - 0.15}] [expr {$p1 + 0.05}] [expr {$x + 0.15}] [expr {$p1 + 0.35}]
        lassign $metal_bottom_pad p1 p2
        rect metal1 [expr {$x - $stub_half}] $p1 [expr {$x + $stub_half}] $p2
        rect via1 [expr {$x - $stub_half + 0.05}] [expr {$p1 + 0.1}] [expr {$x + $stub_half - 0.05}] [expr {$p2 - 0.5}]
        set ohms [expr {$ohms + [via_ohms via1 [expr {2*$stub_half - 0.1}] [expr {$p2 - $p1 - 0.6}]]}]
        lassign [dict get $track_y $to] t1 t2
        stub $x [expr {$p2 - 0.05}] $t1
        stub_vias $x [expr {$p1 - 0.2}] [expr {$t2 + 0.2}]
        set ohms [expr {$ohms + [stub_ohms [expr {($p1 + $p2)/2.0 - [track_middle $to]}]]}]
        set ohms [expr {$ohms + [track_via $x $to] + [bus_ohms $to $x]}]
    } elseif {$role eq "switch"} {
        # through the channel to the PMOS drain bar
        lassign $pmos_drain_bar d1 d2
        stub $x $head_top $d1
        stub_vias $x [expr {$head_bottom - 0.2}] [expr {$d2 + 0.2}]
        set ohms [expr {$ohms + [stub_ohms [expr {$head_middle - ($d1 + $d2)/2.0}]]}]
    } else {
        set bus [expr {$role eq "join" || $role eq "node" || $role eq "start" ? $net : "VSS"}]
        lassign [dict get $track_y $bus] t1 t2
        stub $x $head_top $t1
        stub_vias $x [expr {$head_bottom - 0.2}] [expr {$t2 + 0.2}]
        set ohms [expr {$ohms + [stub_ohms [expr {$head_middle - [track_middle $bus]}]]}]
        set ohms [expr {$ohms + [track_via $x $bus] + [bus_ohms $bus $x]}]
    }
    dict set end_ohms $column $ohms
    if {$path ni $quad_paths} {
        add_ohms $path $ohms
    }
}
foreach path [dict keys $wiring] {
    if {$path in $quad_paths} {
        continue
    }
    if {[string match leg* $path]} {
        add_ohms $path [expr {2 * $unit_ohms}]
    } else {
        add_ohms $path $unit_ohms
    }
}

# Quads: two strings of two units from the outer ends meet at c4, the
# second through the centre strap
proc parallel {a b} {
    return [expr {$a * $b / ($a + $b)}]
}
foreach {quad path outer outer_role centre centre_role to} $quads {
    lassign [quad_columns $quad] c1 c2 c3 c4 c5 c6 c7 c8
    set first [expr {[dict get $end_ohms $c1] + 2*$unit_ohms + $strap_ohms}]
    set second [expr {[dict get $end_ohms $c8] + 2*$unit_ohms + 2*$strap_ohms}]
    add_ohms $path [expr {[parallel $first $second] + [dict get $end_ohms $c4]}]
}

# Ring ties: the dummy columns down to the VSS bus
# The bus reaches the VSS plate only through the shunt's strap, so no
# switch current flows in it.
foreach column [list 0 $last_column] {
    set x [column_x $column]
    set bar_top [expr {$y0 - $head_inner}]
    set bar_bottom [expr {$y0 - $head_outer}]
    rect via1 [expr {$x - $stub_half + 0.05}] [expr {$bar_bottom + 0.1}] \
        [expr {$x + $stub_half - 0.05}] [expr {$bar_top - 0.1}]
    lassign [dict get $track_y VSS] t1 t2
    stub $x $bar_top $t1
    stub_vias $x [expr {$bar_bottom - 0.2}] [expr {$t2 + 0.2}]
    track_via $x VSS
}

# Switch device with finger straps: drains up to a bar, sources down to a rail
proc switch_device {cell x y fingers width half_x half_y drain_bar source_rail gate_name} {
    global finger_pitch
    place $cell $x $y
    set span [expr {$fingers * $finger_pitch / 2.0}]
    lassign $drain_bar d1 d2
    lassign $source_rail s1 s2
    rect metal2 [expr {$x - $span - 0.13}] $d1 [expr {$x + $span + 0.13}] $d2
    for {set i 0} {$i <= $fingers} {incr i} {
        set xi [expr {$x - $span + $i * $finger_pitch}]
        rect metal1 [expr {$xi - 0.13}] [expr {$y - $width/2.0}] [expr {$xi + 0.13}] [expr {$y + $width/2.0}]
        rect via1 [expr {$xi - 0.13}] [expr {$y - $width/2.0 + 0.1}] [expr {$xi + 0.13}] [expr {$y + $width/2.0 - 0.1}]
        if {$i % 2} {
            rect metal2 [expr {$xi - 0.13}] [expr {$y - $width/2.0}] [expr {$xi + 0.13}] $d1
        } else {
            rect metal2 [expr {$xi - 0.13}] $s2 [expr {$xi + 0.13}] [expr {$y + $width/2.0}]
        }
    }

    # gate bars over the contact rows, joined outside the guard ring
    set gate_right [expr {$x + $half_x + 0.9}]
    foreach sign {1 -1} {
        rect metal1 [expr {$x - $span}] [expr {$y + $sign*($width/2.0 + 0.16)}] \
            $gate_right [expr {$y + $sign*($width/2.0 + 0.44)}]
    }
    rect metal1 [expr {$x + $half_x + 0.3}] [expr {$y - $width/2.0 - 0.44}] \
        $gate_right [expr {$y + $width/2.0 + 0.44}]
    mark $gate_name metal1 [expr {$x + $half_x + 0.35}] [expr {$y - 0.5}] \
        [expr {$x + $half_x + 0.85}] [expr {$y + 0.5}] 1

    # body tied to the first source stripe in local interconnect
    rect locali [expr {$x - $half_x + 0.2}] [expr {$y - $width/2.0 + 0.2}] \
        [expr {$x - $span}] [expr {$y + $width/2.0 - 0.2}]
}

# Rail pieces under the switches with their via stacks to the plates
# Each returns the branch from its plate to the device's source stripes:
# the stack, the spread from the plate into the stack, and the metal2
# piece from the stack to the stripes.
proc stack {x1 y1 x2 y2} {
    foreach layer {metal3 metal4} {
        rect $layer $x1 $y1 $x2 $y2
    }
    set inset 0.15
    foreach via {via2 via3 via4} {
        rect $via [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
    set width [expr {$x2 - $x1 - 2*$inset}]
    set height [expr {$y2 - $y1 - 2*$inset}]
    return [expr {[via_ohms via2 $width $height] + [via_ohms via3 $width $height] + [via_ohms via4 $width $height]}]
}

proc spread_ohms {plate_height width} {
    global sheet
    return [expr {[dict get $sheet metal5] / acos(-1) * log(max(1.0, $plate_height / $width))}]
}

proc pmos_rail {x} {
    global vref_rail vref_plate pmos_half_x stub_half rail_height sheet pmos_fingers finger_pitch
    lassign $vref_rail r1 r2
    set x1 [expr {$x - $pmos_half_x}]
    set x2 [expr {$x + $pmos_half_x}]
    rect metal2 $x1 $r1 $x2 $r2

    # a stack each side of the switch node strap, 0.4 um clear of it as wide metal3 and metal4 need
    set gap [expr {$stub_half + 0.45}]
    set left [stack $x1 $r1 [expr {$x - $gap}] $r2]
    set right [stack [expr {$x + $gap}] $r1 $x2 $r2]
    set wing [expr {$x - $gap - $x1}]
    set ohms [parallel $left $right]
    set ohms [expr {$ohms + [spread_ohms [expr {[lindex $vref_plate 1] - [lindex $vref_plate 0]}] [expr {2*$wing}]]}]

    # up through each wing's piece, and across under the strap for the middle stripes
    set m2 [dict get $sheet metal2]
    set span [expr {$pmos_fingers * $finger_pitch / 2.0}]
    set stripes 0
    set middle 0
    for {set i 0} {$i <= $pmos_fingers} {incr i 2} {
        incr stripes
        if {abs(-$span + $i * $finger_pitch) < $gap} {
            incr middle
        }
    }
    set ohms [expr {$ohms + $m2 * $rail_height / (3.0 * 2 * $wing) + $m2 * $gap / $rail_height * $middle / $stripes}]
    return $ohms
}

proc nmos_rail {x} {
    global vss_rail vss_plate nmos_half_x rail_height sheet
    lassign $vss_rail r1 r2
    set x1 [expr {$x - $nmos_half_x}]
    set x2 [expr {$x + $nmos_half_x}]
    rect metal2 $x1 $r1 $x2 $r2
    set ohms [stack $x1 $r1 $x2 $r2]
    set ohms [expr {$ohms + [spread_ohms [expr {[lindex $vss_plate 1] - [lindex $vss_plate 0]}] [expr {$x2 - $x1}]]}]
    return [expr {$ohms + [dict get $sheet metal2] * $rail_height / (3.0 * ($x2 - $x1))}]
}

# Switches, one pair a leg under its switch end
set rail_taps [dict create vref {} vss {}]
dict for {column end} $ends {
    lassign $end net path role
    if {$role ne "switch"} {
        continue
    }
    set bit [string range $net 1 end]
    set x [column_x $column]
    switch_device $pmos_cell $x $pmos_y $pmos_fingers $pmos_width $pmos_half_x $pmos_half_y \
        $pmos_drain_bar $vref_rail GP$bit
    switch_device $nmos_cell $x $nmos_y $nmos_fingers $nmos_width $nmos_half_x $nmos_half_y \
        $nmos_drain_bar $vss_rail GN$bit
    set leg [expr {$bit eq "T" ? "legT" : "leg$bit"}]
    dict set rail_taps vref $leg [list $x [pmos_rail $x]]
    dict set rail_taps vss $leg [list $x [nmos_rail $x]]

    # switch node strap over the PMOS to the NMOS drain bar
    lassign $pmos_drain_bar d1 d2
    lassign $nmos_drain_bar n1 n2
    rect metal3 [expr {$x - $stub_half}] $n1 [expr {$x + $stub_half}] $d2
    rect metal4 [expr {$x - $stub_half}] $n1 [expr {$x + $stub_half}] $d2
    rect via2 [expr {$x - $stub_half + 0.05}] [expr {$d1 + 0.1}] [expr {$x + $stub_half - 0.05}] [expr {$d2 - 0.1}]
    rect via2 [expr {$x - $stub_half + 0.05}] [expr {$n1 + 0.1}] [expr {$x + $stub_half - 0.05}] [expr {$n2 - 0.1}]
    rect via3 [expr {$x - $stub_half + 0.05}] [expr {$n2 + 0.2}] [expr {$x + $stub_half - 0.05}] [expr {$d1 - 0.2}]
    set span [expr {$pmos_fingers * $finger_pitch / 2.0}]
    mark $net metal2 [expr {$x - $span}] [expr {$d1 + 0.5}] [expr {$x - $span + 1.0}] [expr {$d2 - 0.5}]
}

# Shunt's return: its ground stub goes on down past the VSS bus to the VSS plate
dict for {column end} $ends {
    if {[lindex $end 2] ne "ground"} {
        continue
    }
    set x [column_x $column]
    lassign [dict get $track_y VSS] t1 t2
    lassign $vss_plate p1 p2
    set s1 [expr {$p2 - 6.0}]
    stub $x $t1 $s1
    stub_vias $x [expr {$t1 - 0.2}] [expr {$s1 + 0.2}]
    rect via4 [expr {$x - $stub_half + 0.15}] [expr {$s1 + 0.15}] [expr {$x + $stub_half - 0.15}] [expr {$p2 - 0.15}]
    set ohms [expr {[stub_ohms [expr {[track_middle VSS] - ($s1 + $p2) / 2.0}]] \
        + [via_ohms via4 [expr {2*$stub_half - 0.3}] [expr {$p2 - $s1 - 0.3}]] \
        + [spread_ohms [expr {$p2 - $p1}] [expr {2*$stub_half}]]}]
    dict set rail_taps vss shunt [list $x $ohms]
}

# Plates and pins
set pin_x [expr {($rail_left + $rail_right) / 2.0}]
foreach {net plate} [list VREF $vref_plate VSS $vss_plate] {
    lassign $plate p1 p2
    rect metal5 $rail_left $p1 $rail_right $p2
    set middle [expr {($p1 + $p2) / 2.0}]
    mark $net metal5 [expr {$pin_x - 0.5}] [expr {$middle - 0.5}] [expr {$pin_x + 0.5}] [expr {$middle + 0.5}] 1
}

# Estimate the straps past the switch node: NMOS drain strap and finger straps
lassign $pmos_drain_bar d1 d2
lassign $nmos_drain_bar n1 n2
set nmos_extra [expr {$upper_sheet * (($d1 + $d2) - ($n1 + $n2)) / 2.0 / (2*$stub_half) \
    + [via_ohms via2 [expr {2*$stub_half - 0.1}] [expr {$d2 - $d1 - 0.2}]] \
    + [via_ohms via2 [expr {2*$stub_half - 0.1}] [expr {$n2 - $n1 - 0.2}]]}]
set strap_sheet [expr {1.0 / (1.0/[dict get $sheet metal1] + 1.0/[dict get $sheet metal2])}]
set pmos_straps [expr {2 * $strap_sheet * $pmos_width / 0.26 / 3.0 / ($pmos_fingers / 2.0)}]
set nmos_straps [expr {2 * $strap_sheet * $nmos_width / 0.26 / 3.0 / ($nmos_fingers / 2.0)}]

# Rail networks: the plate as a chain through its taps, with the pin at
# the plate's centre, then each tap's branch down to its device
set rail_edges {}
set rail_paths [dict create]
foreach {rail plate} [list vref $vref_plate vss $vss_plate] {
    set height [expr {[lindex $plate 1] - [lindex $plate 0]}]
    set taps [dict get $rail_taps $rail]
    foreach side {-1 1} {
        set chain {}
        dict for {branch tap} $taps {
            set offset [expr {$side * ([lindex $tap 0] - $pin_x)}]
            if {$offset > 0} {
                lappend chain [list $offset $branch [lindex $tap 1]]
            }
        }
        set from pin
        set along 0.0
        set at 0.0
        foreach tap [lsort -real -index 0 $chain] {
            lassign $tap offset branch ohms
            set plate_ohms [expr {[dict get $sheet metal5] * ($offset - $at) / $height}]
            lappend rail_edges [list $rail $from plate_$branch $plate_ohms]
            lappend rail_edges [list $rail plate_$branch $branch $ohms]
            set along [expr {$along + $plate_ohms}]
            dict set rail_paths ${rail}_rail_$branch [expr {$along + $ohms}]
            set from plate_$branch
            set at $offset
        }
    }
}

if {[dict size $rail_paths] != [dict size [dict get $rail_taps vref]] + [dict size [dict get $rail_taps vss]]} {
    error "a rail tap sits under its pin"
}

# Wiring table and the rung check
set csv [open $out_dir/ladder_wiring.csv w]
puts $csv "path,ohms"
set paths {}
foreach bit {0 1 2 3 4 5 6 7 8 9 T} {
    lappend paths leg$bit
}
for {set k 1} {$k <= 9} {incr k} {
    lappend paths rung$k
}
lappend paths shunt
foreach rail {vref vss} {
    foreach bit {0 1 2 3 4 5 6 7 8 9 T} {
        lappend paths ${rail}_rail_leg$bit
    }
}
lappend paths vss_rail_shunt
set wiring [dict merge $wiring $rail_paths]

# The NMOS drain strap up to the switch node is in series with each ground switch
foreach bit {0 1 2 3 4 5 6 7 8 9 T} {
    lappend paths nmos_drain_leg$bit
    dict set wiring nmos_drain_leg$bit $nmos_extra
}
puts [format "%-16s %8s" path ohms]
foreach path $paths {
    if {![dict exists $wiring $path]} {
        error "no wiring recorded for $path"
    }
    set ohms [dict get $wiring $path]
    puts [format "%-16s %8.3f" $path $ohms]
    puts $csv [format "%s,%.4f" $path $ohms]
}
close $csv

# Rail networks for the model
set csv [open $out_dir/ladder_rails.csv w]
puts $csv "rail,from,to,ohms"
foreach edge $rail_edges {
    lassign $edge rail from to ohms
    puts $csv [format "%s,%s,%s,%.5f" $rail $from $to $ohms]
}
close $csv
puts [format "switch straps inside the devices: pmos %.3f ohm, nmos %.3f ohm" $pmos_straps $nmos_straps]

set failures 0
for {set k 1} {$k <= 9} {incr k} {
    set rung [dict get $wiring rung$k]
    set leg [dict get $wiring leg$k]
    set error_ohms [expr {$rung - $leg / 2.0}]
    set verdict [expr {abs($error_ohms) <= 1.0 ? "ok" : "FAIL"}]
    puts [format "rung%d %.3f against half of leg%d %.3f: %+.3f ohm %s" $k $rung $k [expr {$leg/2.0}] $error_ohms $verdict]
    if {$verdict ne "ok"} {
        incr failures
    }
}
set leg_values {}
foreach bit $legs {
    lappend leg_values [dict get $wiring leg$bit]
}
set leg_spread [expr {[tcl::mathfunc::max {*}$leg_values] - [tcl::mathfunc::min {*}$leg_values]}]
set verdict [expr {$leg_spread <= 1.0 ? "ok" : "FAIL"}]
puts [format "leg spread %.3f ohm %s" $leg_spread $verdict]
if {$verdict ne "ok"} {
    incr failures
}
dict for {path ohms} $rail_paths {
    if {$ohms > $rail_budget} {
        puts [format "%s %.3f ohm over the rail budget of %.2f ohm FAIL" $path $ohms $rail_budget]
        incr failures
    }
}
set worst [tcl::mathfunc::max {*}[dict values $rail_paths]]
puts [format "rail paths at most %.3f ohm against %.2f ohm" $worst $rail_budget]
if {$failures} {
    puts "wiring check failed on $failures paths"
    exit 1
}
puts "wiring check passed"

# Write the layout only once the wiring holds
select top cell
lassign [box size] size_x size_y
puts [format "ladder_array %.2f x %.2f um" [expr {$size_x * 0.005}] [expr {$size_y * 0.005}]]
gds write $out_dir/ladder_array.gds
puts "wrote $out_dir/ladder_array.gds"
quit -noprompt
