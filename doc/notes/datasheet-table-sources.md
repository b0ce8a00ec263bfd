# Extracted figures marked as schematic

## Failure

The values of the function bench at tt carried the word schematic, and its run reported its rows as met on the schematic, though the bench simulates the ladder array extracted from its layout. A table that took the source from that column would have marked every transistor figure as schematic.

## Cause

A sign-off run writes one word per figure in the netlist column of spec/values.csv, and it writes schematic whenever any block of the bench is a schematic. Only the ladder array is drawn, so no bench that holds it is ever all layout.

## Fix

scripts/datasheet_table.py now reads which cells the run extracted from the cells folder beside its spec folder, and marks a figure extracted when the bench's deck holds one of them. A values file without that folder keeps the netlist column's word.
