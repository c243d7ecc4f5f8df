# Datasheet test configuration
include = "cases/datasheet.limits.toml"

# Two loads at each corner, one of them missed at ss_cold
[[spec]]
name = "error"
figure = "untrimmed.error_pct"
min = -1
max = 1
unit = "%"
about = "output error at two loads"

[[spec]]
name = "error_mismatch"
figure = "untrimmed.error_pct"
min = -1
max = 1
unit = "%"
about = "the same over samples"
samples = 3

[[spec]]
name = "offset"
figure = "comparator_offset.offset_mv"
max = 3
unit = "mV"
about = "offset sigma"
samples = 3
statistic = "sigma"

[[spec]]
name = "efficiency_stretch"
figure = "ripple.efficiency_pct"
min = 45
unit = "%"
about = "stretch efficiency"
corners = ["tt"]
reason = "typical only"
stretch = true

[[spec]]
name = "agreement"
figure = "model.error_pct"
min = -2
max = 2
unit = "%"
about = "model against transistors"
