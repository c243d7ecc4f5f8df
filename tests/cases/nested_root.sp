* Nested node names, cells reached through ROOT
.include $PDK_ROOT/libs.tech/combined/sky130.lib.spice
.include $ROOT/nested_cells.spice
xtop high low branch
.end
