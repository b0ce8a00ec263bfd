# Set-up of a block drawn as rows of devices over routing channels
# Needs block, the name of the cell to draw.

set out_dir build/layout
set cell_dir $out_dir/${block}_cells
file mkdir $out_dir
file delete -force $cell_dir
file mkdir $cell_dir
addpath $cell_dir

# Routing geometry in um
set device_gap 2.5
set strap_half 0.13
set bar_height 0.5
set stub_half 0.2
set track_width 0.5
set track_pitch 1.0
set channel_margin 1.2
set trunk_width 0.6
set trunk_pitch 1.5

source layout/lib/draw.tcl

source layout/lib/cells.tcl
