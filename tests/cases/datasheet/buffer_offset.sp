buffer offset deck without a drawn cell

.include spice/buffer.spice
.end
