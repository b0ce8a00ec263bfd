settling deck holding a drawn cell

.include spice/ladder_array.spice
.include spice/buffer.spice
.end
