# Ladder array cell placement

## Failure

The first extraction of the ladder array shorted every gate, every switch node, VREF and VSS into one net, and netgen reported the ports VREF and VSS as shorted. Inside each switch, half of the gate fingers were left on nets of their own.

## Cause

Magic's `getcell` aligns the lower-left corner of a cell's bounding box with the box tool, and the bounding box of the generated transistors is 0.265 µm larger on each side than the outline the script measured. Every transistor was therefore placed 0.265 µm down and to the left of where the script drew its gate bars, and the bars landed on the source and drain stripes.

## Fix

The script places every generated cell by its origin, which the kit's generators put at the cell's centre (`getcell CELL child 0 0 parent X Y`). The extracted netlist then matched the schematic at the first try.
