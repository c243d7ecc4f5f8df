Start-up junction, attempt 3: driver n-wells on vdd
===================================================

With the n-wells of both vdrv PMOS of every driver on vdd, the start-up bench at
ss_cold read 0.35 V (schematic core), and the sign-off run of the drawn core met
the row at every corner (0.32 to 0.42 V). It was taken back: in the clock-stop
sequence at ff_hot (crossings/baolift_crossings.toml, bench clk_stop) a plate
whose driver is off floated 0.4 V below vss as its top plate drooped, and against
an n-well on vdd that put 2.38 V across the device, over the 2.2 V stress limit.
With the n-wells back on vdrv the same sequence reads 2.12 V.
