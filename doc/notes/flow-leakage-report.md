# Sequencer leakage from the flow

## Failure

The first way of reading the sequencer's leakage, through a corner command of
OpenROAD on the routed database, gave no line that scripts/flow.sh could read,
so the flow bench stopped without a figure.

## Cause

That command's output was not pursued further. The power report is the
documented way to read leakage in OpenROAD, so the script was changed to it.

## Fix

flow/report_slack.tcl calls `report_power` when REPORT_LEAKAGE is set, and
scripts/flow.sh runs it once more with the ff_100C_1v95 library and reads
the leakage column of the "Total" line, divided by 1.95 V. The flow bench at
tt printed 671.79 nA (`signoff sim signoff/dac10.toml flow`), well above the
0.2 uA that the plan estimated, so the datasheet quotes it beside the
power-down current.
