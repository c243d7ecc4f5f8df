Plate edge, attempt 3: a 10 um NMOS
===================================

With the last NMOS cut to 10 um (schematic core, clkgen bench at the four
corners), the falling plate took 0.97 to 2.13 ns, over the 0.8 ns maximum, and the
rising plate, which then moves while its top plate floats, took 0.039 to 0.053 ns.
An edge slow enough in its unloaded part would take several ns once the refill
switch loads the plate, which the 5.5 ns transfer window cannot afford.
