# Rows of small devices routed over channels, trunks inside the outline
# Needs block, ports, rows (bottom first) and the item dict of the script
# that sources it, and may set these before it:
#   places      device name to x of its origin; unset, a row is packed and centred
#   rails       nets drawn as wide tracks from the left edge to the right edge
#   edge_pins   net to top or bottom: the net's port is a metal4 pin on that edge
#   flip        1 turns the drawn cell upside down before it is written
#   budgets     net to the most resistance in ohm: from the drains to the pin
#               for an edge pin, else every piece of the net in series
# Unlike route_rows.tcl, trunks run on metal4 over the devices wherever no
# metal4 stub of a device is near, so the outline is no wider than its rows.

foreach {name value} {places {} rails {} edge_pins {} flip 0 budgets {}} {
    if {![info exists $name]} {
        set $name $value
    }
}
set rail_width 1.0
set rail_pitch 1.6
source layout/lib/wiring.tcl
set via_ohms [dict create via1 4.5 via2 3.41 via3 3.41]

# Terminals of one transistor at its place, relative to the row's centre line
proc terminals {name x} {
    global item
    return [mos_terminals [dict get $item $name] $x]
}

source layout/lib/place_rows.tcl

# Outline: a margin on the left, the last gate tab's track on the right
set left_edge 1e9
set right_edge -1e9
dict for {name x} $row_x {
    lassign [dict get $item $name outline] x1 y1 x2 y2
    set left_edge [expr {min($left_edge, $x + $x1 - 1.0)}]
    set right_edge [expr {max($right_edge, $x + $x2 + $device_gap + 0.5)}]
}

# Nets per channel; a net in two channels or with an edge pin needs a trunk
set net_channels [dict create]
set metal4_x {}
dict for {channel list} $stubs {
    foreach s $list {
        lassign $s net x y k layer
        if {$layer eq "metal4"} {
            lappend metal4_x $x
        }
        if {![dict exists $net_channels $net] || [lsearch -exact [dict get $net_channels $net] $channel] < 0} {
            dict lappend net_channels $net $channel
        }
    }
}
set trunk_nets [lsort [dict keys [dict filter $net_channels script {net list} {
    expr {[llength $list] > 1 || [dict exists $edge_pins $net]}
}]]]

# Trunks at the first places clear of every metal4 stub and of each other
set trunk_x [dict create]
set taken {}
foreach net $trunk_nets {
    set chosen [first_free [expr {$left_edge + 0.5}] [expr {$right_edge - 0.5}] [concat $metal4_x $taken]]
    if {$chosen eq ""} {
        error "no room for the trunk of $net"
    }
    dict set trunk_x $net $chosen
    lappend taken $chosen
}

# Tracks per channel: rails first, then first fit from the left
set track_of [dict create]
set channel_tracks [dict create]
set channel_rails [dict create]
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
            set a [expr {min($a, [dict get $trunk_x $net])}]
            set b [expr {max($b, [dict get $trunk_x $net])}]
        }
        dict set spans $net [list [expr {$a - 0.5}] [expr {$b + 0.5}]]
    }
    set tracks {}
    set rail_count 0
    foreach net $rails {
        if {[dict exists $spans $net]} {
            dict set spans $net [list $left_edge $right_edge]
            dict set track_of $channel,$net [list [llength $tracks] $left_edge $right_edge]
            lappend tracks [list $net]
            incr rail_count
        }
    }
    set order [lsort -command {apply {{p q} {
        upvar 1 spans spans
        expr {[lindex [dict get $spans $p] 0] < [lindex [dict get $spans $q] 0] ? -1 : 1}
    }}} [dict keys $spans]]
    foreach net $order {
        if {[lsearch -exact $rails $net] >= 0} {
            continue
        }
        lassign [dict get $spans $net] a b
        set placed 0
        for {set t $rail_count} {$t < [llength $tracks]} {incr t} {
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
    dict set channel_rails $channel $rail_count
}

# Row and channel heights from the bottom
proc channel_height {channel} {
    global channel_tracks channel_rails channel_margin track_pitch rail_pitch
    set count [dict get $channel_tracks $channel]
    set rail_count [dict get $channel_rails $channel]
    return [expr {2 * $channel_margin + $rail_count * $rail_pitch + ($count - $rail_count) * $track_pitch}]
}
set row_y {}
set channel_y [dict create]
set y 0.0
dict set channel_y 0 $y
set y [expr {$y + [channel_height 0]}]
for {set k 0} {$k < $row_count} {incr k} {
    set height [lindex $row_height $k]
    lappend row_y [expr {$y + $height / 2.0}]
    set y [expr {$y + $height}]
    set channel [expr {$k + 1}]
    dict set channel_y $channel $y
    set y [expr {$y + [channel_height $channel]}]
}
set top_edge $y

proc track_y {channel track} {
    global channel_y channel_rails channel_margin track_pitch track_width rail_pitch rail_width
    set base [expr {[dict get $channel_y $channel] + $channel_margin}]
    set rail_count [dict get $channel_rails $channel]
    if {$track < $rail_count} {
        return [expr {$base + $track * $rail_pitch + $rail_width / 2.0}]
    }
    return [expr {$base + $rail_count * $rail_pitch + ($track - $rail_count) * $track_pitch + $track_width / 2.0}]
}

# Devices and their own straps
for {set k 0} {$k < $row_count} {incr k} {
    set yc [lindex $row_y $k]
    foreach name [lindex $rows $k] {
        set x [dict get $row_x $name]
        set info [dict get $item $name]
        place [dict get $info cell] $x $yc

        # drain straps up to a bar, source straps down to a bar
        # A stripe of a narrow device is shorter than a via, so its via is
        # centred at the least size and its metal1 grows to cover it.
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
            set via_bottom [expr {$sy1 + 0.05}]
            set via_top [expr {$sy2 - 0.05}]
            if {$via_top - $via_bottom < 0.26} {
                set middle [expr {($sy1 + $sy2) / 2.0}]
                set via_bottom [expr {$middle - 0.13}]
                set via_top [expr {$middle + 0.13}]
            }
            rect metal1 [expr {$sx - $strap_half}] [expr {min($sy1, $via_bottom) - 0.06}] \
                [expr {$sx + $strap_half}] [expr {max($sy2, $via_top) + 0.06}]
            rect via1 [expr {$sx - $strap_half}] $via_bottom [expr {$sx + $strap_half}] $via_top
            if {$index % 2} {
                rect metal2 [expr {$sx - $strap_half}] [expr {min($sy1, $via_bottom - 0.06)}] [expr {$sx + $strap_half}] [expr {$up_bar + $bar_height}]
                lappend odd $sx
            } else {
                rect metal2 [expr {$sx - $strap_half}] [expr {$down_bar - $bar_height}] [expr {$sx + $strap_half}] [expr {max($sy2, $via_top + 0.06)}]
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

# Wiring resistance of the drains' stubs, of every track, and of each net
# with every piece in series
set drain_ohms [dict create]
set track_ohms [dict create]
set series_ohms [dict create]
proc add_ohms {net ohms} {
    global series_ohms
    dict set series_ohms $net [expr {([dict exists $series_ohms $net] ? [dict get $series_ohms $net] : 0.0) + $ohms}]
}

# Stubs, tracks, vias
set drawn_tracks [dict create]
dict for {channel list} $stubs {
    foreach s $list {
        lassign $s net x y k layer
        set yc [lindex $row_y $k]
        set ys [expr {$yc + $y}]
        lassign [dict get $track_of $channel,$net] t
        set yt [track_y $channel $t]
        set half [expr {$track_width / 2.0}]
        if {$layer eq "metal2"} {
            rect metal2 [expr {$x - $stub_half}] [expr {min($ys, $yt - $half)}] [expr {$x + $stub_half}] [expr {max($ys, $yt + $half)}]
            rect via2 [expr {$x - $stub_half}] [expr {$yt - $half}] [expr {$x + $stub_half}] [expr {$yt + $half}]
            add_ohms $net [expr {[sheet_ohms metal2 [expr {$yt - $ys}] [expr {2 * $stub_half}]] + [dict get $via_ohms via2]}]
        } else {
            # drop from metal2 to metal4 in steps of 0.6 um
            rect via2 [expr {$x - $stub_half}] [expr {$ys - $stub_half}] [expr {$x + $stub_half}] [expr {$ys + $stub_half}]
            rect metal3 [expr {$x - 0.3}] [expr {$ys - 0.9}] [expr {$x + 0.3}] [expr {$ys + 0.3}]
            set ys [expr {$ys - 0.6}]
            rect via3 [expr {$x - $stub_half}] [expr {$ys - $stub_half}] [expr {$x + $stub_half}] [expr {$ys + $stub_half}]
            rect metal4 [expr {$x - 0.3}] [expr {min($ys, $yt - $half)}] [expr {$x + 0.3}] [expr {max($ys + 0.3, $yt + $half)}]
            rect via3 [expr {$x - $stub_half}] [expr {$yt - $stub_half}] [expr {$x + $stub_half}] [expr {$yt + $stub_half}]
            set ohms [expr {[sheet_ohms metal4 [expr {$ys - $yt}] 0.6] + [dict get $via_ohms via2] \
                + 2 * [dict get $via_ohms via3]}]
            add_ohms $net $ohms
            if {![dict exists $drain_ohms $channel,$net] || $ohms > [dict get $drain_ohms $channel,$net]} {
                dict set drain_ohms $channel,$net $ohms
            }
        }
    }
}
set rail_ohms [dict create]
dict for {key value} $track_of {
    lassign [split $key ,] channel net
    lassign $value t a b
    set yt [track_y $channel $t]
    set width [expr {[lsearch -exact $rails $net] >= 0 ? $rail_width : $track_width}]
    rect metal3 $a [expr {$yt - $width / 2.0}] $b [expr {$yt + $width / 2.0}]
    dict lappend drawn_tracks $net [list $channel $yt $a]
    if {[lsearch -exact $rails $net] >= 0} {
        dict lappend rail_ohms $net [sheet_ohms metal3 [expr {$b - $a}] $width]
    } else {
        dict set track_ohms $channel,$net [sheet_ohms metal3 [expr {$b - $a}] $width]
        add_ohms $net [sheet_ohms metal3 [expr {$b - $a}] $width]
    }
}

# Trunks between channels, and out to an edge pin
set pin_box [dict create]
set wiring [dict create]
foreach net $trunk_nets {
    set x [dict get $trunk_x $net]
    set ys [lmap t [dict get $drawn_tracks $net] {lindex $t 1}]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    set half [expr {$trunk_width / 2.0}]
    if {[dict exists $edge_pins $net]} {
        set edge [dict get $edge_pins $net]
        if {$flip} {
            set edge [expr {$edge eq "top" ? "bottom" : "top"}]
        }
        if {$edge eq "top"} {
            set high $top_edge
            dict set pin_box $net [list [expr {$x - $half}] [expr {$high - 0.6}] [expr {$x + $half}] $high]
        } else {
            set low 0.0
            dict set pin_box $net [list [expr {$x - $half}] $low [expr {$x + $half}] [expr {$low + 0.6}]]
        }
    }
    rect metal4 [expr {$x - $half}] $low [expr {$x + $half}] $high
    foreach yt $ys {
        rect via3 [expr {$x - $half}] [expr {$yt - 0.25}] [expr {$x + $half}] [expr {$yt + 0.25}]
    }
    add_ohms $net [expr {[sheet_ohms metal4 [expr {$high - $low}] $trunk_width] \
        + [llength $ys] * [dict get $via_ohms via3]}]
    if {[dict exists $pin_box $net]} {
        set pin_y [expr {$edge eq "top" ? $high : $low}]
        foreach t [dict get $drawn_tracks $net] {
            lassign $t channel yt
            if {[dict exists $drain_ohms $channel,$net]} {
                set ohms [expr {[dict get $drain_ohms $channel,$net] + [dict get $track_ohms $channel,$net] \
                    + [dict get $via_ohms via3] + [sheet_ohms metal4 [expr {$pin_y - $yt}] $trunk_width]}]
                if {![dict exists $wiring $net] || $ohms > [dict get $wiring $net]} {
                    dict set wiring $net $ohms
                }
            }
        }
    }
}

# Port labels on the edge pin, or else on the first track of the net
foreach net $ports {
    if {[dict exists $pin_box $net]} {
        mark $net metal4 {*}[dict get $pin_box $net] 1
        continue
    }
    if {![dict exists $drawn_tracks $net]} {
        error "port $net has no track"
    }
    lassign [lindex [dict get $drawn_tracks $net] 0] channel yt a
    mark $net metal3 [expr {$a + 0.1}] [expr {$yt - 0.2}] [expr {$a + 0.5}] [expr {$yt + 0.2}] 1
}

# Check the wiring budgets, then turn the cell over if asked
foreach net [lsort [dict keys $rail_ohms]] {
    set conductance 0.0
    foreach ohms [dict get $rail_ohms $net] {
        set conductance [expr {$conductance + 1.0 / $ohms}]
    }
    puts [format "$block: rail %s, %d tracks of %.1f um, %.3f ohm edge to edge" $net \
        [llength [dict get $rail_ohms $net]] $rail_width [expr {1.0 / $conductance}]]
}
set over {}
dict for {net limit} $budgets {
    if {[dict exists $edge_pins $net]} {
        if {![dict exists $wiring $net]} {
            error "budgeted net $net has no path from a drain to its edge pin"
        }
        set ohms [dict get $wiring $net]
        set path "from its drains to its pin"
    } else {
        if {![dict exists $series_ohms $net]} {
            error "budgeted net $net has no wiring"
        }
        set ohms [dict get $series_ohms $net]
        set path "with every piece in series"
    }
    puts [format "$block: net %s %s %.2f ohm, budget %.2f ohm" $net $path $ohms $limit]
    if {$ohms > $limit} {
        lappend over $net
    }
}
if {[llength $over]} {
    error "wiring over budget: $over"
}
if {$flip} {
    box [on_grid $left_edge]um 0um [on_grid $right_edge]um [on_grid $top_edge]um
    select area
    upsidedown
    select clear
}

select top cell
lassign [box size] size_x size_y
puts [format "$block: %d rows, %d trunks, %.2f x %.2f um" $row_count [llength $trunk_nets] \
    [expr {$size_x * 0.005}] [expr {$size_y * 0.005}]]
gds write $out_dir/$block.gds
puts "$block: wrote $out_dir/$block.gds"
quit -noprompt
