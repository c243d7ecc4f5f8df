* Baolift logic supply

.subckt baolift_logic_supply vdd vlogic vss

* Divide vdd down by about 0.15 V for the logic
* The kit's cells kick their stack nodes up to 0.25 V past their own rails as they switch,
* which at vdd = 1.98 V put 2.23 V across some of their devices. The bleed sets the drop
* while the clock is still, and the logic's own 16 uA through 5.5 kOhm adds about 0.08 V.
xr_drop vdd vlogic vss sky130_fd_pr__res_xhigh_po w=1 l=2.75
xr_bleed vlogic vss vss sky130_fd_pr__res_xhigh_po w=1 l=33.5

* Hold vlogic through the clock edges
* 600 um2, about 5 pF: 30 mV for the clock tree's 0.16 pC at each edge
xc_logic vss vlogic vss vss sky130_fd_pr__nfet_01v8 w=60 l=10 nf=6 ad=8.7 as=11.6 pd=62 ps=83
.ends baolift_logic_supply
