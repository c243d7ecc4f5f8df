* Baolift pump core

* Bottom-plate driver: pre-stages on vdd, last two inverters on vdrv
.subckt baolift_driver in plate vdrv vdd vss
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=2.3 pd=9 ps=18
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=5 ps=10

* Pre-driver on vdrv
* Its high level of vdrv gives the last NMOS a soft gate, so the falling plate
* stays slow enough for the refill switch to follow its top plate down.
* 64 um: the PMOS works from 1.355 V of gate drive
xp3 n3 n2 vdrv vdrv sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=9.3 as=10.4 pd=74 ps=83
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.3 as=3.5 pd=19 ps=28

* Last stage
* 120 um: the rising plate within 0.8 ns into 7.3 pF at ss_hot
* 30 um: a quarter of the PMOS, for the falling plate (sizing script)
xp4 plate n3 vdrv vdrv sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=20.3 pd=144 ps=168
xn4 plate n3 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.4 as=5.8 pd=36 ps=47
.ends baolift_driver

* One cross-coupled stage in its own deep n-well tub
.subckt baolift_stage in out ck_a ck_b vdrv vdd vss

* Own bottom-plate drivers, one for each flying cap
xdrv_a ck_a plate_a vdrv vdd vss baolift_driver
xdrv_b ck_b plate_b vdrv vdd vss baolift_driver

* Refill switches in the tub's p-well
* 20 um: refill within 1.4 ns with 1.38 V of gate drive
xna top_a top_b in pw sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.5 as=4.6 pd=24 ps=31
xnb top_b top_a in pw sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.5 as=4.6 pd=24 ps=31

* Transfer switches in the tub's deep n-well
* 60 um at L 0.35: 0.85 V of gate drive at the end of a transfer at ss_cold
xpa top_a top_b out nw sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=10.4 as=12.2 pd=73 ps=86
xpb top_b top_a out nw sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=10.4 as=12.2 pd=73 ps=86

* Well-bias switches: the p-well follows the lowest, the deep n-well the highest of the
* stage nodes and top plates
* In start-up the output is below the input, and fixed ties forward-biased the tub by
* 1.5 V; the top plates also pass their stage nodes in each transfer and refill.
* Small devices: they carry only the wells' junction charge.
xwn1 pw out in pw sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xwn2 pw in out pw sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xwn3 pw top_b top_a pw sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xwn4 pw top_a top_b pw sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xwp1 nw in out nw sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.6 ps=8.6
xwp2 nw out in nw sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.6 ps=8.6
xwp3 nw top_b top_a nw sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.6 ps=8.6
xwp4 nw top_a top_b nw sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.6 ps=8.6

* Flying caps, top plate (capm) on the stage node
* four 30 um units: 7.3 pF for the open-loop output at ss with vdrv at 1.355 V
xca1 top_a plate_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xca2 top_a plate_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xca3 top_a plate_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xca4 top_a plate_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb1 top_b plate_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb2 top_b plate_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb3 top_b plate_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb4 top_b plate_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends baolift_stage

.subckt baolift_core ck_a ck_b vdrv vout vdd vss

* Four stages, all with the same phasing: a rising A plate feeds the next stage's B node
xs1 vdd st1 ck_a ck_b vdrv vdd vss baolift_stage
xs2 st1 st2 ck_a ck_b vdrv vdd vss baolift_stage
xs3 st2 st3 ck_a ck_b vdrv vdd vss baolift_stage
xs4 st3 vout ck_a ck_b vdrv vdd vss baolift_stage
.ends baolift_core
