# Wiring resistance from drawn geometry

# Sheet resistance in ohm per square and cut resistance in ohm, from the
# kit's Magic extraction tables; cut rules are border, size and space in um
set sheet [dict create metal1 0.125 metal2 0.125 metal3 0.047 metal4 0.047 metal5 0.029]
set cut_rule [dict create \
    via1 {0.055 0.15 0.17 4.5} \
    via2 {0.04 0.2 0.2 3.41} \
    via3 {0.06 0.2 0.2 3.41} \
    via4 {0.19 0.8 0.8 0.38}]

# Count the cuts that Magic puts in a contact area
proc cuts {via width height} {
    global cut_rule
    lassign [dict get $cut_rule $via] border size space
    set nx [expr {int(floor(($width - 2*$border + $space) / ($size + $space)))}]
    set ny [expr {int(floor(($height - 2*$border + $space) / ($size + $space)))}]
    if {$nx < 1 || $ny < 1} {
        error "contact $via of $width x $height um holds no cut"
    }
    return [expr {$nx * $ny}]
}

proc via_ohms {via width height} {
    global cut_rule
    return [expr {[lindex [dict get $cut_rule $via] 3] / [cuts $via $width $height]}]
}

proc sheet_ohms {layer length width} {
    global sheet
    return [expr {[dict get $sheet $layer] * abs($length) / $width}]
}
