* Baolift output divider and trim tap tree

.subckt baolift_divider vout trim4 trim3 trim2 trim1 trim0 tap vdd vss

* Buffer each trim bit into true and complement
* minimum size: static levels
xpn0 bit0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnn0 bit0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpp0 bit0 bit0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnp0 bit0 bit0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpn1 bit1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnn1 bit1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpp1 bit1 bit1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnp1 bit1 bit1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpn2 bit2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnn2 bit2_n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpp2 bit2 bit2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnp2 bit2 bit2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpn3 bit3_n trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnn3 bit3_n trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpp3 bit3 bit3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnp3 bit3 bit3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpn4 bit4_n trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnn4 bit4_n trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpp4 bit4 bit4_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnp4 bit4 bit4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Drop 733.3 kOhm from vout to tap 0
* w 0.69: narrowest width without the current-crowding term. Lengths include both heads and the substrate voltage coefficient at 5.0 V.
* One long instance stands for the serpentine, because every res_xhigh_po instance
* costs a whole-circuit transient about 1 s of CPU a microsecond.
xrt vout t0 vss sky130_fd_pr__res_xhigh_po w=0.69 l=232.690

* Step the taps by 0.625% of vout a code
* w 2.85: 1.2 to 1.9 kOhm segments stay over 1.6 um long
xrs0 t0 t1 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.505
xrs1 t1 t2 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.470
xrs2 t2 t3 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.435
xrs3 t3 t4 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.400
xrs4 t4 t5 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.370
xrs5 t5 t6 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.335
xrs6 t6 t7 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.305
xrs7 t7 t8 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.275
xrs8 t8 t9 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.240
xrs9 t9 t10 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.210
xrs10 t10 t11 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.185
xrs11 t11 t12 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.155
xrs12 t12 t13 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.125
xrs13 t13 t14 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.100
xrs14 t14 t15 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.070
xrs15 t15 t16 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.045
xrs16 t16 t17 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.020
xrs17 t17 t18 vss sky130_fd_pr__res_xhigh_po w=2.85 l=1.990
xrs18 t18 t19 vss sky130_fd_pr__res_xhigh_po w=2.85 l=1.965
xrs19 t19 t20 vss sky130_fd_pr__res_xhigh_po w=2.85 l=1.940
xrs20 t20 t21 vss sky130_fd_pr__res_xhigh_po w=2.85 l=1.920
xrs21 t21 t22 vss sky130_fd_pr__res_xhigh_po w=2.85 l=1.895
xrs22 t22 t23 vss sky130_fd_pr__res_xhigh_po w=2.85 l=1.870
xrs23 t23 t24 vss sky130_fd_pr__res_xhigh_po w=2.85 l=1.845
xrs24 t24 t25 vss sky130_fd_pr__res_xhigh_po w=2.85 l=1.825
xrs25 t25 t26 vss sky130_fd_pr__res_xhigh_po w=2.85 l=1.800
xrs26 t26 t27 vss sky130_fd_pr__res_xhigh_po w=2.85 l=1.780
xrs27 t27 t28 vss sky130_fd_pr__res_xhigh_po w=2.85 l=1.760
xrs28 t28 t29 vss sky130_fd_pr__res_xhigh_po w=2.85 l=1.740
xrs29 t29 t30 vss sky130_fd_pr__res_xhigh_po w=2.85 l=1.715
xrs30 t30 t31 vss sky130_fd_pr__res_xhigh_po w=2.85 l=1.695

* Hold tap 31 at 219.4 kOhm above vss
xrb t31 vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=69.576

* Split each tap capacitor between vout and vss in the ratio of its tap
* Capacitors across the 1.2 to 1.9 kOhm segments would need over 100 pF each for the same tap capacitance.
* Put the top plate (c0) on the tap and the bottom plate on vout or vss.
* 800 fF a tap (1400 fF at the end taps, which have one neighbour): the tap dips under 1 mV when the selected path takes its charge
xcp0 t0 vout sky130_fd_pr__cap_mim_m3_1 w=13.66 l=13.66
xcm0 t0 vss sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xcp1 t1 vout sky130_fd_pr__cap_mim_m3_1 w=10.29 l=10.29
xcm1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=17.07 l=17.07
xcp2 t2 vout sky130_fd_pr__cap_mim_m3_1 w=10.26 l=10.26
xcm2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=17.09 l=17.09
xcp3 t3 vout sky130_fd_pr__cap_mim_m3_1 w=10.22 l=10.22
xcm3 t3 vss sky130_fd_pr__cap_mim_m3_1 w=17.11 l=17.11
xcp4 t4 vout sky130_fd_pr__cap_mim_m3_1 w=10.19 l=10.19
xcm4 t4 vss sky130_fd_pr__cap_mim_m3_1 w=17.14 l=17.14
xcp5 t5 vout sky130_fd_pr__cap_mim_m3_1 w=10.15 l=10.15
xcm5 t5 vss sky130_fd_pr__cap_mim_m3_1 w=17.16 l=17.16
xcp6 t6 vout sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xcm6 t6 vss sky130_fd_pr__cap_mim_m3_1 w=17.18 l=17.18
xcp7 t7 vout sky130_fd_pr__cap_mim_m3_1 w=10.09 l=10.09
xcm7 t7 vss sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
xcp8 t8 vout sky130_fd_pr__cap_mim_m3_1 w=10.05 l=10.05
xcm8 t8 vss sky130_fd_pr__cap_mim_m3_1 w=17.21 l=17.21
xcp9 t9 vout sky130_fd_pr__cap_mim_m3_1 w=10.02 l=10.02
xcm9 t9 vss sky130_fd_pr__cap_mim_m3_1 w=17.23 l=17.23
xcp10 t10 vout sky130_fd_pr__cap_mim_m3_1 w=9.99 l=9.99
xcm10 t10 vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
xcp11 t11 vout sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcm11 t11 vss sky130_fd_pr__cap_mim_m3_1 w=17.27 l=17.27
xcp12 t12 vout sky130_fd_pr__cap_mim_m3_1 w=9.92 l=9.92
xcm12 t12 vss sky130_fd_pr__cap_mim_m3_1 w=17.29 l=17.29
xcp13 t13 vout sky130_fd_pr__cap_mim_m3_1 w=9.89 l=9.89
xcm13 t13 vss sky130_fd_pr__cap_mim_m3_1 w=17.31 l=17.31
xcp14 t14 vout sky130_fd_pr__cap_mim_m3_1 w=9.86 l=9.86
xcm14 t14 vss sky130_fd_pr__cap_mim_m3_1 w=17.33 l=17.33
xcp15 t15 vout sky130_fd_pr__cap_mim_m3_1 w=9.83 l=9.83
xcm15 t15 vss sky130_fd_pr__cap_mim_m3_1 w=17.34 l=17.34
xcp16 t16 vout sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
xcm16 t16 vss sky130_fd_pr__cap_mim_m3_1 w=17.36 l=17.36
xcp17 t17 vout sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xcm17 t17 vss sky130_fd_pr__cap_mim_m3_1 w=17.38 l=17.38
xcp18 t18 vout sky130_fd_pr__cap_mim_m3_1 w=9.74 l=9.74
xcm18 t18 vss sky130_fd_pr__cap_mim_m3_1 w=17.39 l=17.39
xcp19 t19 vout sky130_fd_pr__cap_mim_m3_1 w=9.71 l=9.71
xcm19 t19 vss sky130_fd_pr__cap_mim_m3_1 w=17.41 l=17.41
xcp20 t20 vout sky130_fd_pr__cap_mim_m3_1 w=9.68 l=9.68
xcm20 t20 vss sky130_fd_pr__cap_mim_m3_1 w=17.43 l=17.43
xcp21 t21 vout sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
xcm21 t21 vss sky130_fd_pr__cap_mim_m3_1 w=17.44 l=17.44
xcp22 t22 vout sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62
xcm22 t22 vss sky130_fd_pr__cap_mim_m3_1 w=17.46 l=17.46
xcp23 t23 vout sky130_fd_pr__cap_mim_m3_1 w=9.59 l=9.59
xcm23 t23 vss sky130_fd_pr__cap_mim_m3_1 w=17.48 l=17.48
xcp24 t24 vout sky130_fd_pr__cap_mim_m3_1 w=9.56 l=9.56
xcm24 t24 vss sky130_fd_pr__cap_mim_m3_1 w=17.49 l=17.49
xcp25 t25 vout sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xcm25 t25 vss sky130_fd_pr__cap_mim_m3_1 w=17.51 l=17.51
xcp26 t26 vout sky130_fd_pr__cap_mim_m3_1 w=9.51 l=9.51
xcm26 t26 vss sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52
xcp27 t27 vout sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48
xcm27 t27 vss sky130_fd_pr__cap_mim_m3_1 w=17.54 l=17.54
xcp28 t28 vout sky130_fd_pr__cap_mim_m3_1 w=9.45 l=9.45
xcm28 t28 vss sky130_fd_pr__cap_mim_m3_1 w=17.55 l=17.55
xcp29 t29 vout sky130_fd_pr__cap_mim_m3_1 w=9.42 l=9.42
xcm29 t29 vss sky130_fd_pr__cap_mim_m3_1 w=17.57 l=17.57
xcp30 t30 vout sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4
xcm30 t30 vss sky130_fd_pr__cap_mim_m3_1 w=17.58 l=17.58
xcp31 t31 vout sky130_fd_pr__cap_mim_m3_1 w=12.39 l=12.39
xcm31 t31 vss sky130_fd_pr__cap_mim_m3_1 w=23.32 l=23.32

* Tap wiring, estimates until drawn
cwt0 t0 vss 2f
cwt1 t1 vss 2f
cwt2 t2 vss 2f
cwt3 t3 vss 2f
cwt4 t4 vss 2f
cwt5 t5 vss 2f
cwt6 t6 vss 2f
cwt7 t7 vss 2f
cwt8 t8 vss 2f
cwt9 t9 vss 2f
cwt10 t10 vss 2f
cwt11 t11 vss 2f
cwt12 t12 vss 2f
cwt13 t13 vss 2f
cwt14 t14 vss 2f
cwt15 t15 vss 2f
cwt16 t16 vss 2f
cwt17 t17 vss 2f
cwt18 t18 vss 2f
cwt19 t19 vss 2f
cwt20 t20 vss 2f
cwt21 t21 vss 2f
cwt22 t22 vss 2f
cwt23 t23 vss 2f
cwt24 t24 vss 2f
cwt25 t25 vss 2f
cwt26 t26 vss 2f
cwt27 t27 vss 2f
cwt28 t28 vss 2f
cwt29 t29 vss 2f
cwt30 t30 vss 2f
cwt31 t31 vss 2f

* Decode the active-low select lines
* minimum size NAND gates: static levels
xps1_0_0 sel1_0 bit0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xps1_0_1 sel1_0 bit1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xps1_0_2 sel1_0 bit2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xns1_0_0 sel1_0 bit0_n sel1_0_m0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xns1_0_1 sel1_0_m0 bit1_n sel1_0_m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xns1_0_2 sel1_0_m1 bit2_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xps1_1_0 sel1_1 bit0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xps1_1_1 sel1_1 bit1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xps1_1_2 sel1_1 bit2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xns1_1_0 sel1_1 bit0 sel1_1_m0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xns1_1_1 sel1_1_m0 bit1_n sel1_1_m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xns1_1_2 sel1_1_m1 bit2_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xps1_2_0 sel1_2 bit0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xps1_2_1 sel1_2 bit1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xps1_2_2 sel1_2 bit2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xns1_2_0 sel1_2 bit0_n sel1_2_m0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xns1_2_1 sel1_2_m0 bit1 sel1_2_m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xns1_2_2 sel1_2_m1 bit2_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xps1_3_0 sel1_3 bit0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xps1_3_1 sel1_3 bit1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xps1_3_2 sel1_3 bit2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xns1_3_0 sel1_3 bit0 sel1_3_m0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xns1_3_1 sel1_3_m0 bit1 sel1_3_m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xns1_3_2 sel1_3_m1 bit2_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xps1_4_0 sel1_4 bit0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xps1_4_1 sel1_4 bit1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xps1_4_2 sel1_4 bit2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xns1_4_0 sel1_4 bit0_n sel1_4_m0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xns1_4_1 sel1_4_m0 bit1_n sel1_4_m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xns1_4_2 sel1_4_m1 bit2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xps1_5_0 sel1_5 bit0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xps1_5_1 sel1_5 bit1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xps1_5_2 sel1_5 bit2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xns1_5_0 sel1_5 bit0 sel1_5_m0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xns1_5_1 sel1_5_m0 bit1_n sel1_5_m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xns1_5_2 sel1_5_m1 bit2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xps1_6_0 sel1_6 bit0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xps1_6_1 sel1_6 bit1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xps1_6_2 sel1_6 bit2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xns1_6_0 sel1_6 bit0_n sel1_6_m0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xns1_6_1 sel1_6_m0 bit1 sel1_6_m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xns1_6_2 sel1_6_m1 bit2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xps1_7_0 sel1_7 bit0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xps1_7_1 sel1_7 bit1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xps1_7_2 sel1_7 bit2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xns1_7_0 sel1_7 bit0 sel1_7_m0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xns1_7_1 sel1_7_m0 bit1 sel1_7_m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xns1_7_2 sel1_7_m1 bit2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xps2_0_0 sel2_0 bit3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xps2_0_1 sel2_0 bit4_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xns2_0_0 sel2_0 bit3_n sel2_0_m0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xns2_0_1 sel2_0_m0 bit4_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xps2_1_0 sel2_1 bit3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xps2_1_1 sel2_1 bit4_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xns2_1_0 sel2_1 bit3 sel2_1_m0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xns2_1_1 sel2_1_m0 bit4_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xps2_2_0 sel2_2 bit3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xps2_2_1 sel2_2 bit4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xns2_2_0 sel2_2 bit3_n sel2_2_m0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xns2_2_1 sel2_2_m0 bit4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xps2_3_0 sel2_3 bit3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xps2_3_1 sel2_3 bit4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xns2_3_0 sel2_3 bit3 sel2_3_m0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xns2_3_1 sel2_3_m0 bit4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Select the tap in two levels, eight ways then four
* Put every n-well at vdd, above any tap.
* A binary tree of five series switches settles in 1.3 ns at ss_cold even with stiff taps, so the tree has two levels.
* w 4 and 5: 10 mV to 1 mV in 0.86 ns at ss_cold into 30 fF at the lowest tap
xm1_0 s1_0 sel1_0 t0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_1 s1_0 sel1_1 t1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_2 s1_0 sel1_2 t2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_3 s1_0 sel1_3 t3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_4 s1_0 sel1_4 t4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_5 s1_0 sel1_5 t5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_6 s1_0 sel1_6 t6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_7 s1_0 sel1_7 t7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_8 s1_1 sel1_0 t8 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_9 s1_1 sel1_1 t9 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_10 s1_1 sel1_2 t10 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_11 s1_1 sel1_3 t11 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_12 s1_1 sel1_4 t12 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_13 s1_1 sel1_5 t13 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_14 s1_1 sel1_6 t14 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_15 s1_1 sel1_7 t15 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_16 s1_2 sel1_0 t16 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_17 s1_2 sel1_1 t17 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_18 s1_2 sel1_2 t18 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_19 s1_2 sel1_3 t19 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_20 s1_2 sel1_4 t20 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_21 s1_2 sel1_5 t21 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_22 s1_2 sel1_6 t22 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_23 s1_2 sel1_7 t23 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_24 s1_3 sel1_0 t24 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_25 s1_3 sel1_1 t25 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_26 s1_3 sel1_2 t26 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_27 s1_3 sel1_3 t27 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_28 s1_3 sel1_4 t28 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_29 s1_3 sel1_5 t29 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_30 s1_3 sel1_6 t30 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_31 s1_3 sel1_7 t31 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_0 tap sel2_0 s1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2_1 tap sel2_1 s1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2_2 tap sel2_2 s1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2_3 tap sel2_3 s1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Tree wiring, estimates until drawn
cw_s1_0 s1_0 vss 3f
cw_s1_1 s1_1 vss 3f
cw_s1_2 s1_2 vss 3f
cw_s1_3 s1_3 vss 3f
cw_tap tap vss 3f
.ends baolift_divider
