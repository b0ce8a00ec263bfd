# Bias current mirror

set block bias
set ports {IBIAS IB_BUF IB_OTA IB_TRIM EN AVDD VSS}
source layout/lib/rows.tcl

# Matched row: the reference diode (D) and the outputs (B buffer, O OTA,
# T trim) as units of 4 um by 8 um, every group symmetric about the trim
# unit in the centre, one dummy at each end
set units {DUMMY B D O B D T D B O D B DUMMY}
set drains [dict create D IBIAS B IB_BUF O IB_OTA T IB_TRIM DUMMY VSS]
set gates [dict create D IBIAS B NG O NG T NG DUMMY VSS]

# Check that every group has its centroid on the centre unit
set centre [expr {([llength $units] - 1) / 2.0}]
foreach group {D B O T} {
    set sum 0.0
    set count 0
    for {set i 0} {$i < [llength $units]} {incr i} {
        if {[lindex $units $i] eq $group} {
            set sum [expr {$sum + $i - $centre}]
            incr count
        }
    }
    if {abs($sum) > 1e-9} {
        error "group $group is off the centre by [expr {$sum / $count}] units"
    }
    puts "$block: group $group, $count units, centroid on the centre"
}

# Device table: name, generator, w per finger, l, fingers, then the nets on
# the odd stripes (up), the even stripes (down), the gate and the body
set mos {}
set matched {}
set index 0
foreach group $units {
    set name U${index}_$group
    lappend mos $name nfet_01v8 4 8 1 [dict get $drains $group] VSS [dict get $gates $group] VSS
    lappend matched $name
    incr index
}
lappend mos \
    XMPI pfet_01v8 0.84 0.15 1 ENB AVDD EN AVDD \
    XMNI nfet_01v8 0.42 0.15 1 ENB VSS EN VSS \
    XMPN nfet_01v8 1 0.5 1 IBIAS NG EN VSS \
    XMPP pfet_01v8 1 0.5 1 IBIAS NG ENB AVDD \
    XMCL nfet_01v8 1 0.5 1 VSS NG ENB VSS

# Floorplan rows from the bottom: the matched row, then the enable, pass
# gate and clamp above its centre
set rows [list $matched {XMPI XMNI XMPN XMPP XMCL}]

# The outputs carry 1.25 uA to 5 uA, so 100 ohm moves no output by 1 mV.
set budgets [dict create IBIAS 100 IB_BUF 100 IB_OTA 100 IB_TRIM 100]

cellname create bias
load bias
snap internal

# Generate every device and read back its terminals
set item [dict create]
add_transistors $mos
load bias

# Place, route and write the block
source layout/lib/route_strip.tcl
