# Place device rows and their channel stubs
# Needs rows, item, device_gap and bar_height of the script that sources it,
# and the terminals proc; places, device name to x of its origin, may fix
# devices, and a row with none fixed is packed and centred on x = 0.

if {![info exists places]} {
    set places {}
}

# First place on the 50 nm steps from x1 to x2 that keeps 1 um from every taken place
proc first_free {x1 x2 taken} {
    for {set x $x1} {$x <= $x2} {set x [expr {$x + 0.05}]} {
        set free 1
        foreach other $taken {
            if {abs($other - $x) < 1.0} {
                set free 0
                break
            }
        }
        if {$free} {
            return $x
        }
    }
    return ""
}

# Place the rows, heights first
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
        if {[dict exists $places $name]} {
            dict set row_x $name [dict get $places $name]
        } else {
            dict set row_x $name [expr {$x - $x1}]
        }
        set x [expr {$x + ($x2 - $x1) + $device_gap}]
    }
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
            set taken {}
            foreach other [dict get $stubs $channel] {
                if {[lindex $other 4] eq $layer} {
                    lappend taken [lindex $other 1]
                }
            }
            set chosen [first_free $x1 [expr {$x2 + 0.001}] $taken]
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
