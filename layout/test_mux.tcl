# Test multiplexer, TAP to TEST_OUT

set block test_mux
set ports {TAP TEST_OUT EN AVDD VSS}
source layout/lib/rows.tcl

# Device table: name, generator, w per finger, l, fingers, then the nets on
# the odd stripes (up), the even stripes (down), the gate and the body
set mos {
    XMPI pfet_01v8 0.84 0.15 1 ENB AVDD EN AVDD
    XMNI nfet_01v8 0.42 0.15 1 ENB VSS EN VSS
    XMNT nfet_01v8 4 0.3 1 TAP TEST_OUT EN VSS
    XMPT pfet_01v8 4 0.3 1 TAP TEST_OUT ENB AVDD
}

# One row: the inverter, then the gate with TAP above and TEST_OUT below
set rows {{XMPI XMNI XMNT XMPT}}

# A twentieth of the gate's 1 kohm; the tester draws under 0.1 uA through it.
set budgets [dict create TAP 50 TEST_OUT 50]

cellname create test_mux
load test_mux
snap internal

# Generate every device and read back its terminals
set item [dict create]
add_transistors $mos
load test_mux

# Place, route and write the block
source layout/lib/route_strip.tcl
