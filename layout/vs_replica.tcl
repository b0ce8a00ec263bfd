# VS replica and half-reference divider

# Geometry in um
set column_pitch 6.21
set segment_width 5.73
set string_length 114.87
set divider_length 351.82
set head_half 2.845
set stub_half 0.4
set track_space 0.8
set riser_half 0.6

# The replica current runs through A, B, VREF and VSS, so their tracks,
# stubs and vias are wide: every ohm there adds to a finger's resistance.
set wide_nets {A B VREF VSS}
proc track_width {net} {
    global wide_nets
    return [expr {$net in $wide_nets ? 3.0 : 1.0}]
}
proc stub_half_width {net} {
    global wide_nets
    return [expr {$net in $wide_nets ? 1.0 : 0.6}]
}

set out_dir build/layout
file mkdir $out_dir

source layout/lib/draw.tcl
source layout/lib/channels.tcl

proc outline {cell} {
    place $cell 0 0
    set size [box size]
    delete
    select clear
    return [list [expr {[lindex $size 0] * 0.005}] [expr {[lindex $size 1] * 0.005}]]
}

# Generate the device cells
# The replica fingers use the ladder's finger width: three 30 um PMOS fingers
# make one 90 um finger, two 13.5 um NMOS fingers one 27 um finger.
set string_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
    w $segment_width l $string_length guard 0 nx 1]
set divider_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
    w $segment_width l $divider_length guard 0 nx 1]
proc mos {type w l nf} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $w l $l nf $nf guard 1 topc 1 botc 1 viagl 0 viagr 0 viagt 0 viagb 0]
}
set sizes [dict create \
    prep {pfet_01v8 30 0.15 3} \
    pdummy {pfet_01v8 30 0.15 1} \
    nrep {nfet_01v8 13.5 0.15 2} \
    ndummy {nfet_01v8 13.5 0.15 1} \
    pinv {pfet_01v8 1 1 1} \
    ninv {nfet_01v8 0.5 1 1} \
    nswitch {nfet_01v8 20 0.5 1}]
set cells [dict create]
dict for {key size} $sizes {
    dict set cells $key [mos {*}$size]
}

cellname create vs_replica
load vs_replica
snap internal

set outlines [dict create]
dict for {key cell} $cells {
    dict set outlines $key [outline $cell]
}
lassign [outline $string_cell] check string_height
lassign [outline $divider_cell] check divider_height

# Channel pins: channel -> list of {net x side}, side "near" for the
# resistor heads and "far" for device stubs
set pins [dict create bottom {} string_top {} divider_top {}]
proc pin {channel net x side} {
    global pins
    dict lappend pins $channel [list $net $x $side]
}

# Resistor rows
# A segment's head metal runs from l/2 - 0.025 to l/2 + 2.02 about its centre.
proc head {length} {
    return [list [expr {$length / 2.0 - 0.025}] [expr {$length / 2.0 + 2.02}]]
}
proc column_x {x0 column} {
    global column_pitch segment_width
    return [expr {$x0 + $column * $column_pitch + $segment_width / 2.0}]
}

# Interdigitate two halves: the pattern alternates from the left and is
# mirrored about the centre, so both halves share one centroid.
proc halves {count} {
    set pattern {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i < $count / 2} {
            lappend pattern [expr {$i % 2}]
        } else {
            lappend pattern [expr {1 - [lindex $pattern [expr {$count - 1 - $i}]]}]
        }
    }
    return $pattern
}

# Place a row: units is a list of {top_net bottom_net} per active column,
# with a shorted dummy at each end tied to VSS
proc resistor_row {cell length x0 top_channel units} {
    global head_half stub_half
    set height [expr {$length + 4.16}]
    set yc [expr {$height / 2.0}]
    lassign [head $length] inner outer
    set columns [expr {[llength $units] + 2}]
    for {set c 0} {$c < $columns} {incr c} {
        set x [column_x $x0 $c]
        place $cell $x $yc
        if {$c == 0 || $c == $columns - 1} {
            rect metal1 [expr {$x - 1.0}] [expr {$yc - $outer}] [expr {$x + 1.0}] [expr {$yc + $outer}]
            set nets [list VSS VSS]
        } else {
            set nets [lindex $units [expr {$c - 1}]]
        }
        lassign $nets top bottom
        if {!($c == 0 || $c == $columns - 1)} {
            rect via1 [expr {$x - $stub_half}] [expr {$yc + $inner + 0.3}] \
                [expr {$x + $stub_half}] [expr {$yc + $outer - 0.3}]
            pin $top_channel $top $x near
        }
        rect via1 [expr {$x - $stub_half}] [expr {$yc - $outer + 0.3}] \
            [expr {$x + $stub_half}] [expr {$yc - $inner - 0.3}]
        pin bottom $bottom $x near
    }
    return [list [column_x $x0 [expr {$columns - 1}]] [expr {$yc + $outer}]]
}

# String: two halves of five stages of five parallel units
# Node j of a half sits at the bottom when j is even for half A (A at the
# bottom, M at the top) and when j is odd for half B (M at the top, B at the
# bottom).
set nodes_a {A SA_1 SA_2 SA_3 SA_4 M}
set nodes_b {M SB_1 SB_2 SB_3 SB_4 B}
set used [dict create 0 0 1 0]
set string_units {}
foreach half [halves 50] {
    set unit [dict get $used $half]
    dict incr used $half
    set stage [expr {$unit / 5}]
    set nodes [expr {$half ? $nodes_b : $nodes_a}]
    set here [lindex $nodes $stage]
    set next [lindex $nodes [expr {$stage + 1}]]
    if {($stage % 2 == 0) == ($half == 0)} {
        lappend string_units [list $next $here]
    } else {
        lappend string_units [list $here $next]
    }
}
lassign [resistor_row $string_cell $string_length 0.0 string_top $string_units] string_right string_top

# Divider: two halves of six series units, switches beside HALF
# Node j of either half sits at the top when j is even.
set nodes_a {VREF DA_1 DA_2 DA_3 DA_4 DA_5 DA_6}
set nodes_b {DB_0 DB_1 DB_2 DB_3 DB_4 DB_5 VSS}
set used [dict create 0 0 1 0]
set divider_units {}
foreach half [halves 12] {
    set unit [dict get $used $half]
    dict incr used $half
    set nodes [expr {$half ? $nodes_b : $nodes_a}]
    set here [lindex $nodes $unit]
    set next [lindex $nodes [expr {$unit + 1}]]
    if {$unit % 2 == 0} {
        lappend divider_units [list $here $next]
    } else {
        lappend divider_units [list $next $here]
    }
}
set divider_x0 [expr {$string_right + 12.0}]
lassign [resistor_row $divider_cell $divider_length $divider_x0 divider_top $divider_units] \
    divider_right divider_top

puts [format "vs_replica: string row %d units, divider row %d units" \
    [llength $string_units] [llength $divider_units]]

# Devices
# A device's stripes alternate source and drain at the finger pitch. Each
# stripe is strapped in metal1 and metal2 to a bar: nets bound for the channel
# to a bar on the channel side, the others to a bar on the far side.
set finger_space 0.33
proc device {key x y nets gate toward tie channel} {
    global cells sizes outlines finger_space
    lassign [dict get $outlines $key] outline_x outline_y
    set half_x [expr {$outline_x / 2.0}]
    set half_y [expr {$outline_y / 2.0}]
    set cell [dict get $cells $key]
    lassign [dict get $sizes $key] type w l nf
    set pitch [expr {$l + $finger_space}]
    set span [expr {$nf * $pitch / 2.0}]
    place $cell $x $y

    # stripes and their bars
    set groups [dict create]
    for {set i 0} {$i <= $nf} {incr i} {
        dict lappend groups [lindex $nets $i] [expr {$x - $span + $i * $pitch}]
    }
    set near_edge [expr {$y + $toward * ($half_y + 0.5)}]
    set far_edge [expr {$y - $toward * ($half_y + 0.5)}]
    set bars [dict create]
    dict for {net xs} $groups {
        set to_channel [expr {[lsearch -exact $channel $net] >= 0}]
        set edge [expr {$to_channel ? $near_edge : $far_edge}]
        set sign [expr {$to_channel ? $toward : -$toward}]
        if {[dict exists $bars $sign]} {
            error "device $key has two nets on one side"
        }
        set b1 $edge
        set b2 [expr {$edge + $sign * 3.0}]
        foreach xi $xs {
            rect metal1 [expr {$xi - 0.13}] [expr {$y - $w/2.0}] [expr {$xi + 0.13}] [expr {$y + $w/2.0}]
            rect via1 [expr {$xi - 0.13}] [expr {$y - $w/2.0 + 0.05}] [expr {$xi + 0.13}] [expr {$y + $w/2.0 - 0.05}]
            rect metal2 [expr {$xi - 0.13}] [expr {$y - $w/2.0}] [expr {$xi + 0.13}] [expr {$y + $w/2.0}]
            rect metal2 [expr {$xi - 0.13}] $y [expr {$xi + 0.13}] $b2
        }
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
        set least [expr {2.0 * [stub_half_width $net]}]
        if {$right - $left < $least} {
            set middle [expr {($left + $right) / 2.0}]
            set left [expr {$middle - $least / 2.0}]
            set right [expr {$middle + $least / 2.0}]
        }
        rect metal2 $left $b1 $right $b2
        dict set bars $sign [list $net [expr {($left + $right) / 2.0}] [expr {($b1 + $b2) / 2.0}] $to_channel $left $right]
    }

    # gate bars over the contact rows, joined outside the guard ring
    set gate_right [expr {$x + $half_x + 1.2}]
    foreach sign {1 -1} {
        rect metal1 [expr {$x - $span}] [expr {$y + $sign*($w/2.0 + 0.16)}] \
            $gate_right [expr {$y + $sign*($w/2.0 + 0.44)}]
    }
    rect metal1 [expr {$x + $half_x + 0.3}] [expr {$y - $w/2.0 - 0.44}] \
        $gate_right [expr {$y + $w/2.0 + 0.44}]
    set gate_x [expr {$x + $half_x + 0.75}]

    # body tied to the first stripe in local interconnect
    if {$tie} {
        rect locali [expr {$x - $half_x + 0.2}] [expr {$y - $w/2.0 + 0.1}] \
            [expr {$x - $span}] [expr {$y + $w/2.0 - 0.1}]
    }
    return [list $bars $gate_x $gate]
}

# Draw a channel: tracks run from edge outward in the given direction
# (1 up, -1 down); near pins come from the edge side in metal2, far pins
# from the outer side in metal4.
proc draw_channel {channel edge direction far_pins extra} {
    global pins track_space stub_half riser_half
    set all [concat [dict get $pins $channel] $far_pins]
    lassign [assign_tracks $all $extra] count assigned
    set widths [lrepeat $count 0.0]
    dict for {net info} $assigned {
        set t [lindex $info 0]
        lset widths $t [expr {max([lindex $widths $t], [track_width $net])}]
    }
    set starts {}
    set y [expr {$edge + $direction * 1.5}]
    foreach width $widths {
        lappend starts $y
        set y [expr {$y + $direction * ($width + $track_space)}]
    }
    set track_y [dict create]
    set half_track [dict create]
    dict for {net info} $assigned {
        lassign $info t x1 x2
        set width [track_width $net]
        set y1 [lindex $starts $t]
        set y2 [expr {$y1 + $direction * $width}]
        rect metal3 [expr {$x1 - 1.5}] $y1 [expr {$x2 + 1.5}] $y2
        dict set track_y $net [expr {($y1 + $y2) / 2.0}]
        dict set half_track $net [expr {$width / 2.0}]
    }
    foreach p [dict get $pins $channel] {
        lassign $p net x
        set ty [dict get $track_y $net]
        rect metal2 [expr {$x - $stub_half}] [expr {$edge - $direction * 3.0}] \
            [expr {$x + $stub_half}] [expr {$ty + $direction * 0.5}]
        rect via2 [expr {$x - 0.3}] [expr {$ty - 0.3}] [expr {$x + 0.3}] [expr {$ty + 0.3}]
    }
    set outer $y
    foreach p $far_pins {
        lassign $p net x from_y
        set ty [dict get $track_y $net]
        set half [stub_half_width $net]
        set reach [expr {[dict get $half_track $net] - 0.2}]
        rect metal4 [expr {$x - $half}] $from_y [expr {$x + $half}] [expr {$ty - $direction * ($reach + 0.2)}]
        rect via3 [expr {$x - $half + 0.1}] [expr {$ty - $reach}] [expr {$x + $half - 0.1}] [expr {$ty + $reach}]
    }
    return [list $outer $track_y]
}

# Device row under the bottom channel
set bottom_channel_nets {A B ENB}
set row_top -40.0
set devices {
    pdummy {VREF VREF} VREF 1
    prep {VREF A VREF A} ENB 1
    pdummy {VREF VREF} VREF 1
    ndummy {VSS VSS} VSS 1
    nrep {VSS B VSS} VS 1
    ndummy {VSS VSS} VSS 1
    pinv {AVDD ENB} EN 1
    ninv {VSS ENB} EN 1
}
set x 20.0
set bottom_far {}
set far_bars {}
foreach {key nets gate tie} $devices {
    lassign [dict get $outlines $key] outline_x outline_y
    set x [expr {$x + $outline_x / 2.0}]
    set y [expr {$row_top - $outline_y / 2.0}]
    lassign [device $key $x $y $nets $gate 1 $tie $bottom_channel_nets] bars gate_x gate_net
    via_stack $gate_x $y 1
    lappend bottom_far [list $gate_net $gate_x $y]
    dict for {sign bar} $bars {
        lassign $bar net bx by to_channel
        if {$to_channel} {
            set half [expr {[stub_half_width $net] - 0.1}]
            via_stack $bx $by 0 $half 1.2
            lappend bottom_far [list $net $bx $by]
        } else {
            lappend far_bars $bar
        }
    }
    set x [expr {$x + $outline_x / 2.0 + 4.0}]
}
set devices_right $x

# Rails below the devices: VREF, VSS and AVDD
set lowest [tcl::mathfunc::min {*}[lmap bar $far_bars {lindex $bar 2}]]
set rail_y [dict create]
set y [expr {$lowest - 3.0}]
foreach net {VREF VSS AVDD} {
    dict set rail_y $net [list [expr {$y - 3.0}] $y]
    set y [expr {$y - 4.0}]
}
set rail_left 4.0
set rail_right [expr {$devices_right + 2.0}]
dict for {net span} $rail_y {
    lassign $span y1 y2
    rect metal3 $rail_left $y1 $rail_right $y2
}
foreach bar $far_bars {
    lassign $bar net bx by to_channel left right
    lassign [dict get $rail_y $net] y1 y2
    set half [expr {($right - $left) / 2.0}]
    rect metal2 [expr {$bx - $half}] [expr {$y1 + 0.2}] [expr {$bx + $half}] $by
    rect via2 [expr {$bx - $half + 0.1}] [expr {$y1 + 0.4}] [expr {$bx + $half - 0.1}] [expr {$y2 - 0.4}]
}

# Risers from the rails to the bottom channel, left of the devices
set riser_x [dict create VREF 7.0 VSS 11.0]
dict for {net rx} $riser_x {
    lassign [dict get $rail_y $net] y1 y2
    rect via3 [expr {$rx - 0.9}] [expr {$y1 + 0.4}] [expr {$rx + 0.9}] [expr {$y2 - 0.4}]
    lappend bottom_far [list $net $rx [expr {($y1 + $y2) / 2.0}]]
}

# Risers from the bottom channel to the divider's top channel, right of the divider
set up_x [dict create VREF [expr {$divider_right + 8.0}] VSS [expr {$divider_right + 11.0}] \
    EN [expr {$divider_right + 14.0}]]
lassign [draw_channel bottom -1.0 -1 $bottom_far $up_x] bottom_outer bottom_tracks
if {$bottom_outer < $row_top + 2.0} {
    error "bottom channel reaches the device row"
}

# Divider switches above the divider's top channel, HALF between them
set switch_bottom [expr {$divider_top + 30.0}]
lassign [dict get $outlines nswitch] outline_x outline_y
set divider_center [expr {($divider_x0 + $divider_right) / 2.0}]
set top_far {}
set half_bars {}
foreach {net offset} [list DA_6 [expr {-($outline_x / 2.0 + 3.0)}] DB_0 [expr {$outline_x / 2.0 + 3.0}]] {
    set sx [expr {$divider_center + $offset}]
    set sy [expr {$switch_bottom + $outline_y / 2.0}]
    lassign [device nswitch $sx $sy [list $net HALF] EN -1 0 [list $net]] bars gate_x gate_net
    via_stack $gate_x $sy 1
    lappend top_far [list EN $gate_x $sy]
    dict for {sign bar} $bars {
        lassign $bar bnet bx by to_channel left right
        if {$to_channel} {
            via_stack $bx $by
            lappend top_far [list $bnet $bx $by]
        } else {
            lappend half_bars $bar
        }
    }
}
lassign [lindex $half_bars 0] net bx by to_channel left
lassign [lindex $half_bars 1] net bx2 by2 to_channel left2 right2
rect metal2 $left [expr {$by - 1.0}] $right2 [expr {$by + 1.0}]
mark HALF metal2 [expr {$divider_center - 0.5}] [expr {$by - 0.5}] [expr {$divider_center + 0.5}] [expr {$by + 0.5}] 1

# Risers reach the top channel from below
dict for {net rx} $up_x {
    set ty [dict get $bottom_tracks $net]
    rect via3 [expr {$rx - 0.3}] [expr {$ty - 0.3}] [expr {$rx + 0.3}] [expr {$ty + 0.3}]
}
lassign [draw_channel divider_top [expr {$divider_top + 0.3}] 1 $top_far $up_x] divider_outer divider_tracks
if {$divider_outer > $switch_bottom - 2.0} {
    error "divider channel reaches the switches"
}
dict for {net rx} $up_x {
    set y1 [dict get $bottom_tracks $net]
    set y2 [dict get $divider_tracks $net]
    rect metal4 [expr {$rx - $riser_half}] [expr {$y1 - 0.5}] [expr {$rx + $riser_half}] [expr {$y2 + 0.5}]
    rect via3 [expr {$rx - 0.3}] [expr {$y2 - 0.3}] [expr {$rx + 0.3}] [expr {$y2 + 0.3}]
}

# String's top channel holds M and the inner string nodes
lassign [draw_channel string_top [expr {$string_top + 0.3}] 1 {} {}] string_outer string_tracks

# Labels: ports, and A and B for the replica benches
proc track_mark {name tracks x {is_port 0}} {
    set ty [dict get $tracks $name]
    mark $name metal3 [expr {$x - 0.4}] [expr {$ty - 0.3}] [expr {$x + 0.4}] [expr {$ty + 0.3}] $is_port
}
foreach net {VREF VSS AVDD} {
    lassign [dict get $rail_y $net] y1 y2
    mark $net metal3 [expr {$rail_left + 0.5}] [expr {$y1 + 0.5}] [expr {$rail_left + 1.5}] [expr {$y2 - 0.5}] 1
}
set first_pin [dict create]
foreach p $bottom_far {
    lassign $p net x
    if {![dict exists $first_pin $net] || $x < [dict get $first_pin $net]} {
        dict set first_pin $net $x
    }
}
foreach p [dict get $pins bottom] {
    lassign $p net x
    if {![dict exists $first_pin $net] || $x < [dict get $first_pin $net]} {
        dict set first_pin $net $x
    }
}
track_mark VS $bottom_tracks [expr {[dict get $first_pin VS] + 1.2}] 1
track_mark EN $bottom_tracks [expr {[dict get $first_pin EN] + 1.2}] 1
foreach net {A B} {
    set x [lindex [lsearch -inline -index 0 $bottom_far $net] 1]
    track_mark $net $bottom_tracks [expr {$x + 1.6}]
}
set m_pin [lindex [lsearch -inline -index 0 [dict get $pins string_top] M] 1]
track_mark M $string_tracks [expr {$m_pin + 1.2}] 1

puts [format "vs_replica: bottom channel %d tracks, string top %d, divider top %d" \
    [dict size $bottom_tracks] [dict size $string_tracks] [dict size $divider_tracks]]

select top cell
lassign [box size] size_x size_y
set width [expr {$size_x * 0.005}]
set height [expr {$size_y * 0.005}]
puts [format "vs_replica: %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
gds write $out_dir/vs_replica.gds
puts "vs_replica: wrote $out_dir/vs_replica.gds"
quit -noprompt
