# Drawing helpers on the 5 nm grid

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1,$x2)}]]um [on_grid [expr {min($y1,$y2)}]]um \
        [on_grid [expr {max($x1,$x2)}]]um [on_grid [expr {max($y1,$y2)}]]um
    paint $layer
}

# Place a generated cell by its origin, which is its centre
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

# Read back a generated cell's outline in um
proc cell_size {cell} {
    place $cell 0 0
    set size [box size]
    delete
    select clear
    return [list [expr {[lindex $size 0] * 0.005}] [expr {[lindex $size 1] * 0.005}]]
}
