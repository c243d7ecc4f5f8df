Plate edge, attempt 2: a quarter-size NMOS with a soft gate
===========================================================

The last NMOS was cut to 30 um, a quarter of the 120 um PMOS, and the pre-driver
moved onto vdrv so that the NMOS gate rises only to 1.355 V. The clkgen bench
(``signoff sim signoff/baolift.toml clkgen --corner CORNER --samples 0`` at the four
corners, drawn core) reads 0.057 to 0.55 ns over both edges. A plate whose top
plate floats drives only the series of its MIM and the top-plate parasitic, so
that part of its edge stays fast. This is the design that is kept.
