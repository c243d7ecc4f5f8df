Start-up junction, attempt 2: well-bias switches on the top plates too
======================================================================

Four more switches a stage let the p-well follow the lowest and the deep n-well the
highest of the stage nodes and top plates. The start-up bench at tt then read
0.45 V, and on the drawn core the sign-off run read 0.32 to 0.42 V at tt, ss_hot
and ff_hot, but 0.55 V at ss_cold, on the drain of a last driver PMOS in stage 4
during the en-low restart: the rail empties vdrv while a high plate is stranded
above it. This design is kept.
