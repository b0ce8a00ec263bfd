# VS replica and half-reference divider

source layout/lib/channels.tcl
source layout/lib/wiring.tcl

set strap_sheet [expr {1.0 / (1.0/[dict get $sheet metal1] + 1.0/[dict get $sheet metal2])}]

# Geometry in um
set column_pitch 6.21
set segment_width 5.73
set string_length 114.87
set divider_length 351.82
set track_space 0.8
set device_gap 6.5
set stripe_pitch 0.48

# The replica current runs through A, B, VREF and VSS, so their tracks are wide.
set wide_nets {A B VREF VSS}
proc track_width {net} {
    global wide_nets
    return [expr {$net in $wide_nets ? 3.0 : 1.0}]
}

# Wiring of the replica fingers, one table per finger
set wiring [dict create prep {} nrep {}]
proc add_ohms {finger part ohms} {
    global wiring
    dict set wiring $finger [concat [dict get $wiring $finger] [list $part $ohms]]
}

# Generate the device cells
# The replica fingers use the ladder's finger width: three 30 um PMOS fingers
# make one 90 um finger, two 13.5 um NMOS fingers one 27 um finger.
set string_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
    w $segment_width l $string_length guard 0 nx 1]
set divider_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
    w $segment_width l $divider_length guard 0 nx 1]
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
    dict set cells $key [mos_cell {*}$size]
}

start_cell vs_replica

set outlines [dict create]
dict for {key cell} $cells {
    dict set outlines $key [cell_size $cell]
}
lassign [cell_size $string_cell] check string_height
lassign [cell_size $divider_cell] check divider_height

proc column_x {x0 column} {
    global column_pitch segment_width
    return [expr {$x0 + $column * $column_pitch + $segment_width / 2.0}]
}

# Head metal of a segment, from its centre: inner and outer edge
proc head {length} {
    return [list [expr {$length / 2.0 - 0.025}] [expr {$length / 2.0 + 2.02}]]
}

# String: three rows of seventeen places, dummy columns at the row ends and a
# dummy at the centre place
# The halves (a and b) have the same centroid in x and y: most places pair with
# the place mirrored through the centre, and three pairs are split between the
# halves so that each half holds 25 units.
set string_pattern {
    {b a b a b a b b a a b a b a b a b}
    {a b a b a b a a - b a b a b a b a}
    {b a b a b a b a b a b a b a b a b}
}
set string_columns 19
set centre 9
set sums [dict create a {0 0 0} b {0 0 0}]
for {set r 0} {$r < 3} {incr r} {
    for {set c 1} {$c <= 17} {incr c} {
        set half [lindex $string_pattern $r [expr {$c - 1}]]
        if {$half eq "-"} {
            continue
        }
        lassign [dict get $sums $half] n sx sy
        dict set sums $half [list [expr {$n + 1}] [expr {$sx + $c}] [expr {$sy + $r}]]
    }
}
if {[dict get $sums a] ne [dict get $sums b]} {
    error "string halves differ: [dict get $sums a] against [dict get $sums b]"
}

# Stages: each half's places in order of row, then distance from the centre
# column, five units a stage. Half a runs from A (stage 0) to M, half b from B
# (stage 0) to M, so A and B sit in the bottom row beside the fingers.
set nodes [dict create \
    a {A SA_1 SA_2 SA_3 SA_4 M} \
    b {B SB_4 SB_3 SB_2 SB_1 M}]
set places [dict create a {} b {}]
for {set r 0} {$r < 3} {incr r} {
    for {set c 1} {$c <= 17} {incr c} {
        set half [lindex $string_pattern $r [expr {$c - 1}]]
        if {$half ne "-"} {
            dict lappend places $half [list $r [expr {abs($c - $centre)}] $c]
        }
    }
}
# A node faces channel r (below row r) when its index is even and the row is
# even, so that every node sits in channels of one parity.
set units [dict create]
foreach half {a b} {
    set order [lsort -integer -index 0 [lsort -integer -index 1 [lsort -integer -index 2 [dict get $places $half]]]]
    set index 0
    foreach place $order {
        lassign $place r distance c
        set stage [expr {$index / 5}]
        set here [lindex [dict get $nodes $half] $stage]
        set next [lindex [dict get $nodes $half] [expr {$stage + 1}]]
        if {($stage % 2 == 0) == ($r % 2 == 0)} {
            dict set units $r,$c [list $here $next]
        } else {
            dict set units $r,$c [list $next $here]
        }
        incr index
    }
}

# Divider: twelve places, halves a b b a a b b a a b b a
# Half a runs from VREF at the left end to DA_6, half b from DB_0 at the right
# end to VSS, so both switch ends sit at the right end. Node j of either half
# faces the bottom channel when j is even.
set divider_pattern {a b b a a b b a a b b a}
set divider_nodes [dict create \
    a {VREF DA_1 DA_2 DA_3 DA_4 DA_5 DA_6} \
    b {DB_0 DB_1 DB_2 DB_3 DB_4 DB_5 VSS}]
set divider_units [lrepeat 12 {}]
foreach half {a b} direction {increasing decreasing} {
    set k 0
    foreach place [lsort -integer -$direction [lsearch -all -exact $divider_pattern $half]] {
        set here [lindex [dict get $divider_nodes $half] $k]
        set next [lindex [dict get $divider_nodes $half] [expr {$k + 1}]]
        lset divider_units $place [expr {$k % 2 ? [list $next $here] : [list $here $next]}]
        incr k
    }
}

puts [format "vs_replica: string 3 rows of %d columns, divider row %d units" \
    $string_columns [llength $divider_units]]

# Columns: string at the left, divider beside it
set divider_x0 [expr {[column_x 0 [expr {$string_columns - 1}]] + $segment_width / 2.0 + 6.0}]
set divider_columns [expr {[llength $divider_units] + 2}]
set right_edge [expr {[column_x $divider_x0 [expr {$divider_columns - 1}]] + $segment_width / 2.0}]

# Channel pins: {net x kind detail}, kind "above" for a head of the row
# above the channel, "below" for a head of the row below, "far" for a metal4
# stub from a device below (detail is its start)
set pins [dict create 0 {} 1 {} 2 {} 3 {} top {}]
proc pin {channel net x kind {detail {}}} {
    global pins
    dict lappend pins $channel [list $net $x $kind $detail]
}

# String heads: row r sits between channels r and r+1
for {set r 0} {$r < 3} {incr r} {
    for {set c 0} {$c < $string_columns} {incr c} {
        set x [column_x 0 $c]
        if {[dict exists $units $r,$c]} {
            lassign [dict get $units $r,$c] low high
            pin $r $low $x above
            pin [expr {$r + 1}] $high $x below
        } else {
            pin $r VSS $x above
        }
    }
}

# Divider heads: bottom channel shared with the string, top channel its own
for {set c 0} {$c < $divider_columns} {incr c} {
    set x [column_x $divider_x0 $c]
    if {$c == 0 || $c == $divider_columns - 1} {
        pin 0 VSS $x above
    } else {
        lassign [lindex $divider_units [expr {$c - 1}]] bottom top
        pin 0 $bottom $x above
        pin top $top $x below
    }
}

# Devices
# A device's stripes alternate source and drain. Each stripe is strapped in
# metal1 and metal2 and joins a metal2 plate past its end: nets bound for the
# channel on the channel side, the others on the far side.
# A plate wider than 3 um keeps 0.28 um from the other net's stripe ends,
# and so does the stretch of stripe within 0.28 um of the plate.
set finger_space 0.33
set plate_gap 0.6
proc device {key x y nets gate tie channel_nets} {
    global cells sizes outlines finger_space plate_gap
    lassign [dict get $outlines $key] outline_x outline_y
    set half_x [expr {$outline_x / 2.0}]
    set half_y [expr {$outline_y / 2.0}]
    lassign [dict get $sizes $key] type w l nf
    set pitch [expr {$l + $finger_space}]
    set span [expr {$nf * $pitch / 2.0}]
    place [dict get $cells $key] $x $y

    # stripe positions and current shares, each finger carrying 1/nf
    set groups [dict create]
    for {set i 0} {$i <= $nf} {incr i} {
        set share [expr {(($i > 0) + ($i < $nf)) / double($nf)}]
        dict lappend groups [lindex $nets $i] [list [expr {$x - $span + $i * $pitch}] $share]
    }
    set plates {}
    dict for {net stripes} $groups {
        set to_channel [expr {$net in $channel_nets}]
        set sign [expr {$to_channel ? 1 : -1}]
        set b1 [expr {$y + $sign * ($w / 2.0 + $plate_gap)}]
        if {[dict size $groups] == 1} {
            # a dummy's stripes are one net: one plate over them all
            set b1 [expr {$y - $sign * $w / 2.0}]
        }
        set b2 [expr {$y + $sign * ($half_y + 3.5)}]
        set xs [lmap stripe $stripes {lindex $stripe 0}]
        foreach xi $xs {
            rect metal1 [expr {$xi - 0.13}] [expr {$y - $w/2.0}] [expr {$xi + 0.13}] [expr {$y + $w/2.0}]
            rect via1 [expr {$xi - 0.13}] [expr {$y - $w/2.0 + 0.05}] [expr {$xi + 0.13}] [expr {$y + $w/2.0 - 0.05}]
            rect metal2 [expr {$xi - 0.13}] [expr {$y - $w/2.0}] [expr {$xi + 0.13}] [expr {$y + $w/2.0}]
            rect metal2 [expr {$xi - 0.13}] $y [expr {$xi + 0.13}] $b1
        }
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
        if {$right - $left < 4.0} {
            set middle [expr {($left + $right) / 2.0}]
            set left [expr {$middle - 2.0}]
            set right [expr {$middle + 2.0}]
        }
        rect metal2 $left $b1 $right $b2
        lappend plates [dict create net $net to_channel $to_channel left $left right $right \
            b1 $b1 b2 $b2 stripes $stripes x [expr {($left + $right) / 2.0}] \
            y [expr {$b2 - $sign * 1.5}]]
    }

    # gate bars over the contact rows, joined outside the guard ring
    set gate_right [expr {$x + $half_x + 2.8}]
    foreach sign {1 -1} {
        rect metal1 [expr {$x - $span}] [expr {$y + $sign*($w/2.0 + 0.16)}] \
            $gate_right [expr {$y + $sign*($w/2.0 + 0.44)}]
    }
    rect metal1 [expr {$x + $half_x + 0.3}] [expr {$y - $w/2.0 - 0.44}] \
        $gate_right [expr {$y + $w/2.0 + 0.44}]
    set gate_x [expr {$x + $half_x + 2.3}]
    via_stack $gate_x $y 1
    pin 0 $gate $gate_x far $y

    # body tied to the first stripe in local interconnect
    if {$tie} {
        rect locali [expr {$x - $half_x + 0.2}] [expr {$y - $w/2.0 + 0.1}] \
            [expr {$x - $span}] [expr {$y + $w/2.0 - 0.1}]
    }
    return $plates
}

# Resistance of a device's stripes and plate for one net, current entering
# or leaving at (x, y) on the plate
# A stripe gathers its current along its length, so it counts a third of its
# resistance; each stripe is weighted by the square of its share.
proc plate_ohms {key plate x y} {
    global sizes strap_sheet sheet plate_gap
    lassign [dict get $sizes $key] type w
    set stripe [expr {$strap_sheet * $w / 0.26 / 3.0 + [dict get $sheet metal2] * $plate_gap / 0.26}]
    set width [expr {[dict get $plate right] - [dict get $plate left]}]
    set height [expr {abs([dict get $plate b2] - [dict get $plate b1])}]
    set ohms [sheet_ohms metal2 [expr {$y - [dict get $plate b1]}] $width]
    foreach s [dict get $plate stripes] {
        lassign $s xi share
        set ohms [expr {$ohms + $share * $share * ($stripe + [sheet_ohms metal2 [expr {$xi - $x}] $height])}]
    }
    return $ohms
}

# Device row under the bottom channel: the inverter, the replica fingers
# with their dummies, and the divider switches under the divider's right end
proc mean_x {net} {
    global pins
    set xs {}
    foreach p [dict get $pins 0] {
        lassign $p name x kind
        if {$name eq $net && $kind eq "above"} {
            lappend xs $x
        }
    }
    return [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
}
set channel_nets {A B ENB DA_6 DB_0}
set group {
    pdummy {VREF VREF} VREF 1
    prep {VREF A VREF A} ENB 1
    pdummy {VREF VREF} VREF 1
    ndummy {VSS VSS} VSS 1
    nrep {VSS B VSS} VS 1
    ndummy {VSS VSS} VSS 1
}
set width 0.0
foreach {key nets gate tie} $group {
    set width [expr {$width + [lindex [dict get $outlines $key] 0] + $device_gap}]
}
set x [expr {([mean_x A] + [mean_x B]) / 2.0 - ($width - $device_gap) / 2.0}]
set inverter {
    pinv {AVDD ENB} EN 1
    ninv {VSS ENB} EN 1
}
set x_inverter [expr {$x - 2.0 * $device_gap - [lindex [dict get $outlines pinv] 0] - [lindex [dict get $outlines ninv] 0]}]
set switch_x [expr {([column_x $divider_x0 11] + [column_x $divider_x0 12]) / 2.0}]
set switches [list \
    [expr {$switch_x - 3.5}] nswitch {DA_6 HALF} EN 0 \
    [expr {$switch_x + 3.5}] nswitch {DB_0 HALF} EN 0]

set row_top -3.0
set placed [dict create]
proc place_device {key x nets gate tie} {
    global outlines row_top channel_nets placed
    lassign [dict get $outlines $key] outline_x outline_y
    set y [expr {$row_top - $outline_y / 2.0 - 3.5}]
    set plates [device $key $x $y $nets $gate $tie $channel_nets]
    dict lappend placed $key [dict create x $x y $y plates $plates]
    return $plates
}
set all_plates {}
foreach {key nets gate tie} $group {
    lassign [dict get $outlines $key] outline_x
    set x [expr {$x + $outline_x / 2.0}]
    lappend all_plates {*}[place_device $key $x $nets $gate $tie]
    set x [expr {$x + $outline_x / 2.0 + $device_gap}]
}
set x $x_inverter
foreach {key nets gate tie} $inverter {
    lassign [dict get $outlines $key] outline_x
    set x [expr {$x + $outline_x / 2.0}]
    lappend all_plates {*}[place_device $key $x $nets $gate $tie]
    set x [expr {$x + $outline_x / 2.0 + $device_gap}]
}
set half_plates {}
foreach {x key nets gate tie} $switches {
    foreach plate [place_device $key $x $nets $gate $tie] {
        if {[dict get $plate net] eq "HALF"} {
            lappend half_plates $plate
        } else {
            lappend all_plates $plate
        }
    }
}

# Plates bound for the channel: via stack and a metal4 stub
# The replica's own plates get wide stubs, as their current is budgeted.
set stub_half [dict create A 2.0 B 2.0]
foreach plate $all_plates {
    if {![dict get $plate to_channel]} {
        continue
    }
    set net [dict get $plate net]
    set half [expr {[dict exists $stub_half $net] ? [dict get $stub_half $net] : 0.6}]
    via_stack [dict get $plate x] [dict get $plate y] 0 [expr {$half - 0.1}] 1.2
    pin 0 $net [dict get $plate x] far [dict get $plate y]
}

# HALF joins the two switches' far plates
lassign [lmap plate $half_plates {dict get $plate left}] left1 left2
lassign [lmap plate $half_plates {dict get $plate right}] right1 right2
set half_y [dict get [lindex $half_plates 0] y]
rect metal2 [expr {min($left1, $left2)}] [expr {$half_y - 1.0}] [expr {max($right1, $right2)}] [expr {$half_y + 1.0}]
mark HALF metal2 [expr {$switch_x - 0.5}] [expr {$half_y - 0.5}] [expr {$switch_x + 0.5}] [expr {$half_y + 0.5}] 1

# Rails below the devices: VREF, VSS and AVDD
set lowest 0.0
foreach plate [concat $all_plates $half_plates] {
    set lowest [expr {min($lowest, [dict get $plate b2])}]
}
set rail_y [dict create]
set y [expr {$lowest - 2.0}]
foreach net {VREF VSS AVDD} {
    dict set rail_y $net [list [expr {$y - 3.0}] $y]
    set y [expr {$y - 4.0}]
}
dict for {net span} $rail_y {
    lassign $span y1 y2
    rect metal3 0.0 $y1 $right_edge $y2
}
set drops [dict create]
foreach plate $all_plates {
    if {[dict get $plate to_channel]} {
        continue
    }
    set net [dict get $plate net]
    lassign [dict get $rail_y $net] y1 y2
    set left [dict get $plate left]
    set right [dict get $plate right]
    rect metal2 $left [expr {$y1 + 0.2}] $right [dict get $plate b2]
    rect via2 [expr {$left + 0.1}] [expr {$y1 + 0.4}] [expr {$right - 0.1}] [expr {$y2 - 0.4}]
}

# Junctions: each finger's source plate reaches left into the gap beside
# the finger, where the divider's end and the port meet it, so that only the
# finger's own current runs from there to the finger
set junction_x [dict create]
foreach {key net} {prep VREF nrep VSS} {
    set device [lindex [dict get $placed $key] 0]
    lassign [dict get $outlines $key] outline_x
    set jx [expr {[dict get $device x] - $outline_x / 2.0 - 1.8}]
    dict set junction_x $net $jx
    foreach plate [dict get $device plates] {
        if {[dict get $plate net] eq $net} {
            set jy [dict get $plate y]
            rect metal2 [expr {$jx - 0.8}] [dict get $plate b1] [dict get $plate left] [dict get $plate b2]
        }
    }
    via_stack $jx $jy 0 0.4 1.2
    pin 0 $net $jx far $jy
    mark $net metal2 [expr {$jx - 0.3}] [expr {$jy - 1.0}] [expr {$jx + 0.3}] [expr {$jy + 1.0}] 1
}

# Risers: a string net in more than one channel gets a metal4 riser over the
# rows, clear of the device stubs, at the free place nearest its pins
set net_channels [dict create]
set net_xs [dict create]
set far_xs {}
foreach channel {0 1 2 3} {
    foreach p [dict get $pins $channel] {
        lassign $p net x kind
        if {$kind eq "far"} {
            lappend far_xs $x
        }
        if {![dict exists $net_channels $net] || $channel ni [dict get $net_channels $net]} {
            dict lappend net_channels $net $channel
        }
        dict lappend net_xs $net $x
    }
}
set riser_x [dict create]
set taken {}
dict for {net list} $net_channels {
    if {[llength $list] < 2} {
        continue
    }
    set xs [dict get $net_xs $net]
    set want [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    set best {}
    for {set rx 3.0} {$rx < [column_x 0 [expr {$string_columns - 1}]]} {set rx [expr {$rx + 2.5}]} {
        set clear 1
        foreach other [concat $far_xs $taken] {
            if {abs($other - $rx) < 3.0} {
                set clear 0
                break
            }
        }
        if {$clear && ($best eq "" || abs($rx - $want) < abs($best - $want))} {
            set best $rx
        }
    }
    if {$best eq ""} {
        error "no place for the riser of $net"
    }
    dict set riser_x $net $best
    lappend taken $best
}

# Plan the channels: tracks and heights
set plans [dict create]
set heights [dict create]
dict for {channel list} $pins {
    set extra [dict create]
    dict for {net rx} $riser_x {
        if {$channel in [dict get $net_channels $net]} {
            dict set extra $net $rx
        }
    }
    lassign [assign_tracks $list $extra 5.5] count assigned
    set widths [lrepeat $count 0.0]
    dict for {net info} $assigned {
        set t [lindex $info 0]
        lset widths $t [expr {max([lindex $widths $t], [track_width $net])}]
    }
    dict set plans $channel [list $assigned $widths]
    dict set heights $channel [expr {3.0 + [tcl::mathop::+ {*}$widths] + ($count - 1) * $track_space}]
}

# Rows and channels bottom to top
set base [dict create 0 0.0]
set row_yc {}
set y [dict get $heights 0]
set divider_yc [expr {$y + $divider_height / 2.0}]
dict set base top [expr {$y + $divider_height}]
for {set r 0} {$r < 3} {incr r} {
    lappend row_yc [expr {$y + $string_height / 2.0}]
    set y [expr {$y + $string_height}]
    dict set base [expr {$r + 1}] $y
    set y [expr {$y + [dict get $heights [expr {$r + 1}]]}]
}

# Place the segments, dummies shorted in metal1
lassign [head $string_length] string_inner string_outer
lassign [head $divider_length] divider_inner divider_outer
for {set r 0} {$r < 3} {incr r} {
    set yc [lindex $row_yc $r]
    for {set c 0} {$c < $string_columns} {incr c} {
        set x [column_x 0 $c]
        place $string_cell $x $yc
        if {![dict exists $units $r,$c]} {
            rect metal1 [expr {$x - 1.0}] [expr {$yc - $string_outer}] [expr {$x + 1.0}] [expr {$yc + $string_outer}]
        }
    }
}
for {set c 0} {$c < $divider_columns} {incr c} {
    set x [column_x $divider_x0 $c]
    place $divider_cell $x $divider_yc
    if {$c == 0 || $c == $divider_columns - 1} {
        rect metal1 [expr {$x - 1.0}] [expr {$divider_yc - $divider_outer}] [expr {$x + 1.0}] [expr {$divider_yc + $divider_outer}]
    }
}

# Head of the segment above or below a channel at x: {y_yc inner outer}
proc head_of {channel x kind} {
    global row_yc divider_yc divider_x0 string_inner string_outer divider_inner divider_outer
    if {$x > $divider_x0} {
        return [list $divider_yc $divider_inner $divider_outer]
    }
    set row [expr {$kind eq "above" ? $channel : $channel - 1}]
    return [list [lindex $row_yc $row] $string_inner $string_outer]
}

# Draw the channels: metal3 tracks, metal2 stubs from the heads, metal4
# stubs from the devices
# Where heads meet a channel from both sides, the stubs from below sit left
# of the column centre and those from above right of it.
set track_y [dict create]
set track_half [dict create]
set near_stub [dict create]
dict for {channel plan} $plans {
    lassign $plan assigned widths
    set starts {}
    set y [expr {[dict get $base $channel] + 1.5}]
    foreach width $widths {
        lappend starts $y
        set y [expr {$y + $width + $track_space}]
    }
    dict for {net info} $assigned {
        lassign $info t x1 x2
        set width [track_width $net]
        set y1 [lindex $starts $t]
        rect metal3 [expr {$x1 - 2.2}] $y1 [expr {$x2 + 2.2}] [expr {$y1 + $width}]
        dict set track_y $channel,$net [expr {$y1 + $width / 2.0}]
        dict set track_half $channel,$net [expr {$width / 2.0}]
    }
    set shared [expr {$channel in {1 2}}]
    foreach p [dict get $pins $channel] {
        lassign $p net x kind detail
        set ty [dict get $track_y $channel,$net]
        set th [dict get $track_half $channel,$net]
        if {$kind eq "far"} {
            set half [expr {[dict exists $stub_half $net] ? [dict get $stub_half $net] : 0.6}]
            rect metal4 [expr {$x - $half}] $detail [expr {$x + $half}] [expr {$ty + $th - 0.1}]
            rect via3 [expr {$x - $half + 0.1}] [expr {$ty - $th + 0.2}] [expr {$x + $half - 0.1}] [expr {$ty + $th - 0.2}]
            continue
        }
        lassign [head_of $channel $x $kind] yc inner outer
        if {$shared} {
            set sx [expr {$kind eq "above" ? $x + 1.45 : $x - 1.45}]
            set half 1.1
        } else {
            set sx $x
            set half 2.0
        }
        if {$kind eq "above"} {
            set h1 [expr {$yc - $outer + 0.3}]
            set h2 [expr {$yc - $inner - 0.3}]
            rect metal2 [expr {$sx - $half}] [expr {$ty - $th}] [expr {$sx + $half}] $h2
        } else {
            set h1 [expr {$yc + $inner + 0.3}]
            set h2 [expr {$yc + $outer - 0.3}]
            rect metal2 [expr {$sx - $half}] $h1 [expr {$sx + $half}] [expr {$ty + $th}]
        }
        rect via1 [expr {$sx - $half}] $h1 [expr {$sx + $half}] $h2
        rect via2 [expr {$sx - $half + 0.1}] [expr {$ty - $th + 0.1}] [expr {$sx + $half - 0.1}] [expr {$ty + $th - 0.1}]
        dict lappend near_stub $channel,$net [list $sx $half [expr {abs(($h1 + $h2) / 2.0 - $ty)}] [expr {abs($h2 - $h1)}]]
    }
}
dict for {net rx} $riser_x {
    set ys {}
    foreach channel [dict get $net_channels $net] {
        set ty [dict get $track_y $channel,$net]
        lappend ys $ty
        rect via3 [expr {$rx - 0.3}] [expr {$ty - 0.3}] [expr {$rx + 0.3}] [expr {$ty + 0.3}]
    }
    rect metal4 [expr {$rx - 0.6}] [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] \
        [expr {$rx + 0.6}] [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
}

# Labels: ports, and A and B for the replica benches
proc track_mark {channel net x {is_port 0}} {
    global track_y
    set ty [dict get $track_y $channel,$net]
    mark $net metal3 [expr {$x - 0.4}] [expr {$ty - 0.3}] [expr {$x + 0.4}] [expr {$ty + 0.3}] $is_port
}
lassign [dict get $rail_y AVDD] y1 y2
mark AVDD metal3 0.6 [expr {$y1 + 0.5}] 1.4 [expr {$y2 - 0.5}] 1
foreach {net is_port} {VS 1 EN 1 A 0 B 0} {
    set x [lindex [lsearch -inline -index 0 [lsearch -all -inline -index 2 [dict get $pins 0] far] $net] 1]
    track_mark 0 $net [expr {$x + 2.0}] $is_port
}
set m_channel [lindex [dict get $net_channels M] 0]
set m_pin [lsearch -inline -index 0 [dict get $pins $m_channel] M]
track_mark $m_channel M [expr {[lindex $m_pin 1] + 3.0}] 1

puts [format "vs_replica: tracks in channels 0 to 3 and top: %s" \
    [join [lmap channel {0 1 2 3 top} {llength [lindex [dict get $plans $channel] 1]}] " "]]
puts [format "vs_replica: %d risers" [dict size $riser_x]]

# Replica finger wiring, from the junction with the divider's end through
# the finger to the string's five units
# Along a track, each stretch counts with the square of the share of the
# current that crosses it.
proc track_ohms {channel net tap} {
    global near_stub track_half
    set th [dict get $track_half $channel,$net]
    set stubs [dict get $near_stub $channel,$net]
    set n [llength $stubs]
    set xs [lsort -real [concat [lmap s $stubs {lindex $s 0}] [list $tap]]]
    set ohms 0.0
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set p [lindex $xs $i]
        set q [lindex $xs [expr {$i + 1}]]
        set beyond 0
        foreach s $stubs {
            set sx [lindex $s 0]
            if {($q <= $tap && $sx <= $p) || ($p >= $tap && $sx >= $q)} {
                incr beyond
            }
        }
        set ohms [expr {$ohms + [sheet_ohms metal3 [expr {$q - $p}] [expr {2 * $th}]] * pow(double($beyond) / $n, 2)}]
    }
    set stub_ohms 0.0
    foreach s $stubs {
        lassign $s sx half distance via1_height
        set each [expr {[via_ohms via2 [expr {2*$half - 0.2}] [expr {2*$th - 0.2}]] \
            + [sheet_ohms metal2 $distance [expr {2*$half}]] \
            + [via_ohms via1 [expr {2*$half}] $via1_height]}]
        set stub_ohms [expr {$stub_ohms + $each / ($n * $n)}]
    }
    return [list $ohms $stub_ohms]
}

foreach {key source drain} {prep VREF A nrep VSS B} {
    set device [lindex [dict get $placed $key] 0]
    foreach plate [dict get $device plates] {
        dict set plate_of [dict get $plate net] $plate
    }

    # source: plate and stripes from the junction
    set plate [dict get $plate_of $source]
    add_ohms $key source [plate_ohms $key $plate [dict get $junction_x $source] [dict get $plate y]]

    # drain: stripes and plate, via stack, stub, track and the units' stubs
    set plate [dict get $plate_of $drain]
    set px [dict get $plate x]
    set py [dict get $plate y]
    set half [dict get $stub_half $drain]
    set ty [dict get $track_y 0,$drain]
    set th [dict get $track_half 0,$drain]
    add_ohms $key drain [plate_ohms $key $plate $px $py]
    add_ohms $key plate_vias [expr {[via_ohms via2 [expr {2*$half - 0.2}] 2.4] + [via_ohms via3 [expr {2*$half - 0.2}] 2.4]}]
    add_ohms $key stub [sheet_ohms metal4 [expr {$ty - $py}] [expr {2*$half}]]
    add_ohms $key track_via [via_ohms via3 [expr {2*$half - 0.2}] [expr {2*$th - 0.4}]]
    lassign [track_ohms 0 $drain $px] along stubs
    add_ohms $key track $along
    add_ohms $key unit_stubs $stubs
}

# Check each finger against a finger of the ladder's switches
# The ladder's estimate for a whole switch of ten fingers, times ten
set ladder_finger [dict create \
    prep [expr {10 * 2 * $strap_sheet * 30 / 0.26 / 3.0 / (30 / 2.0)}] \
    nrep [expr {10 * 2 * $strap_sheet * 13.5 / 0.26 / 3.0 / (20 / 2.0)}]]
set failures 0
dict for {key parts} $wiring {
    set total 0.0
    set line {}
    foreach {part ohms} $parts {
        set total [expr {$total + $ohms}]
        lappend line [format "%s %.3f" $part $ohms]
    }
    set reference [dict get $ladder_finger $key]
    set verdict [expr {abs($total - $reference) <= 1.0 ? "ok" : "FAIL"}]
    if {$verdict ne "ok"} {
        incr failures
    }
    puts [format "vs_replica: %s finger %.3f ohm against the ladder's %.3f ohm: %+.3f ohm %s" \
        $key $total $reference [expr {$total - $reference}] $verdict]
    puts "vs_replica: $key parts: [join $line {, }]"
}
if {$failures} {
    puts "vs_replica: wiring check failed on $failures fingers"
    quit -noprompt
}
puts "vs_replica: wiring check passed"

finish_cell vs_replica
quit -noprompt
