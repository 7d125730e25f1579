include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "cold"
about = "Cold-corner row"
figure = "bench.cold_v"
unit = "V"
max = 2
corners = ["ss_cold", "ff_hot"]
