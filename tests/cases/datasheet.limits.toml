# Datasheet test rows: corners and locked limits
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

# Worst at the second corner
[[spec]]
name = "latency"
figure = "clkgate.latency_ns"
max = 2.0
unit = "ns"
about = "clk edge to phase edge"

# Worst at the first corner
[[spec]]
name = "latency_reversed"
figure = "clkgate.latency_ns"
max = 2.0
unit = "ns"
about = "the same, corners in the other order"

[[spec]]
name = "level"
figure = "rail_level.vdrv_v"
min = 1.0
unit = "V"
about = "settled rail"

[[spec]]
name = "level_reversed"
figure = "rail_level.vdrv_v"
min = 1.0
unit = "V"
about = "the same, corners in the other order"
