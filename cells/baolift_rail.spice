* Baolift driver rail regulator

* Regulator with its feedback node split into divider tap and amplifier input
.subckt baolift_rail_open vref en vdrv vdd vss tap sense

* Enable inverter
xpen en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnen en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* Soft start on the reference, held at ground while en is low
* 110 kOhm and 1.8 pF set the ramp of vdrv
xrss vref ss_mid vss sky130_fd_pr__res_xhigh_po w=0.69 l=35
* Transmission gate, so that its resistance stays small against 110 kOhm near 1.2 V
xnsw ss_mid en ref_ss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=4.6 ps=4.6
xpsw ss_mid en_n ref_ss vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=2.3 pd=4.6 ps=9.2
xnss ref_ss en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xcss ref_ss vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Bias current from a resistor
* 230 kOhm: 5 uA at 1.8 V
xrb1 vdd bias_a vss sky130_fd_pr__res_xhigh_po w=0.69 l=36.5
xrb2 bias_a bias vss sky130_fd_pr__res_xhigh_po w=0.69 l=36.5
xnb bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=4.6 ps=4.6

* Error amplifier: NMOS pair with mirrored outputs, so the output swings close to both rails
* 10 uA tail, twice the bias
xnt tail bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.2 as=2.3 pd=4.6 ps=9.2
xn1 ref_side ref_ss tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.2 as=2.3 pd=4.6 ps=9.2
xn2 sense_side sense tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.2 as=2.3 pd=4.6 ps=9.2
* Low-threshold loads leave the pair enough drain voltage at ss_cold
xpa ref_side ref_side vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.3 as=4.6 pd=8.6 ps=17.2
xpb sense_side sense_side vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.3 as=4.6 pd=8.6 ps=17.2
xpc drive ref_side vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.3 as=4.6 pd=8.6 ps=17.2
xpd sink_side sense_side vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.3 as=4.6 pd=8.6 ps=17.2
xnd sink_side sink_side vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=4.6 ps=4.6
xne drive sink_side vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=4.6 ps=4.6

* Proportional-integral load on the amplifier output
* 55 kOhm sets the high-frequency gain and keeps this node's pole far above the crossover
xrpi drive pi vss sky130_fd_pr__res_xhigh_po w=0.69 l=17.4
* 3.6 pF puts the zero near 800 kHz, below the crossover at no load
xcpi1 pi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpi2 pi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Preset the amplifier output just below the gate driver threshold while en is low
* 1.2 MOhm into a 1:5 replica of the driver, which then carries about 5 uA and leaves the pass device off
xrpre1 vdd pre_a vss sky130_fd_pr__res_xhigh_po w=0.35 l=97
xrpre2 pre_a preset vss sky130_fd_pr__res_xhigh_po w=0.35 l=97
xnrep preset preset vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=4.6 ps=4.6
xnpre1 drive en_n preset vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnpre2 pi en_n preset vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* Gate driver: common source into a resistor and a 1:100 replica of the pass device
* The replica lowers the gate impedance as the load grows, so the loop gain stays nearly flat
* 20 kOhm sets the gate pole at light load, where the crossover is low
xrl vdd gate vss sky130_fd_pr__res_high_po w=0.69 l=41
xpdio gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.9 as=0.9 pd=6.6 ps=6.6
* 20 um at minimum L: sinks up to 0.3 mA at ss_cold with little capacitance on the amplifier output
xncs gate drive cs_src vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.3 pd=11.2 ps=16.7
* 1 kOhm: linearizes the driver
xrs cs_src vss vss sky130_fd_pr__res_high_po w=0.69 l=1

* Hold the pass device off while en is low
xpoff gate en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=2.6 ps=2.6

* Pass device
* 300 um: 4 mA at 0.17 V of dropout at ss_cold with the gate near 0.4 V
xpp vdrv gate vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=30 ad=43.5 as=46.4 pd=158.7 ps=169.3

* Feedback divider, also the minimum load
* 31 units of about 625 Ohm with the tap 26 units up: 1.43 V from vref, and 74 uA,
* far above the pass leakage at ff_hot
xr1 vdrv d1 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr2 d1 d2 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr3 d2 d3 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr4 d3 d4 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr5 d4 tap vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr6 tap d6 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr7 d6 d7 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr8 d7 d8 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr9 d8 d9 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr10 d9 d10 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr11 d10 d11 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr12 d11 d12 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr13 d12 d13 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr14 d13 d14 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr15 d14 d15 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr16 d15 d16 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr17 d16 d17 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr18 d17 d18 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr19 d18 d19 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr20 d19 d20 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr21 d20 d21 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr22 d21 d22 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr23 d22 d23 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr24 d23 d24 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr25 d24 d25 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr26 d25 d26 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr27 d26 d27 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr28 d27 d28 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr29 d28 d29 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr30 d29 d30 vss sky130_fd_pr__res_high_po w=2.85 l=4.3
xr31 d30 vss vss sky130_fd_pr__res_high_po w=2.85 l=4.3

* Discharge vdrv while en is low
* 10 um: vdrv below 0.1 V well within 1 us from 1 nF
xndis vdrv en_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.4 as=2.9 pd=5.6 ps=11.2

* vdrv decoupling, MOS capacitors
* 4 x 30000 um2: 1 nF, 35 mV for a 35 pC packet; L of 10 um keeps the channel resistance low
xcd1 vss vdrv vss vss sky130_fd_pr__nfet_01v8 w=3000 l=10 nf=120 ad=435 as=442 pd=1535 ps=1560
xcd2 vss vdrv vss vss sky130_fd_pr__nfet_01v8 w=3000 l=10 nf=120 ad=435 as=442 pd=1535 ps=1560
xcd3 vss vdrv vss vss sky130_fd_pr__nfet_01v8 w=3000 l=10 nf=120 ad=435 as=442 pd=1535 ps=1560
xcd4 vss vdrv vss vss sky130_fd_pr__nfet_01v8 w=3000 l=10 nf=120 ad=435 as=442 pd=1535 ps=1560

* Macro vdd decoupling, MOS capacitors
* 2 x 32000 um2: 0.54 nF
xcv1 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=3200 l=10 nf=128 ad=464 as=471 pd=1637 ps=1663
xcv2 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=3200 l=10 nf=128 ad=464 as=471 pd=1637 ps=1663
.ends baolift_rail_open

.subckt baolift_rail vref en vdrv vdd vss
xreg vref en vdrv vdd vss fb fb baolift_rail_open
.ends baolift_rail
