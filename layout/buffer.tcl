# Output buffer

set block buffer
set ports {INP OUT FB FBG IB EN AVDD VSS}
source layout/lib/rows.tcl

# Device table: name, generator, w per finger, l, fingers, then the nets on
# the odd stripes (up), the even stripes (down), the gate and the body
set mos {
    P1A1 pfet_01v8_lvt 21.25 1.5 4 XA TAIL FBG AVDD
    P1B1 pfet_01v8_lvt 21.25 1.5 4 XB TAIL INP AVDD
    P1B2 pfet_01v8_lvt 21.25 1.5 4 XB TAIL INP AVDD
    P1A2 pfet_01v8_lvt 21.25 1.5 4 XA TAIL FBG AVDD
    PT   pfet_01v8_lvt 8 2 8 TAIL AVDD IB AVDD
    PB12 pfet_01v8_lvt 8 2 2 IB AVDD IB AVDD
    PB3  pfet_01v8_lvt 8 2 1 VBN AVDD IB AVDD
    PB4  pfet_01v8_lvt 8 2 1 VBNC AVDD IB AVDD
    PB6  pfet_01v8_lvt 8 2 1 VBO AVDD IB AVDD
    PB5  pfet_01v8_lvt 2 2.5 1 VBPC AVDD VBPC AVDD
    ENP  pfet_01v8_lvt 1 1 1 ENB AVDD EN AVDD
    OFB  pfet_01v8 1 0.5 1 IB AVDD EN AVDD
    OFM  pfet_01v8 1 0.5 1 D1 AVDD EN AVDD
    P3A1 pfet_01v8_lvt 12 3 2 Y1A AVDD D1 AVDD
    P3B1 pfet_01v8_lvt 12 3 2 Y1B AVDD D1 AVDD
    P3B2 pfet_01v8_lvt 12 3 2 Y1B AVDD D1 AVDD
    P3A2 pfet_01v8_lvt 12 3 2 Y1A AVDD D1 AVDD
    P4A1 pfet_01v8_lvt 20 2 4 D1 Y1A VBPC AVDD
    P4B1 pfet_01v8_lvt 20 2 4 O1 Y1B VBPC AVDD
    P4B2 pfet_01v8_lvt 20 2 4 O1 Y1B VBPC AVDD
    P4A2 pfet_01v8_lvt 20 2 4 D1 Y1A VBPC AVDD
    OFO  pfet_01v8 7 0.35 2 O1 AVDD EN AVDD
    P6   pfet_01v8 15 0.35 8 OUT AVDD O1 AVDD
    N1A1 nfet_01v8 10 5 1 XA VSS VBN VSS
    N1B1 nfet_01v8 10 5 1 XB VSS VBN VSS
    N1B2 nfet_01v8 10 5 1 XB VSS VBN VSS
    N1A2 nfet_01v8 10 5 1 XA VSS VBN VSS
    N2A1 nfet_01v8 10 1 1 D1 XA VBNC VSS
    N2B1 nfet_01v8 10 1 1 O1 XB VBNC VSS
    N2B2 nfet_01v8 10 1 1 O1 XB VBNC VSS
    N2A2 nfet_01v8 10 1 1 D1 XA VBNC VSS
    NB1  nfet_01v8 2.5 5 1 VBN VSS VBN VSS
    NB3  nfet_01v8 2.5 5 1 VBPC VSS VBN VSS
    NB2  nfet_01v8 1 8 1 VBNC VSS VBNC VSS
    NB4  nfet_01v8 8.4 2 2 VBO VSS VBO VSS
    ENN  nfet_01v8 1 1 1 ENB VSS EN VSS
    OFN  nfet_01v8 1 0.5 1 VBN VSS ENB VSS
    OFD  nfet_01v8_lvt 15 1 4 OUT VSS ENB VSS
    N7   nfet_01v8 25 2 16 OUT VSS VBO VSS
}

# Feedback segments, each 5 kohm: name, top net, bottom net
# RF and RG alternate along the row so that both see the same gradient.
set segments {
    DUMMY1 VSS VSS
    RF1A RF1_1 OUT
    RG1A RG1_1 FB
    RF1B RF1_1 RF1_2
    RG1B RG1_1 RG1_2
    RF1C RF1_3 RF1_2
    RG1C RG1_3 RG1_2
    RF1D RF1_3 RF
    RG1D RG1_3 RG
    RF2A RF2_1 RF
    RG2A RG2_1 RG
    RF2B RF2_1 RF2_2
    RG2B RG2_1 RG2_2
    RF2C RF2_3 RF2_2
    RG2C RG2_3 RG2_2
    RF2D RF2_3 FB
    RG2D RG2_3 VSS
    DUMMY2 VSS VSS
}

# Miller capacitor as four plates, top plate to CZ
set plates {CC1 CC2 CC3 CC4}

# Floorplan rows from the bottom
set rows {
    {N7 OFD NB4 NB1 NB3 NB2 OFN ENN N1A1 N1B1 N1B2 N1A2 N2A1 N2B1 N2B2 N2A2}
    {ENP OFB PB12 PB3 PB4 PB6 PB5 PT P1A1 P1B1 P1B2 P1A2}
    {OFM P3A1 P3B1 P3B2 P3A2 P4A1 P4B1 P4B2 P4A2 OFO P6}
    {RZ CC1 CC2 CC3 CC4}
    {DUMMY1 RF1A RG1A RF1B RG1B RF1C RG1C RF1D RG1D RF2A RG2A RF2B RG2B RF2C RG2C RF2D RG2D DUMMY2}
}

cellname create buffer
load buffer
snap internal

# Generate every device and read back its terminals
# A terminal is {net side x1 x2 y layer}: side up or down, the x range where
# its stub may leave, and the y where the stub starts.
set item [dict create]
add_transistors $mos
set resistor_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
    w 5.73 l 86.99 guard 0 nx 1]
set resistor_layers [shapes $resistor_cell]
foreach {name top bottom} $segments {
    dict set item $name [dict create type res cell $resistor_cell \
        outline [outline $resistor_layers] layers $resistor_layers top $top bottom $bottom]
}
set rz_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
    w 1.41 l 20.5 guard 0 nx 1]
set rz_layers [shapes $rz_cell]
dict set item RZ [dict create type res cell $rz_cell outline [outline $rz_layers] \
    layers $rz_layers top O1 bottom CZ]
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 19.3 l 19.3]
set cap_layers [shapes $cap_cell]
foreach name $plates {
    dict set item $name [dict create type cap cell $cap_cell outline [outline $cap_layers] \
        layers $cap_layers top CZ bottom OUT]
}
load buffer

# Terminals of one item at its place, relative to the row's centre line
proc terminals {name x} {
    global item strap_half bar_height stub_half device_gap
    set info [dict get $item $name]
    set result {}
    switch [dict get $info type] {
        mos {
            set result [mos_terminals $info $x]
        }
        res {
            set upper {}
            set lower {}
            foreach r [dict get [dict get $info layers] metal1] {
                if {[lindex $r 1] > 0} {
                    lappend upper $r
                } else {
                    lappend lower $r
                }
            }
            set top_head [union $upper]
            set bottom_head [union $lower]
            lassign $top_head a b c d
            lappend result [list [dict get $info top] up [expr {$x + $a + 0.3}] [expr {$x + $c - 0.3}] \
                [expr {($b + $d) / 2.0}] metal2]
            lassign $bottom_head a b c d
            set mid [expr {$x + ($a + $c) / 2.0}]
            lappend result [list [dict get $info bottom] down $mid $mid [expr {($b + $d) / 2.0}] metal4]
        }
        cap {
            set layers [dict get $info layers]
            set plate [union [dict get $layers mimcapcontact]]
            lassign $plate a b c d
            lappend result [list [dict get $info top] up [expr {$x + $a + 1.0}] [expr {$x + $c - 1.0}] \
                [expr {$d - 0.5}] metal4]
            set right {}
            foreach r [dict get $layers metal4] {
                if {[lindex $r 0] > $c} {
                    lappend right $r
                }
            }
            set strip [union $right]
            lassign $strip a b c d
            set mid [expr {$x + ($a + $c) / 2.0}]
            lappend result [list [dict get $info bottom] down $mid $mid [expr {$b + 0.5}] metal4]
        }
    }
    return $result
}

# Place, route and write the block
source layout/lib/route_rows.tcl
