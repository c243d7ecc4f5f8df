Plate edge, attempt 1: a 50 um last NMOS
========================================

The first build's bottom-plate drivers had a 50 um last NMOS behind a pre-driver on
vdd. In the running pump the falling plate took 0.047 ns from 90 to 10% at tt
(``signoff run signoff/baolift.toml`` in the CI run of commit 514eeb0), against the
0.3 ns minimum of row plate_edge, while the rising edge took 0.41 to 0.57 ns.
