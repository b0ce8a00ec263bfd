# Rows of a small configuration for the datasheet table tests
include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "settling"
deck = "tests/cases/datasheet/settling.sp"

[[bench]]
name = "linearity"
command = "python3 benches/linearity.py"
cell = ["ladder_array"]

[[bench]]
name = "buffer_offset"
deck = "tests/cases/datasheet/buffer_offset.sp"

[[spec]]
name = "buffer_offset_sigma"
figure = "buffer_offset.vos_mv"
max = 2.3
unit = "mV"
about = "Buffer input offset before trim, one sigma"
samples = 4
statistic = "sigma"
