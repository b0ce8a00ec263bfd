# Channel routing helpers

# Stack of vias from metal2 (or metal1) up to metal4
proc via_stack {x y {from1 0} {half_x 0.3} {half_y 0.3}} {
    if {$from1} {
        rect via1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    rect via2 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    rect via3 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Track assignment, first fit from the left
proc assign_tracks {pins extra} {
    set extents [dict create]
    foreach p $pins {
        lassign $p net x
        if {[dict exists $extents $net]} {
            lassign [dict get $extents $net] a b
            dict set extents $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set extents $net [list $x $x]
        }
    }
    dict for {net x} $extra {
        if {[dict exists $extents $net]} {
            lassign [dict get $extents $net] a b
            dict set extents $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        }
    }
    set order {}
    foreach entry [lsort -real -index 0 [lmap net [dict keys $extents] {
        list [lindex [dict get $extents $net] 0] $net
    }]] {
        lappend order [lindex $entry 1]
    }
    set tracks {}
    set assigned [dict create]
    foreach net $order {
        lassign [dict get $extents $net] x1 x2
        set placed -1
        for {set t 0} {$t < [llength $tracks]} {incr t} {
            set free 1
            foreach other [lindex $tracks $t] {
                lassign [dict get $extents $other] o1 o2
                if {!($x2 + 4.5 <= $o1 || $o2 + 4.5 <= $x1)} {
                    set free 0
                    break
                }
            }
            if {$free} {
                lset tracks $t [concat [lindex $tracks $t] $net]
                set placed $t
                break
            }
        }
        if {$placed < 0} {
            lappend tracks [list $net]
            set placed [expr {[llength $tracks] - 1}]
        }
        dict set assigned $net [list $placed {*}[dict get $extents $net]]
    }
    return [list [llength $tracks] $assigned]
}
