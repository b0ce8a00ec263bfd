# Ladder switch driver

set block switch_driver
set ports {D GP GN AVDD VS VSS}
source layout/lib/rows.tcl

# Device table: name, generator, w per finger, l, fingers, then the nets on
# the odd stripes (up), the even stripes (down), the gate and the body
# Drawn upside down and turned over at the end, so that the code enters at
# the bottom edge and the gate drives leave at the top edge. Each stage takes
# its gate from the channel above it and drives the channel below it.
set mos {
    XP_IN1 pfet_01v8 1 0.15 1 AVDD DB D AVDD
    XN_IN1 nfet_01v8 0.5 0.15 1 VSS DB D VSS
    XP_IN2 pfet_01v8_hvt 1 0.15 1 AVDD DI DB AVDD
    XN_IN2 nfet_01v8 0.5 0.15 1 VSS DI DB VSS
    XP_PS1 pfet_01v8 0.84 0.6 1 AVDD PS1 GP AVDD
    XN_PS1 nfet_01v8 0.42 0.6 1 VSS PS1 GP VSS
    XP_PS2 pfet_01v8 0.84 0.6 1 AVDD PS2 PS1 AVDD
    XN_PS2 nfet_01v8 0.42 0.6 1 VSS PS2 PS1 VSS
    XP_PON pfet_01v8 0.84 1.2 1 AVDD PON PS2 AVDD
    XN_PON nfet_01v8 0.42 1.2 1 VSS PON PS2 VSS
    XP_NR1 pfet_01v8 2 0.15 1 AVDD NR_X DI AVDD
    XP_NR2 pfet_01v8 2 0.15 1 NR_X NR PON AVDD
    XN_NR1 nfet_01v8 0.5 0.15 1 VSS NR DI VSS
    XN_NR2 nfet_01v8 0.5 0.15 1 VSS NR PON VSS
    XP_NRB pfet_01v8_hvt 2 0.15 1 AVDD NRB NR AVDD
    XN_NRB nfet_01v8 1 0.15 1 VSS NRB NR VSS
    XP_GN pfet_01v8_lvt 10 0.35 4 VS GN NRB VS
    XN_GN nfet_01v8 4 0.15 1 VSS GN NRB VSS
    XP_DL1 pfet_01v8 0.84 1.3 1 AVDD NO1 NRB AVDD
    XN_DL1 nfet_01v8 0.42 1.3 1 VSS NO1 NRB VSS
    XP_DL2 pfet_01v8 0.84 1.3 1 AVDD NOFF NO1 AVDD
    XN_DL2 nfet_01v8 0.42 1.3 1 VSS NOFF NO1 VSS
    XP_PX1 pfet_01v8 1 0.15 1 AVDD PX DI AVDD
    XP_PX2 pfet_01v8 1 0.15 1 AVDD PX NOFF AVDD
    XN_PX2 nfet_01v8 1 0.15 1 VSS PX_X NOFF VSS
    XN_PX1 nfet_01v8 1 0.15 1 PX_X PX DI VSS
    XP_PB pfet_01v8_hvt 4 0.15 1 AVDD PXB PX AVDD
    XN_PB nfet_01v8 2 0.15 1 VSS PXB PX VSS
    XP_GP pfet_01v8 16 0.15 1 AVDD GP PXB AVDD
    XN_GP nfet_01v8 8 0.15 1 VSS GP PXB VSS
}

# Rows, bottom first before the turn
# The slow delay and sense stages sit next to the gates they feed, so that
# their nets stay short. GP, which is strong, runs back up to the sense chain.
set rows {
    {XP_GP XN_GP}
    {XP_PB XN_PB}
    {XN_PX1}
    {XP_PX2 XN_PX2 XP_PX1}
    {XP_DL2 XN_DL2}
    {XP_DL1 XN_DL1}
    {XP_GN XN_GN}
    {XP_NRB XN_NRB}
    {XP_NR2 XN_NR1 XN_NR2}
    {XP_PON XN_PON XP_NR1}
    {XP_PS2 XN_PS2}
    {XP_PS1 XN_PS1}
    {XP_IN2 XN_IN2}
    {XP_IN1 XN_IN1}
}

# Three columns: PMOS, NMOS and the third device of a gate
set column_x {0.0 6.6 12.15}
set places [dict create]
foreach row $rows {
    set column 0
    foreach name $row {
        if {$name eq "XN_PX1"} {
            set column 1
        }
        dict set places $name [lindex $column_x $column]
        incr column
    }
}

set rails {VS AVDD VSS}
set edge_pins [dict create D bottom GP top GN top]
set flip 1
# A tenth of the output devices' on-resistance, about 300 ohm
set budgets [dict create GP 30 GN 30]

cellname create switch_driver
load switch_driver
snap internal

# Generate every device and read back its terminals
set item [dict create]
add_transistors $mos
load switch_driver

# Place, route and write the block
source layout/lib/route_strip.tcl
