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
* w 2: 0.12% mismatch sigma, against 0.37% at w 0.69, which put 0.58% on the tap ratio.
* Lengths include both heads and the substrate voltage coefficient at 5.0 V.
* One long instance stands for the serpentine, because every res_xhigh_po instance
* costs a whole-circuit transient about 1 s of CPU a microsecond.
xrt vout t0 vss sky130_fd_pr__res_xhigh_po w=2 l=713.410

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
* w 2: 0.22% mismatch sigma
xrb t31 vss vss sky130_fd_pr__res_xhigh_po w=2 l=213.281

* Minimum load on vout
* About 330 kOhm, 15 uA at 5 V: with the divider's 5 uA alone a zero-load limit cycle
* lasted up to 1.6 us, so a pumped phase came too seldom to hold the output steady.
xrbleed vout vss vss sky130_fd_pr__res_xhigh_po w=2 l=330

* Split each tap capacitor between vout and vss in the ratio of its tap
* Capacitors across the 1.2 to 1.9 kOhm segments would need over 100 pF each for the same tap capacitance.
* Put the top plate (c0) on the tap and the bottom plate on vout or vss.
* 800 fF a tap with its parasitics (1400 fF at the end taps, which have one neighbour): the tap dips under 1 mV when the selected path takes its charge
* Every rectangle has 1/w + 1/l = 0.25 per um, so the kit's edge term, (w + dw)(l + dw),
* grows both sides of a tap alike and the ratio holds within 0.02% from cap low to cap
* high. Sized by area alone, the vout side had come out 1 to 2% high.
* The vss side leaves room for each tap's other loads at tt: 2 fF of wiring, 1.95 fF of
* switch junction, and the poly-to-substrate capacitance of the resistors (74 fF at tap 0
* and 22 fF at tap 31 from the long resistors).
xcp0_0 t0 vout sky130_fd_pr__cap_mim_m3_1 w=5.21 l=17.28
xcp0_1 t0 vout sky130_fd_pr__cap_mim_m3_1 w=5.21 l=17.28
xcm0_0 t0 vss sky130_fd_pr__cap_mim_m3_1 w=5.17 l=17.685
xcm0_1 t0 vss sky130_fd_pr__cap_mim_m3_1 w=5.17 l=17.685
xcm0_2 t0 vss sky130_fd_pr__cap_mim_m3_1 w=5.17 l=17.685
xcm0_3 t0 vss sky130_fd_pr__cap_mim_m3_1 w=5.17 l=17.685
xcm0_4 t0 vss sky130_fd_pr__cap_mim_m3_1 w=5.17 l=17.685
xcp1 t1 vout sky130_fd_pr__cap_mim_m3_1 w=4.97 l=20.55
xcm1_0 t1 vss sky130_fd_pr__cap_mim_m3_1 w=5.125 l=18.265
xcm1_1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=5.125 l=18.265
xcm1_2 t1 vss sky130_fd_pr__cap_mim_m3_1 w=5.125 l=18.265
xcp2 t2 vout sky130_fd_pr__cap_mim_m3_1 w=4.98 l=20.375
xcm2_0 t2 vss sky130_fd_pr__cap_mim_m3_1 w=5.12 l=18.335
xcm2_1 t2 vss sky130_fd_pr__cap_mim_m3_1 w=5.12 l=18.335
xcm2_2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=5.12 l=18.335
xcp3 t3 vout sky130_fd_pr__cap_mim_m3_1 w=4.99 l=20.195
xcm3_0 t3 vss sky130_fd_pr__cap_mim_m3_1 w=5.11 l=18.415
xcm3_1 t3 vss sky130_fd_pr__cap_mim_m3_1 w=5.11 l=18.415
xcm3_2 t3 vss sky130_fd_pr__cap_mim_m3_1 w=5.11 l=18.415
xcp4 t4 vout sky130_fd_pr__cap_mim_m3_1 w=5 l=20.01
xcm4_0 t4 vss sky130_fd_pr__cap_mim_m3_1 w=5.105 l=18.47
xcm4_1 t4 vss sky130_fd_pr__cap_mim_m3_1 w=5.105 l=18.47
xcm4_2 t4 vss sky130_fd_pr__cap_mim_m3_1 w=5.105 l=18.47
xcp5 t5 vout sky130_fd_pr__cap_mim_m3_1 w=5.01 l=19.82
xcm5_0 t5 vss sky130_fd_pr__cap_mim_m3_1 w=5.095 l=18.535
xcm5_1 t5 vss sky130_fd_pr__cap_mim_m3_1 w=5.095 l=18.535
xcm5_2 t5 vss sky130_fd_pr__cap_mim_m3_1 w=5.095 l=18.535
xcp6 t6 vout sky130_fd_pr__cap_mim_m3_1 w=5.02 l=19.655
xcm6_0 t6 vss sky130_fd_pr__cap_mim_m3_1 w=5.095 l=18.585
xcm6_1 t6 vss sky130_fd_pr__cap_mim_m3_1 w=5.095 l=18.585
xcm6_2 t6 vss sky130_fd_pr__cap_mim_m3_1 w=5.095 l=18.585
xcp7 t7 vout sky130_fd_pr__cap_mim_m3_1 w=5.03 l=19.495
xcm7_0 t7 vss sky130_fd_pr__cap_mim_m3_1 w=5.09 l=18.655
xcm7_1 t7 vss sky130_fd_pr__cap_mim_m3_1 w=5.09 l=18.655
xcm7_2 t7 vss sky130_fd_pr__cap_mim_m3_1 w=5.09 l=18.655
xcp8 t8 vout sky130_fd_pr__cap_mim_m3_1 w=5.045 l=19.295
xcm8_0 t8 vss sky130_fd_pr__cap_mim_m3_1 w=5.08 l=18.72
xcm8_1 t8 vss sky130_fd_pr__cap_mim_m3_1 w=5.08 l=18.72
xcm8_2 t8 vss sky130_fd_pr__cap_mim_m3_1 w=5.08 l=18.72
xcp9 t9 vout sky130_fd_pr__cap_mim_m3_1 w=5.065 l=19.125
xcm9_0 t9 vss sky130_fd_pr__cap_mim_m3_1 w=5.085 l=18.775
xcm9_1 t9 vss sky130_fd_pr__cap_mim_m3_1 w=5.085 l=18.775
xcm9_2 t9 vss sky130_fd_pr__cap_mim_m3_1 w=5.085 l=18.775
xcp10 t10 vout sky130_fd_pr__cap_mim_m3_1 w=5.07 l=18.97
xcm10_0 t10 vss sky130_fd_pr__cap_mim_m3_1 w=5.085 l=18.805
xcm10_1 t10 vss sky130_fd_pr__cap_mim_m3_1 w=5.085 l=18.805
xcm10_2 t10 vss sky130_fd_pr__cap_mim_m3_1 w=5.085 l=18.805
xcp11 t11 vout sky130_fd_pr__cap_mim_m3_1 w=5.085 l=18.785
xcm11_0 t11 vss sky130_fd_pr__cap_mim_m3_1 w=5.075 l=18.875
xcm11_1 t11 vss sky130_fd_pr__cap_mim_m3_1 w=5.075 l=18.875
xcm11_2 t11 vss sky130_fd_pr__cap_mim_m3_1 w=5.075 l=18.875
xcp12 t12 vout sky130_fd_pr__cap_mim_m3_1 w=5.1 l=18.62
xcm12_0 t12 vss sky130_fd_pr__cap_mim_m3_1 w=5.07 l=18.945
xcm12_1 t12 vss sky130_fd_pr__cap_mim_m3_1 w=5.07 l=18.945
xcm12_2 t12 vss sky130_fd_pr__cap_mim_m3_1 w=5.07 l=18.945
xcp13 t13 vout sky130_fd_pr__cap_mim_m3_1 w=5.105 l=18.47
xcm13_0 t13 vss sky130_fd_pr__cap_mim_m3_1 w=5.065 l=18.99
xcm13_1 t13 vss sky130_fd_pr__cap_mim_m3_1 w=5.065 l=18.99
xcm13_2 t13 vss sky130_fd_pr__cap_mim_m3_1 w=5.065 l=18.99
xcp14 t14 vout sky130_fd_pr__cap_mim_m3_1 w=5.125 l=18.295
xcm14_0 t14 vss sky130_fd_pr__cap_mim_m3_1 w=5.07 l=19.025
xcm14_1 t14 vss sky130_fd_pr__cap_mim_m3_1 w=5.07 l=19.025
xcm14_2 t14 vss sky130_fd_pr__cap_mim_m3_1 w=5.07 l=19.025
xcp15 t15 vout sky130_fd_pr__cap_mim_m3_1 w=5.125 l=18.165
xcm15_0 t15 vss sky130_fd_pr__cap_mim_m3_1 w=5.055 l=19.105
xcm15_1 t15 vss sky130_fd_pr__cap_mim_m3_1 w=5.055 l=19.105
xcm15_2 t15 vss sky130_fd_pr__cap_mim_m3_1 w=5.055 l=19.105
xcp16 t16 vout sky130_fd_pr__cap_mim_m3_1 w=5.15 l=17.98
xcm16_0 t16 vss sky130_fd_pr__cap_mim_m3_1 w=5.055 l=19.16
xcm16_1 t16 vss sky130_fd_pr__cap_mim_m3_1 w=5.055 l=19.16
xcm16_2 t16 vss sky130_fd_pr__cap_mim_m3_1 w=5.055 l=19.16
xcp17 t17 vout sky130_fd_pr__cap_mim_m3_1 w=5.16 l=17.83
xcm17_0 t17 vss sky130_fd_pr__cap_mim_m3_1 w=5.055 l=19.195
xcm17_1 t17 vss sky130_fd_pr__cap_mim_m3_1 w=5.055 l=19.195
xcm17_2 t17 vss sky130_fd_pr__cap_mim_m3_1 w=5.055 l=19.195
xcp18 t18 vout sky130_fd_pr__cap_mim_m3_1 w=5.17 l=17.675
xcm18_0 t18 vss sky130_fd_pr__cap_mim_m3_1 w=5.05 l=19.24
xcm18_1 t18 vss sky130_fd_pr__cap_mim_m3_1 w=5.05 l=19.24
xcm18_2 t18 vss sky130_fd_pr__cap_mim_m3_1 w=5.05 l=19.24
xcp19 t19 vout sky130_fd_pr__cap_mim_m3_1 w=5.185 l=17.515
xcm19_0 t19 vss sky130_fd_pr__cap_mim_m3_1 w=5.045 l=19.295
xcm19_1 t19 vss sky130_fd_pr__cap_mim_m3_1 w=5.045 l=19.295
xcm19_2 t19 vss sky130_fd_pr__cap_mim_m3_1 w=5.045 l=19.295
xcp20 t20 vout sky130_fd_pr__cap_mim_m3_1 w=5.2 l=17.365
xcm20_0 t20 vss sky130_fd_pr__cap_mim_m3_1 w=5.045 l=19.34
xcm20_1 t20 vss sky130_fd_pr__cap_mim_m3_1 w=5.045 l=19.34
xcm20_2 t20 vss sky130_fd_pr__cap_mim_m3_1 w=5.045 l=19.34
xcp21 t21 vout sky130_fd_pr__cap_mim_m3_1 w=5.215 l=17.21
xcm21_0 t21 vss sky130_fd_pr__cap_mim_m3_1 w=5.04 l=19.395
xcm21_1 t21 vss sky130_fd_pr__cap_mim_m3_1 w=5.04 l=19.395
xcm21_2 t21 vss sky130_fd_pr__cap_mim_m3_1 w=5.04 l=19.395
xcp22 t22 vout sky130_fd_pr__cap_mim_m3_1 w=5.225 l=17.06
xcm22_0 t22 vss sky130_fd_pr__cap_mim_m3_1 w=5.035 l=19.435
xcm22_1 t22 vss sky130_fd_pr__cap_mim_m3_1 w=5.035 l=19.435
xcm22_2 t22 vss sky130_fd_pr__cap_mim_m3_1 w=5.035 l=19.435
xcp23 t23 vout sky130_fd_pr__cap_mim_m3_1 w=5.25 l=16.915
xcm23_0 t23 vss sky130_fd_pr__cap_mim_m3_1 w=5.04 l=19.495
xcm23_1 t23 vss sky130_fd_pr__cap_mim_m3_1 w=5.04 l=19.495
xcm23_2 t23 vss sky130_fd_pr__cap_mim_m3_1 w=5.04 l=19.495
xcp24 t24 vout sky130_fd_pr__cap_mim_m3_1 w=5.25 l=16.77
xcm24_0 t24 vss sky130_fd_pr__cap_mim_m3_1 w=5.02 l=19.555
xcm24_1 t24 vss sky130_fd_pr__cap_mim_m3_1 w=5.02 l=19.555
xcm24_2 t24 vss sky130_fd_pr__cap_mim_m3_1 w=5.02 l=19.555
xcp25 t25 vout sky130_fd_pr__cap_mim_m3_1 w=5.26 l=16.635
xcm25_0 t25 vss sky130_fd_pr__cap_mim_m3_1 w=5.015 l=19.605
xcm25_1 t25 vss sky130_fd_pr__cap_mim_m3_1 w=5.015 l=19.605
xcm25_2 t25 vss sky130_fd_pr__cap_mim_m3_1 w=5.015 l=19.605
xcp26 t26 vout sky130_fd_pr__cap_mim_m3_1 w=5.285 l=16.48
xcm26_0 t26 vss sky130_fd_pr__cap_mim_m3_1 w=5.02 l=19.645
xcm26_1 t26 vss sky130_fd_pr__cap_mim_m3_1 w=5.02 l=19.645
xcm26_2 t26 vss sky130_fd_pr__cap_mim_m3_1 w=5.02 l=19.645
xcp27 t27 vout sky130_fd_pr__cap_mim_m3_1 w=5.295 l=16.35
xcm27_0 t27 vss sky130_fd_pr__cap_mim_m3_1 w=5.015 l=19.695
xcm27_1 t27 vss sky130_fd_pr__cap_mim_m3_1 w=5.015 l=19.695
xcm27_2 t27 vss sky130_fd_pr__cap_mim_m3_1 w=5.015 l=19.695
xcp28 t28 vout sky130_fd_pr__cap_mim_m3_1 w=5.31 l=16.21
xcm28_0 t28 vss sky130_fd_pr__cap_mim_m3_1 w=5.015 l=19.73
xcm28_1 t28 vss sky130_fd_pr__cap_mim_m3_1 w=5.015 l=19.73
xcm28_2 t28 vss sky130_fd_pr__cap_mim_m3_1 w=5.015 l=19.73
xcp29 t29 vout sky130_fd_pr__cap_mim_m3_1 w=5.33 l=16.065
xcm29_0 t29 vss sky130_fd_pr__cap_mim_m3_1 w=5.015 l=19.775
xcm29_1 t29 vss sky130_fd_pr__cap_mim_m3_1 w=5.015 l=19.775
xcm29_2 t29 vss sky130_fd_pr__cap_mim_m3_1 w=5.015 l=19.775
xcp30 t30 vout sky130_fd_pr__cap_mim_m3_1 w=5.345 l=15.93
xcm30_0 t30 vss sky130_fd_pr__cap_mim_m3_1 w=5.01 l=19.83
xcm30_1 t30 vss sky130_fd_pr__cap_mim_m3_1 w=5.01 l=19.83
xcm30_2 t30 vss sky130_fd_pr__cap_mim_m3_1 w=5.01 l=19.83
xcp31_0 t31 vout sky130_fd_pr__cap_mim_m3_1 w=5.85 l=12.65
xcp31_1 t31 vout sky130_fd_pr__cap_mim_m3_1 w=5.85 l=12.65
xcm31_0 t31 vss sky130_fd_pr__cap_mim_m3_1 w=4.955 l=20.72
xcm31_1 t31 vss sky130_fd_pr__cap_mim_m3_1 w=4.955 l=20.72
xcm31_2 t31 vss sky130_fd_pr__cap_mim_m3_1 w=4.955 l=20.72
xcm31_3 t31 vss sky130_fd_pr__cap_mim_m3_1 w=4.955 l=20.72
xcm31_4 t31 vss sky130_fd_pr__cap_mim_m3_1 w=4.955 l=20.72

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
* w 4 and 5: 10 mV to 1 mV within 0.7 ns at every corner into the comparator and 10 fF of
* wiring, with the tree nodes' own capacitors to vout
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

* Give the tree nodes their own share of vout
* Without these the selected path (s1 node, tree output, comparator input and 10 fF of
* wiring) pulls the selected tap low after each vout step, and the whole string after
* it. Each node carries a capacitor to vout in the mean ratio of the taps it serves,
* and xctap is trimmed so that the string tracks at tt. These loads are MOS junctions,
* gates and wiring, which do not follow the MIM corner, so the tracking still moves
* by about 0.3% either way at cap low and cap high.
xcs1_0 s1_0 vout sky130_fd_pr__cap_mim_m3_1 w=2 l=2.3
xcs1_1 s1_1 vout sky130_fd_pr__cap_mim_m3_1 w=2 l=2.12
xcs1_2 s1_2 vout sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcs1_3 s1_3 vout sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xctap tap vout sky130_fd_pr__cap_mim_m3_1 w=3.94 l=3.94
.ends baolift_divider
