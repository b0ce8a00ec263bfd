# Offset trim current DAC

set out_dir build/layout
set cell_dir $out_dir/trim_dac_cells
file mkdir $out_dir
file delete -force $cell_dir
file mkdir $cell_dir
addpath $cell_dir

# Routing geometry in um
set device_gap 2.5
set strap_half 0.13
set bar_height 0.5
set stub_half 0.2
set track_width 0.5
set track_pitch 1.0
set channel_margin 1.2
set trunk_width 0.6
set trunk_pitch 1.5

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1,$x2)}]]um [on_grid [expr {min($y1,$y2)}]]um \
        [on_grid [expr {max($x1,$x2)}]]um [on_grid [expr {max($y1,$y2)}]]um
    paint $layer
}

proc place {cell x y} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
}

proc mark {name layer x1 y1 x2 y2 {is_port 0}} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $layer
    if {$is_port} {
        port make
    }
    select clear
}

# Read a generated cell back from its saved .mag as rectangles per layer in um
proc shapes {cell} {
    global cell_dir
    load $cell
    save $cell_dir/$cell
    set handle [open $cell_dir/$cell.mag]
    set layers [dict create]
    set layer ""
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1*0.005}] [expr {$y1*0.005}] \
                [expr {$x2*0.005}] [expr {$y2*0.005}]]
        }
    }
    close $handle
    return $layers
}

proc union {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc outline {layers} {
    set all {}
    dict for {layer rects} $layers {
        if {$layer ne "checkpaint"} {
            set all [concat $all $rects]
        }
    }
    return [union $all]
}

# Unit array: 11 rows of 21 pfet_01v8 units of 1 um by 8 um
# Groups: reference diode 71, bits 0 to 6, the fixed 32 into FB, one dummy.
# Bit 0 takes the centre. The other units go out in point-symmetric pairs,
# nearest the centre first, each pair to the group furthest behind its
# share, so every group has its centroid at the centre and spans the array.
set array_rows 11
set array_columns 21
set centre_row [expr {$array_rows / 2}]
set centre_column [expr {$array_columns / 2}]
# Quotas in pairs; the odd reference unit pairs with the dummy (REF_DUMMY).
set quota [dict create REF 35 D1 1 D2 2 D3 4 D4 8 D5 16 D6 32 DF 16 REF_DUMMY 1]
set given [dict create]
dict for {group count} $quota {
    dict set given $group 0
}
set pairs {}
for {set r 0} {$r < $array_rows} {incr r} {
    for {set c 0} {$c < $array_columns} {incr c} {
        set index [expr {$r * $array_columns + $c}]
        set mirror [expr {($array_rows - 1 - $r) * $array_columns + ($array_columns - 1 - $c)}]
        if {$index < $mirror} {
            set distance [expr {hypot(($r - $centre_row) * 1.4, $c - $centre_column)}]
            lappend pairs [list $distance $r $c]
        }
    }
}
set unit_group [dict create "$centre_row,$centre_column" D0]
foreach pair [lsort -real -index 0 $pairs] {
    lassign $pair distance r c
    set best ""
    dict for {group count} $quota {
        if {[dict get $given $group] >= $count} {
            continue
        }
        set share [expr {double([dict get $given $group]) / $count}]
        if {$best eq "" || $share < $best_share} {
            set best $group
            set best_share $share
        }
    }
    dict incr given $best
    set mirror "[expr {$array_rows - 1 - $r}],[expr {$array_columns - 1 - $c}]"
    if {$best eq "REF_DUMMY"} {
        dict set unit_group "$r,$c" REF
        dict set unit_group $mirror DUMMY
    } else {
        dict set unit_group "$r,$c" $best
        dict set unit_group $mirror $best
    }
}
set counts [dict create]
dict for {position group} $unit_group {
    dict incr counts $group
}
foreach {group expected} {REF 71 D0 1 D1 2 D2 4 D3 8 D4 16 D5 32 D6 64 DF 32 DUMMY 1} {
    if {![dict exists $counts $group] || [dict get $counts $group] != $expected} {
        error "array holds [dict get $counts $group] units of $group, expected $expected"
    }
}

# Device table: name, generator, w per finger, l, fingers, then the nets on
# the odd stripes (up), the even stripes (down), the gate and the body
set mos {}
set rows {}
set row {}
foreach {name up down gate} {
    XOFFN OFFB VSS OFF
} {
    lappend mos $name nfet_01v8 0.65 0.15 1 $up $down $gate VSS
    lappend row $name
}
for {set b 0} {$b < 7} {incr b} {
    lappend mos NNA$b nfet_01v8 0.65 0.15 1 G$b S$b T$b VSS
    lappend mos NNB$b nfet_01v8 0.65 0.15 1 S$b VSS OFFB VSS
    lappend mos IN$b nfet_01v8 0.65 0.15 1 H$b VSS G$b VSS
    lappend row NNA$b NNB$b IN$b
}
lappend rows $row
set row {OFFP}
lappend mos OFFP pfet_01v8 1 0.35 1 OFFB AVDD OFF AVDD
for {set b 0} {$b < 7} {incr b} {
    lappend mos NPA$b pfet_01v8 1 0.35 1 G$b AVDD T$b AVDD
    lappend mos NPB$b pfet_01v8 1 0.35 1 G$b AVDD OFFB AVDD
    lappend mos IP$b pfet_01v8 1 0.35 1 H$b AVDD G$b AVDD
    lappend row NPA$b NPB$b IP$b
}
lappend rows $row
set row {OFB}
lappend mos OFB pfet_01v8 1 0.5 1 IB AVDD EN AVDD
for {set b 0} {$b < 7} {incr b} {
    lappend mos ST$b pfet_01v8_lvt 1 0.5 1 TAP D$b G$b AVDD
    lappend mos SD$b pfet_01v8_lvt 1 0.5 1 VSS D$b H$b AVDD
    lappend row ST$b SD$b
}
lappend mos SFB pfet_01v8_lvt 1 0.5 1 FB DF OFF AVDD
lappend mos SFD pfet_01v8_lvt 1 0.5 1 VSS DF OFFB AVDD
lappend row SFB SFD
lappend rows $row
for {set r 0} {$r < $array_rows} {incr r} {
    set row {}
    for {set c 0} {$c < $array_columns} {incr c} {
        set group [dict get $unit_group "$r,$c"]
        set name U${r}_$c
        switch $group {
            REF {lappend mos $name pfet_01v8 1 8 1 IB AVDD IB AVDD}
            DUMMY {lappend mos $name pfet_01v8 1 8 1 AVDD AVDD AVDD AVDD}
            default {lappend mos $name pfet_01v8 1 8 1 $group AVDD IB AVDD}
        }
        lappend row $name
    }
    lappend rows $row
}

cellname create trim_dac
load trim_dac
snap internal

# Generate every device and read back its terminals
# A terminal is {net side x1 x2 y layer}: side up or down, the x range where
# its stub may leave, and the y where the stub starts.
set item [dict create]
set made [dict create]
foreach {name kind w l nf up down gate body} $mos {
    if {![dict exists $made $kind,$w,$l,$nf]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind w $w l $l nf $nf \
            guard 1 topc 1 botc 0 viagl 100 viagr 0 viagt 0 viagb 0 full_metal 1]
        dict set made $kind,$w,$l,$nf [list $cell [shapes $cell]]
    }
    lassign [dict get $made $kind,$w,$l,$nf] cell layers
    set contact [expr {[string match p* $kind] ? "pdiffc" : "ndiffc"}]
    set stripes [lsort -real -index 0 [lmap r [dict get $layers $contact] {
        lassign $r a b c d
        list [expr {($a + $c) / 2.0}] $b $d
    }]]
    set pads [lmap r [dict get $layers polycont] {
        lassign $r a b c d
        if {$b < 0} continue
        set r
    }]
    set first_x [lindex $stripes 0 0]
    set ring [union [lmap r [dict get $layers metal1] {
        lassign $r a b c d
        if {$c > $first_x - 0.2} continue
        set r
    }]]
    dict set item $name [dict create type mos cell $cell outline [outline $layers] \
        stripes $stripes pads [union $pads] ring $ring up $up down $down gate $gate body $body]
}
load trim_dac

# Place the rows, heights first, centred on x = 0
set row_x [dict create]
set row_height {}
foreach row $rows {
    set width 0
    set height 0
    foreach name $row {
        lassign [dict get $item $name outline] x1 y1 x2 y2
        set width [expr {$width + ($x2 - $x1) + $device_gap}]
        set height [expr {max($height, $y2 - $y1)}]
    }
    lappend row_height [expr {$height + 2 * (0.6 + $bar_height + 0.6)}]
    set x [expr {-$width / 2.0}]
    foreach name $row {
        lassign [dict get $item $name outline] x1 y1 x2 y2
        dict set row_x $name [expr {$x - $x1}]
        set x [expr {$x + ($x2 - $x1) + $device_gap}]
    }
}

# Terminals of one item at its place, relative to the row's centre line
proc terminals {name x} {
    global item strap_half bar_height stub_half device_gap
    set info [dict get $item $name]
    set result {}
    switch [dict get $info type] {
        mos {
            set stripes [dict get $info stripes]
            lassign [dict get $info outline] o1 p1 o2 p2
            set top -1e9
            set bottom 1e9
            foreach s $stripes {
                set top [expr {max($top, [lindex $s 2])}]
                set bottom [expr {min($bottom, [lindex $s 1])}]
            }
            lassign [dict get $info pads] g1 h1 g2 h2
            set up_bar [expr {max($h2, $p2) + 0.6}]
            set down_bar [expr {$p1 - 0.6}]
            set odd {}
            set even {}
            for {set i 0} {$i < [llength $stripes]} {incr i} {
                if {$i % 2} {
                    lappend odd [lindex $stripes $i 0]
                } else {
                    lappend even [lindex $stripes $i 0]
                }
            }
            lappend result [list [dict get $info up] up \
                [expr {$x + [lindex $odd 0] - $strap_half + $stub_half}] \
                [expr {$x + [lindex $odd end] + $strap_half - $stub_half}] \
                [expr {$up_bar + $bar_height}] metal2]
            set middle [expr {$x + ([lindex $even 0] + [lindex $even end]) / 2.0}]
            lappend result [list [dict get $info down] down $middle $middle \
                [expr {$down_bar - $bar_height / 2.0}] metal4]
            lappend result [list [dict get $info gate] up [expr {$x + $o2 + 0.5}] \
                [expr {$x + $o2 + $device_gap - 0.5}] [expr {($h1 + $h2) / 2.0}] metal2 gate]
            lassign [dict get $info ring] r1 s1 r2 s2
            set ring_x [expr {$x + ($r1 + $r2) / 2.0}]
            lappend result [list [dict get $info body] up $ring_x $ring_x [expr {$s2 - 0.5}] metal2]
        }
    }
    return $result
}

# Stub positions per channel: channel k lies above row k
# Stubs leaving downward are fixed; upward stubs take the first free place
# in their range.
set stubs [dict create]
set row_count [llength $rows]
for {set k 0} {$k <= $row_count} {incr k} {
    dict set stubs $k {}
}
for {set k 0} {$k < $row_count} {incr k} {
    foreach name [lindex $rows $k] {
        foreach t [terminals $name [dict get $row_x $name]] {
            lassign $t net side x1 x2 y layer
            if {$side eq "down"} {
                dict lappend stubs $k [list $net $x1 $y $k $layer [dict get $item $name type]]
            }
        }
    }
}
set tab_x [dict create]
for {set k 0} {$k < $row_count} {incr k} {
    set channel [expr {$k + 1}]
    foreach name [lindex $rows $k] {
        foreach t [terminals $name [dict get $row_x $name]] {
            lassign $t net side x1 x2 y layer
            if {$side ne "up"} {
                continue
            }
            if {$x1 > $x2} {
                set x1 [expr {($x1 + $x2) / 2.0}]
                set x2 $x1
            }
            set chosen ""
            for {set x $x1} {$x <= $x2 + 0.001} {set x [expr {$x + 0.05}]} {
                set free 1
                foreach other [dict get $stubs $channel] {
                    if {[lindex $other 4] eq $layer && abs([lindex $other 1] - $x) < 1.0} {
                        set free 0
                        break
                    }
                }
                if {$free} {
                    set chosen $x
                    break
                }
            }
            if {$chosen eq ""} {
                error "no room for the stub of $name ($net) in channel $channel"
            }
            dict lappend stubs $channel [list $net $chosen $y $k $layer [dict get $item $name type]]
            if {[lindex $t 6] eq "gate"} {
                dict set tab_x $name $chosen
            }
        }
    }
}

# Nets per channel, and the nets that need a trunk
set net_channels [dict create]
dict for {channel list} $stubs {
    foreach s $list {
        set net [lindex $s 0]
        if {![dict exists $net_channels $net] || [lsearch -exact [dict get $net_channels $net] $channel] < 0} {
            dict lappend net_channels $net $channel
        }
    }
}
set right_edge -1e9
dict for {name x} $row_x {
    lassign [dict get $item $name outline] x1 y1 x2 y2
    set right_edge [expr {max($right_edge, $x + $x2 + $device_gap)}]
}
set trunk_nets [lsort [dict keys [dict filter $net_channels script {net list} {expr {[llength $list] > 1}}]]]
set trunk_x [dict create]
set index 0
foreach net $trunk_nets {
    dict set trunk_x $net [expr {$right_edge + 1.0 + $index * $trunk_pitch}]
    incr index
}

# Tracks per channel, first fit from the left
set track_of [dict create]
set channel_tracks [dict create]
dict for {channel list} $stubs {
    set spans [dict create]
    foreach s $list {
        lassign $s net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    dict for {net span} $spans {
        lassign $span a b
        if {[dict exists $trunk_x $net]} {
            set b [dict get $trunk_x $net]
        }
        dict set spans $net [list [expr {$a - 0.5}] [expr {$b + 0.5}]]
    }
    set order [lsort -command {apply {{p q} {
        upvar 1 spans spans
        expr {[lindex [dict get $spans $p] 0] < [lindex [dict get $spans $q] 0] ? -1 : 1}
    }}} [dict keys $spans]]
    set tracks {}
    foreach net $order {
        lassign [dict get $spans $net] a b
        set placed 0
        for {set t 0} {$t < [llength $tracks]} {incr t} {
            set fits 1
            foreach other [lindex $tracks $t] {
                lassign [dict get $spans $other] c d
                if {!($b + 0.6 <= $c || $d + 0.6 <= $a)} {
                    set fits 0
                    break
                }
            }
            if {$fits} {
                lset tracks $t [concat [lindex $tracks $t] $net]
                dict set track_of $channel,$net [list $t $a $b]
                set placed 1
                break
            }
        }
        if {!$placed} {
            dict set track_of $channel,$net [list [llength $tracks] $a $b]
            lappend tracks [list $net]
        }
    }
    dict set channel_tracks $channel [llength $tracks]
}

# Row and channel heights from the bottom
set row_y {}
set channel_y [dict create]
set y 0.0
dict set channel_y 0 [list $y [dict get $channel_tracks 0]]
set y [expr {$y + 2 * $channel_margin + [dict get $channel_tracks 0] * $track_pitch}]
for {set k 0} {$k < $row_count} {incr k} {
    set height [lindex $row_height $k]
    lappend row_y [expr {$y + $height / 2.0}]
    set y [expr {$y + $height}]
    set channel [expr {$k + 1}]
    dict set channel_y $channel [list $y [dict get $channel_tracks $channel]]
    set y [expr {$y + 2 * $channel_margin + [dict get $channel_tracks $channel] * $track_pitch}]
}
set top_edge $y

proc track_y {channel track} {
    global channel_y channel_margin track_pitch track_width
    lassign [dict get $channel_y $channel] base count
    return [expr {$base + $channel_margin + $track * $track_pitch + $track_width / 2.0}]
}

# Devices and their own straps
for {set k 0} {$k < $row_count} {incr k} {
    set yc [lindex $row_y $k]
    foreach name [lindex $rows $k] {
        set x [dict get $row_x $name]
        set info [dict get $item $name]
        place [dict get $info cell] $x $yc
        if {[dict get $info type] ne "mos"} {
            continue
        }

        # drain straps up to a bar, source straps down to a bar
        set stripes [dict get $info stripes]
        lassign [dict get $info outline] o1 p1 o2 p2
        lassign [dict get $info pads] g1 h1 g2 h2
        set up_bar [expr {$yc + max($h2, $p2) + 0.6}]
        set down_bar [expr {$yc + $p1 - 0.6}]
        set odd {}
        set even {}
        set index 0
        foreach s $stripes {
            lassign $s sx sy1 sy2
            set sx [expr {$x + $sx}]
            set sy1 [expr {$yc + $sy1}]
            set sy2 [expr {$yc + $sy2}]
            rect metal1 [expr {$sx - $strap_half}] [expr {$sy1 - 0.06}] [expr {$sx + $strap_half}] [expr {$sy2 + 0.06}]
            rect via1 [expr {$sx - $strap_half}] [expr {$sy1 + 0.05}] [expr {$sx + $strap_half}] [expr {$sy2 - 0.05}]
            if {$index % 2} {
                rect metal2 [expr {$sx - $strap_half}] $sy1 [expr {$sx + $strap_half}] [expr {$up_bar + $bar_height}]
                lappend odd $sx
            } else {
                rect metal2 [expr {$sx - $strap_half}] [expr {$down_bar - $bar_height}] [expr {$sx + $strap_half}] $sy2
                lappend even $sx
            }
            incr index
        }
        rect metal2 [expr {[lindex $odd 0] - $strap_half}] $up_bar [expr {[lindex $odd end] + $strap_half}] \
            [expr {$up_bar + $bar_height}]
        rect metal2 [expr {[lindex $even 0] - $strap_half}] [expr {$down_bar - $bar_height}] \
            [expr {[lindex $even end] + $strap_half}] $down_bar

        # gate bar over the top contacts, out to a tab in the gap
        set tab [dict get $tab_x $name]
        rect metal1 [expr {$x + $g1}] [expr {$yc + $h1 - 0.03}] [expr {$tab + 0.25}] [expr {$yc + $h2 + 0.03}]
        set gy [expr {$yc + ($h1 + $h2) / 2.0}]
        rect metal1 [expr {$tab - 0.25}] [expr {$gy - 0.25}] [expr {$tab + 0.25}] [expr {$gy + 0.25}]
        rect via1 [expr {$tab - 0.2}] [expr {$gy - 0.2}] [expr {$tab + 0.2}] [expr {$gy + 0.2}]

        # body contact on the ring's left side
        lassign [dict get $info ring] r1 s1 r2 s2
        set rx [expr {$x + ($r1 + $r2) / 2.0}]
        set ry [expr {$yc + $s2 - 0.5}]
        rect metal1 [expr {$rx - 0.2}] [expr {$ry - 0.25}] [expr {$rx + 0.2}] [expr {$ry + 0.25}]
        rect via1 [expr {$rx - 0.2}] [expr {$ry - 0.2}] [expr {$rx + 0.2}] [expr {$ry + 0.2}]
    }
}

# Stubs, tracks, vias
set drawn_tracks [dict create]
dict for {channel list} $stubs {
    foreach s $list {
        lassign $s net x y k layer type
        set yc [lindex $row_y $k]
        set ys [expr {$yc + $y}]
        lassign [dict get $track_of $channel,$net] t
        set yt [track_y $channel $t]
        set half [expr {$track_width / 2.0}]
        if {$layer eq "metal2"} {
            if {$type eq "res"} {
                rect via1 [expr {$x - $stub_half}] [expr {$ys - $stub_half}] [expr {$x + $stub_half}] [expr {$ys + $stub_half}]
            }
            rect metal2 [expr {$x - $stub_half}] [expr {min($ys, $yt - $half)}] [expr {$x + $stub_half}] [expr {max($ys, $yt + $half)}]
            rect via2 [expr {$x - $stub_half}] [expr {$yt - $half}] [expr {$x + $stub_half}] [expr {$yt + $half}]
        } else {
            # drop from metal1 or metal2 to metal4 in steps of 0.6 um
            if {$type eq "res"} {
                rect via1 [expr {$x - $stub_half}] [expr {$ys - $stub_half}] [expr {$x + $stub_half}] [expr {$ys + $stub_half}]
                rect metal2 [expr {$x - 0.3}] [expr {$ys - 0.9}] [expr {$x + 0.3}] [expr {$ys + 0.3}]
                set ys [expr {$ys - 0.6}]
            }
            if {$type ne "cap"} {
                rect via2 [expr {$x - $stub_half}] [expr {$ys - $stub_half}] [expr {$x + $stub_half}] [expr {$ys + $stub_half}]
                rect metal3 [expr {$x - 0.3}] [expr {$ys - 0.9}] [expr {$x + 0.3}] [expr {$ys + 0.3}]
                set ys [expr {$ys - 0.6}]
                rect via3 [expr {$x - $stub_half}] [expr {$ys - $stub_half}] [expr {$x + $stub_half}] [expr {$ys + $stub_half}]
            }
            rect metal4 [expr {$x - 0.3}] [expr {min($ys, $yt - $half)}] [expr {$x + 0.3}] [expr {max($ys + 0.3, $yt + $half)}]
            rect via3 [expr {$x - $stub_half}] [expr {$yt - $stub_half}] [expr {$x + $stub_half}] [expr {$yt + $stub_half}]
        }
    }
}
dict for {key value} $track_of {
    lassign [split $key ,] channel net
    lassign $value t a b
    set yt [track_y $channel $t]
    rect metal3 $a [expr {$yt - $track_width / 2.0}] $b [expr {$yt + $track_width / 2.0}]
    dict lappend drawn_tracks $net [list $channel $yt $a]
}

# Trunks between channels
foreach net $trunk_nets {
    set x [dict get $trunk_x $net]
    set ys [lmap t [dict get $drawn_tracks $net] {lindex $t 1}]
    set half [expr {$trunk_width / 2.0}]
    rect metal4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$x + $half}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    foreach yt $ys {
        rect via3 [expr {$x - $half}] [expr {$yt - 0.25}] [expr {$x + $half}] [expr {$yt + 0.25}]
    }
}

# Port labels on the first track of each port net
foreach net {T0 T1 T2 T3 T4 T5 T6 OFF TAP FB IB EN AVDD VSS} {
    if {![dict exists $drawn_tracks $net]} {
        error "port $net has no track"
    }
    lassign [lindex [dict get $drawn_tracks $net] 0] channel yt a
    mark $net metal3 [expr {$a + 0.1}] [expr {$yt - 0.2}] [expr {$a + 0.5}] [expr {$yt + 0.2}] 1
}

select top cell
lassign [box size] size_x size_y
puts [format "trim_dac: %d rows, %d trunks, %.2f x %.2f um" $row_count [llength $trunk_nets] \
    [expr {$size_x * 0.005}] [expr {$size_y * 0.005}]]
gds write $out_dir/trim_dac.gds
puts "trim_dac: wrote $out_dir/trim_dac.gds"
quit -noprompt
