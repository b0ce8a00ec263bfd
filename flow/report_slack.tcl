# Worst slack of the routed sequencer at one corner

read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)
read_spef $::env(FINAL_SPEF)
read_sdc $::env(PROJECT_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]

# Report setup and hold with the derate from the constraints
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
puts "corner $::env(CORNER_NAME) setup [format %.3f $setup] hold [format %.3f $hold]"

# Report the static power
# Leakage needs no activity, so the total of the leakage column is the
# sequencer's share of the macro's power-down current.
if {[info exists ::env(REPORT_LEAKAGE)]} {
    report_power
}
