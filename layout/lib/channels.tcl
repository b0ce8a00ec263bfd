# Channel routing helpers

# Output folder and drawing helpers
set out_dir build/layout
file mkdir $out_dir
source layout/lib/draw.tcl

# Start a top cell on the internal grid
proc start_cell {name} {
    cellname create $name
    load $name
    snap internal
}

# Generate a MOSFET with its guard ring, gate contacts top and bottom
proc mos_cell {type w l nf {ring_metal 0}} {
    set via_left [expr {$ring_metal ? 100 : 0}]
    return [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $w l $l nf $nf guard 1 topc 1 botc 1 viagl $via_left viagr 0 viagt 0 viagb 0]
}

# Print the top cell's size and area, then write the GDS last
proc finish_cell {name} {
    global out_dir
    select top cell
    lassign [box size] size_x size_y
    set width [expr {$size_x * 0.005}]
    set height [expr {$size_y * 0.005}]
    puts [format "%s: %.2f x %.2f um, %.0f um2" $name $width $height [expr {$width * $height}]]
    gds write $out_dir/$name.gds
    puts "$name: wrote $out_dir/$name.gds"
}

# Stack of vias from metal2 (or metal1) up to metal4
proc via_stack {x y {from1 0} {half_x 0.3} {half_y 0.3}} {
    if {$from1} {
        rect via1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    rect via2 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    rect via3 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Track assignment, first fit from the left, nets on one track at least gap
# apart between their outermost pins
proc assign_tracks {pins extra {gap 4.5}} {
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
                if {!($x2 + $gap <= $o1 || $o2 + $gap <= $x1)} {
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
