* Baolift pump core

* Bottom-plate driver: pre-stages on vdd, last inverter on vdrv
.subckt baolift_driver in plate vdrv vdd vss
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=2.3 pd=9 ps=18
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=5 ps=10
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.6 as=5.8 pd=37 ps=46
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.3 as=3.5 pd=19 ps=28

* Last stage
* 50 um and 100 um: sized for 0.3 to 0.8 ns edges into 6.3 pF. In the running pump the
* falling plate takes only 0.05 ns, because its top plate follows it down until refilled.
xp4 plate n3 vdrv vdrv sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=17.4 pd=120 ps=145
xn4 plate n3 vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.3 as=8.7 pd=60 ps=73
.ends baolift_driver

* One cross-coupled stage in its own deep n-well tub
.subckt baolift_stage in out ck_a ck_b vdrv vdd vss

* Own bottom-plate drivers, one for each flying cap
xdrv_a ck_a plate_a vdrv vdd vss baolift_driver
xdrv_b ck_b plate_b vdrv vdd vss baolift_driver

* Refill switches, p-well tied to the stage input
* 20 um: refill within 1.4 ns with 1.38 V of gate drive
xna top_a top_b in in sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.5 as=4.6 pd=24 ps=31
xnb top_b top_a in in sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.5 as=4.6 pd=24 ps=31

* Transfer switches, n-well tied to the stage output
* 60 um at L 0.35: 0.85 V of gate drive at the end of a transfer at ss_cold
xpa top_a top_b out out sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=10.4 as=12.2 pd=73 ps=86
xpb top_b top_a out out sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=10.4 as=12.2 pd=73 ps=86

* Flying caps, top plate (capm) on the stage node
* four 27 um units: 6 pF for a 6.5 kOhm Thevenin resistance at tt
xca1 top_a plate_a sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xca2 top_a plate_a sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xca3 top_a plate_a sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xca4 top_a plate_a sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcb1 top_b plate_b sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcb2 top_b plate_b sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcb3 top_b plate_b sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcb4 top_b plate_b sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* Bottom-plate (met3) parasitic and driver wiring, an estimate of 6% until drawn
cbot_a plate_a vss 350f
cbot_b plate_b vss 350f

* Top-plate wiring, an estimate until drawn
ctop_a top_a vss 20f
ctop_b top_b vss 20f

* Tub junction capacitance, an estimate until drawn
* The kit's pw2dn and ps2dn diode models stall the transient solver, so the tub
* is carried as its junction capacitance at the working bias.
cwell in out 120f
ctub out vss 60f
.ends baolift_stage

.subckt baolift_core ck_a ck_b vdrv vout vdd vss

* Four stages, all with the same phasing: a rising A plate feeds the next stage's B node
xs1 vdd st1 ck_a ck_b vdrv vdd vss baolift_stage
xs2 st1 st2 ck_a ck_b vdrv vdd vss baolift_stage
xs3 st2 st3 ck_a ck_b vdrv vdd vss baolift_stage
xs4 st3 vout ck_a ck_b vdrv vdd vss baolift_stage

* Stage-node wiring, estimates until drawn
cw_st1 st1 vss 30f
cw_st2 st2 vss 30f
cw_st3 st3 vss 30f
.ends baolift_core
