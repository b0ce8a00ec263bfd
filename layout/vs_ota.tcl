# VS loop amplifier

source layout/lib/channels.tcl

# Geometry in um
set finger_space 0.33
set device_gap 3.0
set track_space 0.8

# Devices: type, finger width, length, fingers, and whether the ring gets
# metal on its left side for a body tap
# Parallel units of the netlist are drawn as one device of their total width.
set sizes [dict create \
    pair {pfet_01v8_lvt 60 12.5 2 1} \
    pair_dummy {pfet_01v8_lvt 60 12.5 1 1} \
    load {nfet_01v8_lvt 32 20 1 0} \
    second {nfet_01v8_lvt 16 20 2 0} \
    mirror_diode {pfet_01v8 40 2 1 0} \
    mirror_tail {pfet_01v8 40 2 2 0} \
    mirror_out {pfet_01v8 40 2 4 0} \
    pinv {pfet_01v8 1 1 1 0} \
    ninv {nfet_01v8 0.5 1 1 0} \
    poff {pfet_01v8 1 1 1 0} \
    nclamp {nfet_01v8 1 1 1 0} \
    nswitch {nfet_01v8 2 0.15 1 0} \
    decouple {cap 30 30} \
    miller {cap 25 25}]

start_cell vs_ota

set cells [dict create]
set outlines [dict create]
dict for {key size} $sizes {
    lassign $size type w l nf ring_metal
    if {$type eq "cap"} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    } else {
        set cell [mos_cell $type $w $l $nf $ring_metal]
    }
    dict set cells $key $cell
    dict set outlines $key [cell_size $cell]
}

# Rows, bottom to top: key, nets per stripe, gate, body (tie to the first
# stripe, a ring tap to AVDD, or the substrate), and the side each net
# leaves on (1 up, -1 down)
# The loads are in common centroid, 3 4 4 3 3 4 4 3. The pair is in common
# centroid over two rows, A B B A above B A A B, with dummies at the row ends.
set rows {
    {
        {ninv {VSS ENB} EN tie {VSS -1 ENB 1} 1}
        {nclamp {VSS X} ENB tie {VSS -1 X 1} 1}
        {nswitch {XC X} EN sub {XC -1 X 1} 1}
        {second {VSS OUT VSS} X tie {VSS -1 OUT 1} 1}
        {pinv {AVDD ENB} EN tie {AVDD -1 ENB 1} 1}
        {poff {AVDD IB} EN tie {AVDD -1 IB 1} 1}
        {mirror_diode {AVDD IB} IB tie {AVDD -1 IB 1} 1}
        {mirror_tail {AVDD P AVDD} IB tie {AVDD -1 P 1} 1}
        {mirror_out {AVDD OUT AVDD OUT AVDD} IB tie {AVDD -1 OUT 1} 1}
    }
    {
        {load {VSS N3_3} Y tie {VSS -1 N3_3 1} 1}
        {load {VSS N4_3} Y tie {VSS -1 N4_3 1} 1}
        {load {N4_2 N4_3} Y sub {N4_3 -1 N4_2 1} 1}
        {load {N3_2 N3_3} Y sub {N3_3 -1 N3_2 1} 1}
        {load {N3_1 N3_2} Y sub {N3_2 -1 N3_1 1} 1}
        {load {N4_1 N4_2} Y sub {N4_2 -1 N4_1 1} 1}
        {load {X N4_1} Y sub {N4_1 -1 X 1} 1}
        {load {Y N3_1} Y sub {N3_1 -1 Y 1} 1}
    }
    {
        {pair_dummy {AVDD AVDD} AVDD tap {AVDD 1} 1}
        {pair {P X P} INP tap {P 1 X -1} 1}
        {pair {P Y P} INN tap {P 1 Y -1} 1}
        {pair {P Y P} INN tap {P 1 Y -1} 1}
        {pair {P X P} INP tap {P 1 X -1} 1}
        {pair_dummy {AVDD AVDD} AVDD tap {AVDD 1} 1}
    }
    {
        {pair_dummy {AVDD AVDD} AVDD tap {AVDD 1} 1}
        {pair {P Y P} INN tap {P -1 Y 1} 1}
        {pair {P X P} INP tap {P -1 X 1} 1}
        {pair {P X P} INP tap {P -1 X 1} 1}
        {pair {P Y P} INN tap {P -1 Y 1} 1}
        {pair_dummy {AVDD AVDD} AVDD tap {AVDD 1} 1}
    }
}

# Capacitor columns: key, count, bottom-plate net, top-plate net
# The generated capacitor brings its bottom plate up to metal4 along its
# right edge, so the top plate leaves to the left and the bottom to the
# right, and the two columns share the OUT riser between them.
set capacitors {
    miller 8 OUT XC
    decouple 8 VSS OUT
}

# Pass 1: x placement
# The loads' row is placed first. Every other row is placed against a row
# already placed beside it, each device moved right until none of its stubs
# into the shared channel meets a stub from the other side.
proc place_row {row row_index neighbour} {
    global outlines device_gap
    set placed {}
    set pins {}
    set x 4.0
    foreach device $row {
        lassign $device key
        lassign [dict get $outlines $key] outline_x outline_y
        set x [expr {$x + $outline_x / 2.0 + 1.5}]
        while 1 {
            set own [row_pins [list [list $x {*}$device]] $row_index]
            if {![stubs_meet $own $neighbour]} {
                break
            }
            set x [expr {$x + 0.5}]
        }
        lappend placed [list $x {*}$device]
        lappend pins {*}$own
        set x [expr {$x + $outline_x / 2.0 + $device_gap}]
    }
    return [list $placed $pins $x]
}

# Stripe positions and bar spans of one device
proc stripes {key x} {
    global sizes finger_space
    lassign [dict get $sizes $key] type w l nf
    set pitch [expr {$l + $finger_space}]
    set span [expr {$nf * $pitch / 2.0}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend xs [expr {$x - $span + $i * $pitch}]
    }
    return $xs
}
proc bar_span {xs} {
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
    if {$right - $left < 1.6} {
        set middle [expr {($left + $right) / 2.0}]
        set left [expr {$middle - 0.8}]
        set right [expr {$middle + 0.8}]
    }
    return [list $left $right]
}

# Pins of a row: {channel net x direction}, direction 1 for a stub up out
# of the row and -1 for one down
proc row_pins {placed row_index} {
    global outlines
    set result {}
    foreach device $placed {
        lassign $device x key nets gate body sides gate_side
        lassign [dict get $outlines $key] outline_x outline_y
        set half_x [expr {$outline_x / 2.0}]
        set groups [dict create]
        foreach xi [stripes $key $x] net $nets {
            dict lappend groups $net $xi
        }
        dict for {net group} $groups {
            set side [dict get $sides $net]
            lassign [bar_span $group] left right
            lappend result [list [expr {$side > 0 ? $row_index + 1 : $row_index}] $net [expr {($left + $right) / 2.0}] $side]
        }
        lappend result [list [expr {$gate_side > 0 ? $row_index + 1 : $row_index}] $gate [expr {$x + $half_x + 1.3}] $gate_side]
        if {$body eq "tap"} {
            lappend result [list [expr {$row_index + 1}] AVDD [expr {$x - $half_x - 0.6}] 1]
        }
    }
    return $result
}
proc stubs_meet {pins others} {
    foreach a $pins {
        lassign $a channel net x direction
        foreach b $others {
            lassign $b channel2 net2 x2 direction2
            if {$channel == $channel2 && $direction != $direction2 && $net ne $net2 \
                    && abs($x - $x2) < 1.8} {
                return 1
            }
        }
    }
    return 0
}
set placements [dict create]
set right_edge 0.0
foreach {row_index against} {1 {} 0 1 2 1 3 2} {
    set neighbour [expr {$against eq "" ? {} : [lindex [dict get $placements $against] 1]}]
    set result [place_row [lindex $rows $row_index] $row_index $neighbour]
    dict set placements $row_index $result
    set right_edge [expr {max($right_edge, [lindex $result 2])}]
}
set row_devices {}
set all_pins {}
for {set r 0} {$r < [llength $rows]} {incr r} {
    lappend row_devices [lindex [dict get $placements $r] 0]
    lappend all_pins {*}[lindex [dict get $placements $r] 1]
}

# Pins per channel: channel r lies below row r, channel r+1 above it
set channel_pins [dict create]
for {set c 0} {$c <= [llength $rows]} {incr c} {
    dict set channel_pins $c {}
}
foreach p $all_pins {
    lassign $p channel net x
    dict lappend channel_pins $channel [list $net $x]
}

# Risers: a net in more than one channel, or on a capacitor, gets a metal4
# riser right of the rows, joining its tracks in every channel
set net_channels [dict create]
dict for {channel list} $channel_pins {
    foreach pin $list {
        set net [lindex $pin 0]
        if {![dict exists $net_channels $net] || [lsearch [dict get $net_channels $net] $channel] < 0} {
            dict lappend net_channels $net $channel
        }
    }
}
set riser_x [dict create]
set x [expr {$right_edge + 4.0}]
dict for {net list} $net_channels {
    if {[llength $list] > 1 || $net in {VSS OUT XC}} {
        dict set riser_x $net $x
        set x [expr {$x + 3.0}]
    }
}

# Capacitor columns right of the risers: top-plate riser on the left,
# bottom-plate riser on the right
# Every track ends at the risers, so no track runs under a plate, and each
# capacitor riser joins its net's riser in metal5 over the columns.
set cap_columns {}
set cap_x [dict create]
set x [expr {$x + 2.0}]
foreach {key count bottom top} $capacitors {
    lassign [dict get $outlines $key] outline_x outline_y
    if {![dict exists $cap_x $top]} {
        dict set cap_x $top $x
        set x [expr {$x + 3.0}]
    }
    set column_x [expr {$x + $outline_x / 2.0 + 1.0}]
    set x [expr {$column_x + $outline_x / 2.0 + 3.0}]
    if {![dict exists $cap_x $bottom]} {
        dict set cap_x $bottom $x
        set x [expr {$x + 3.0}]
    }
    lappend cap_columns [list $key $count $bottom $top $column_x]
}

# Pass 2: vertical placement, channels 1.5 um tracks at 2.5 um pitch
set track_pitch 2.5
set assignments [dict create]
set heights [dict create]
dict for {channel list} $channel_pins {
    set result [assign_tracks $list $riser_x]
    dict set assignments $channel $result
    dict set heights $channel [expr {3.0 + [lindex $result 0] * $track_pitch}]
}
set row_heights {}
foreach placed $row_devices {
    set height 0.0
    foreach device $placed {
        set key [lindex $device 1]
        set height [expr {max($height, [lindex [dict get $outlines $key] 1])}]
    }
    lappend row_heights [expr {$height + 8.0}]
}
set y 0.0
set channel_base [dict create]
set row_center {}
for {set r 0} {$r < [llength $rows]} {incr r} {
    dict set channel_base $r $y
    set y [expr {$y + [dict get $heights $r]}]
    lappend row_center [expr {$y + [lindex $row_heights $r] / 2.0}]
    set y [expr {$y + [lindex $row_heights $r]}]
}
dict set channel_base [llength $rows] $y
set top_y [expr {$y + [dict get $heights [llength $rows]]}]

# Draw the tracks
set track_y [dict create]
dict for {channel result} $assignments {
    lassign $result count assigned
    set base [dict get $channel_base $channel]
    dict for {net info} $assigned {
        lassign $info t x1 x2
        set y1 [expr {$base + 1.5 + $t * $track_pitch}]
        rect metal3 [expr {$x1 - 1.5}] $y1 [expr {$x2 + 1.5}] [expr {$y1 + 1.5}]
        dict set track_y $channel,$net [expr {$y1 + 0.75}]
    }
}

# Metal4 stub from a point to its net's track in a channel
proc stub {channel net x from_y} {
    global track_y
    set ty [dict get $track_y $channel,$net]
    rect metal4 [expr {$x - 0.6}] $from_y [expr {$x + 0.6}] [expr {$ty + ($from_y > $ty ? -0.75 : 0.75)}]
    rect via3 [expr {$x - 0.4}] [expr {$ty - 0.55}] [expr {$x + 0.4}] [expr {$ty + 0.55}]
}

# Devices with stripes strapped to bars, bars and gates stubbed to the channels
set row_index 0
foreach placed $row_devices {
    set y [lindex $row_center $row_index]
    foreach device $placed {
        lassign $device x key nets gate body sides gate_side
        lassign [dict get $sizes $key] type w l nf
        lassign [dict get $outlines $key] outline_x outline_y
        set half_x [expr {$outline_x / 2.0}]
        set half_y [expr {$outline_y / 2.0}]
        place [dict get $cells $key] $x $y
        set xs [stripes $key $x]
        set groups [dict create]
        foreach xi $xs net $nets {
            dict lappend groups $net $xi
        }
        dict for {net group} $groups {
            set side [dict get $sides $net]
            set b1 [expr {$y + $side * ($half_y + 0.5)}]
            set b2 [expr {$b1 + $side * 2.0}]
            foreach xi $group {
                rect metal1 [expr {$xi - 0.13}] [expr {$y - $w/2.0}] [expr {$xi + 0.13}] [expr {$y + $w/2.0}]
                rect via1 [expr {$xi - 0.13}] [expr {$y - $w/2.0 + 0.05}] [expr {$xi + 0.13}] [expr {$y + $w/2.0 - 0.05}]
                rect metal2 [expr {$xi - 0.13}] [expr {$y - $w/2.0}] [expr {$xi + 0.13}] [expr {$y + $w/2.0}]
                rect metal2 [expr {$xi - 0.13}] $y [expr {$xi + 0.13}] $b2
            }
            lassign [bar_span $group] left right
            rect metal2 $left $b1 $right $b2
            set bx [expr {($left + $right) / 2.0}]
            set by [expr {($b1 + $b2) / 2.0}]
            via_stack $bx $by 0 0.5 0.7
            stub [expr {$side > 0 ? $row_index + 1 : $row_index}] $net $bx $by
        }

        # gate bars over the contact rows, joined outside the guard ring
        set span [expr {$nf * ($l + $finger_space) / 2.0}]
        set gate_right [expr {$x + $half_x + 1.8}]
        foreach sign {1 -1} {
            rect metal1 [expr {$x - $span}] [expr {$y + $sign*($w/2.0 + 0.16)}] \
                $gate_right [expr {$y + $sign*($w/2.0 + 0.44)}]
        }
        rect metal1 [expr {$x + $half_x + 0.3}] [expr {$y - $w/2.0 - 0.44}] \
            $gate_right [expr {$y + $w/2.0 + 0.44}]
        set gate_x [expr {$x + $half_x + 1.3}]
        via_stack $gate_x $y 1
        stub [expr {$gate_side > 0 ? $row_index + 1 : $row_index}] $gate $gate_x $y

        # body: first stripe, a tap on the ring's left metal, or the substrate
        if {$body eq "tie"} {
            rect locali [expr {$x - $half_x + 0.2}] [expr {$y - $w/2.0 + 0.1}] \
                [expr {$x - $span}] [expr {$y + $w/2.0 - 0.1}]
        } elseif {$body eq "tap"} {
            set tap_x [expr {$x - $half_x - 0.6}]
            rect metal1 [expr {$x - $half_x - 1.2}] [expr {$y - 1.0}] [expr {$x - $half_x + 0.38}] [expr {$y + 1.0}]
            via_stack $tap_x $y 1
            stub [expr {$row_index + 1}] AVDD $tap_x $y
        }
    }
    incr row_index
}

# Risers join a net's tracks across channels
dict for {net rx} $riser_x {
    set ys {}
    foreach channel [dict keys $channel_pins] {
        if {[dict exists $track_y $channel,$net]} {
            set ty [dict get $track_y $channel,$net]
            lappend ys $ty
            rect via3 [expr {$rx - 0.4}] [expr {$ty - 0.55}] [expr {$rx + 0.4}] [expr {$ty + 0.55}]
        }
    }
    dict set riser_span $net $ys
}

# Capacitor columns from the bottom channel up, each plate strapped in
# metal4 to its riser
set cap_span [dict create]
set cap_bottom 2.0
foreach column $cap_columns {
    lassign $column key count bottom top column_x
    lassign [dict get $sizes $key] type w l
    lassign [dict get $outlines $key] outline_x outline_y
    set y $cap_bottom
    for {set i 0} {$i < $count} {incr i} {
        set cy [expr {$y + $outline_y / 2.0}]
        place [dict get $cells $key] $column_x $cy
        rect metal4 [expr {[dict get $cap_x $top] - 0.6}] [expr {$cy - 2.0}] [expr {$column_x + 2.0}] [expr {$cy + 2.0}]
        rect metal4 [expr {$column_x + $outline_x / 2.0 - 0.3}] [expr {$cy - 2.0}] \
            [expr {[dict get $cap_x $bottom] + 0.6}] [expr {$cy + 2.0}]
        dict lappend cap_span $bottom $cy
        dict lappend cap_span $top $cy
        set y [expr {$y + $outline_y + 2.0}]
    }
}
set cap_top $y
# The riser between the columns is widened into a plate along them, which
# leaves no narrow notch between straps of the two columns.
lassign [lindex $cap_columns 0] key count bottom top left_x
lassign [lindex $cap_columns 1] key2 count2 bottom2 top2 right_x
set left_edge [expr {$left_x + [lindex [dict get $outlines $key] 0] / 2.0 - 0.3}]
set right_edge [expr {$right_x - [lindex [dict get $outlines $key2] 0] / 2.0 - 0.5}]
rect metal4 $left_edge [expr {$cap_bottom - 2.0}] $right_edge [expr {$cap_top + 2.0}]

# Metal5 straps from the capacitor risers to the nets' risers, between
# the first capacitors' straps
set strap_y [expr {$cap_bottom + [lindex [dict get $outlines miller] 1] + 1.0}]
foreach net {XC OUT VSS} {
    set rx [dict get $riser_x $net]
    set cx [dict get $cap_x $net]
    rect metal5 [expr {$rx - 0.8}] [expr {$strap_y - 0.8}] [expr {$cx + 0.8}] [expr {$strap_y + 0.8}]
    foreach vx [list $rx $cx] {
        rect via4 [expr {$vx - 0.7}] [expr {$strap_y - 0.7}] [expr {$vx + 0.7}] [expr {$strap_y + 0.7}]
    }
    dict lappend riser_span $net $strap_y
    dict lappend cap_span $net $strap_y
    set strap_y [expr {$strap_y + 8.0}]
}

dict for {net ys} $riser_span {
    set rx [dict get $riser_x $net]
    rect metal4 [expr {$rx - 0.6}] [expr {[tcl::mathfunc::min {*}$ys] - 2.0}] \
        [expr {$rx + 0.6}] [expr {[tcl::mathfunc::max {*}$ys] + 2.0}]
}
dict for {net ys} $cap_span {
    set rx [dict get $cap_x $net]
    rect metal4 [expr {$rx - 0.6}] [expr {[tcl::mathfunc::min {*}$ys] - 2.0}] \
        [expr {$rx + 0.6}] [expr {[tcl::mathfunc::max {*}$ys] + 2.0}]
}

# Ports on their tracks, and X for probes
foreach net {INP INN OUT IB EN AVDD VSS X} {
    foreach channel [dict keys $channel_pins] {
        if {[dict exists $track_y $channel,$net]} {
            set ty [dict get $track_y $channel,$net]
            lassign [dict get [lindex [dict get $assignments $channel] 1] $net] t x1 x2
            mark $net metal3 [expr {$x1 - 1.2}] [expr {$ty - 0.4}] [expr {$x1 - 0.4}] [expr {$ty + 0.4}] [expr {$net ne "X"}]
            break
        }
    }
}

foreach column $cap_columns {
    puts [format "vs_ota: %s column at x %.2f" [lindex $column 0] [lindex $column 4]]
}
puts [format "vs_ota: %d rows, %d channels, %d risers" [llength $rows] [dict size $channel_pins] [dict size $riser_x]]
finish_cell vs_ota
quit -noprompt
