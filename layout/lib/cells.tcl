# Generated cells read back as rectangles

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

# Terminals of a transistor at x: the straps of its odd and even stripes, its
# gate and its body ring
proc mos_terminals {info x} {
    global strap_half bar_height stub_half device_gap
    set result {}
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
    return $result
}

# Generate the transistors of a device table into the global item dict, one
# cell for each distinct size
proc add_transistors {table} {
    upvar #0 item item
    set made [dict create]
    foreach {name kind w l nf up down gate body} $table {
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
}
