# Planted fault on a drawn block

## Failure

In the first whole sign-off after the bias mirror was drawn, the planted fault bias_buffer_unit_unswitched was not caught: no corner of powerdown_current_held went from pass to fail.

## Cause

The patch changed spice/bias.spice only. Once a block is listed with its layout in signoff/dac10.toml, every bench simulates its extraction, and the schematic serves only for LVS and the port order, so the changed gate never reached a bench. The fault had been shown caught on the block's schematic, before it was drawn.

## Fix

The patch now moves the gate of one buffer unit to IBIAS in layout/bias.tcl and in the schematic alike, so the block still passes LVS, and the fault rebuilds the layout (`build = "make layout"`). In a patched copy the held power-down bench read 1.296 uA at tt against 1 uA (`signoff sim signoff/dac10.toml powerdown_held --corner tt`). A fault on a block that is simulated extracted must reach its drawing or its port order.
