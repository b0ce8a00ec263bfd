* stand-in for the switch driver schematic of a sweep run
