* Baolift driver rail regulator

* Regulator with its feedback node split into divider tap and amplifier input
.subckt baolift_rail_regulator ref run run_n vdrv tap sense pbias nbias vdd vss

* Bias current from a resistor, shared with the sequencer
* 150 kOhm below a PMOS diode: 4.3 uA at tt, 3.2 uA at ss_cold, 5.1 uA at ff_hot
xpbd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
xrb pbias vss vss sky130_fd_pr__res_high_po w=0.35 l=150
xpbm nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
xnbd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6

* Error amplifier: NMOS and PMOS pairs into shared output mirrors
* The reference ramps from 0 V, where only the PMOS pair conducts, to 1.2 V, where
* only the NMOS pair does at ss_cold; both work in between.
* Tails of twice the bias current
xnt ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=17 ps=17
xpt ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=17 ps=17
* Low-threshold pairs keep the two ranges overlapping at ss_cold; 32 um2 for offset
xnn1 source_gate ref ntail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=2.3 as=4.6 pd=18.3 ps=36.6
xnn2 n_sense sense ntail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=2.3 as=4.6 pd=18.3 ps=36.6
xpp1 sink_gate ref ptail ptail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.3 as=4.6 pd=18.3 ps=36.6
xpp2 p_sense sense ptail ptail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.3 as=4.6 pd=18.3 ps=36.6
* Small mirrors keep their poles well above the 7 to 14 MHz crossover at 4 mA
xpsd source_gate source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xpso drive source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xpnd n_sense n_sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xpno sink_gate n_sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xnkd sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xnko drive sink_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xnpd p_sense p_sense vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xnpo source_gate p_sense vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
* A pair that is cut off leaves its mirror diodes floating, and the ramp on sense pumped
* n_sense 0.1 V above vdd through the gate-drain capacitance. Equal 0.6 uA bleeds hold all
* four diodes on; they cancel at the output.
xbsg source_gate nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbns n_sense nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbkg sink_gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbps p_sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6

* Proportional-integral load on the amplifier output
* 24 kOhm sets the gain above the zero
xrpi drive pi vss sky130_fd_pr__res_high_po w=0.69 l=50
* 16.6 pF puts the zero near 400 kHz, under half the 1.0 to 1.8 MHz crossover with no load
xcpi1 pi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpi2 pi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpi3 pi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpi4 pi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpi5 pi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpi6 pi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpi7 pi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpi8 pi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpi9 pi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Preset the amplifier output while run is low
* A 1:1 replica of the gate driver carries the pull-up current, so the pass device is just
* off. Its current (9 uA at tt, 6 uA at ss_cold) flows only while run is low. After a run
* only a small correction is left, but from power-up the 16.6 pF starts at 0 V and comes
* within 17 mV of the preset 2.5 us after vdd reaches 1.62 V at ss_cold.
xppsw preset_supply run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xppre preset pbias preset_supply vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=17 ps=17
xnrep preset preset vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.3 pd=11.2 ps=16.7
xnpre1 drive run_n preset vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnpre2 pi run_n preset vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* Gate driver: common source into a current source, a resistor and a 1:100 replica
* The replica lowers the gate impedance as the load grows, so the loop gain stays nearly flat
* 97 kOhm sets the gate pole at light load
xrl vdd gate vss sky130_fd_pr__res_high_po w=0.69 l=205
* Twice the bias current keeps the common source out of deep weak inversion at no load
xpi0 gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=17 ps=17
xpdio gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.9 as=0.9 pd=6.6 ps=6.6
* 20 um at minimum L: sinks up to 0.3 mA at ss_cold with little capacitance on the amplifier output
xncs gate drive cs_source vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.3 pd=11.2 ps=16.7
* 1 kOhm: linearizes the driver
xrs cs_source vss vss sky130_fd_pr__res_high_po w=0.69 l=1

* Hold the pass device off while run is low
xpoff gate run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6

* Pass device
* 300 um: 4 mA at 0.27 V of dropout at ss_cold with the gate near 0.4 V
xpass vdrv gate vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=30 ad=43.5 as=46.4 pd=158.7 ps=169.3

* Feedback divider
* 10.3 and 80 kOhm: 1.355 V from 1.2 V, 15 uA, five times the pass leakage at ff_hot
xrtop vdrv tap vss sky130_fd_pr__res_high_po w=0.69 l=20.7
xrbot tap vss vss sky130_fd_pr__res_high_po w=0.69 l=168.4

* Minimum load
* 25 uA at tt (19 to 28 uA over the corners) from the bias mirror lifts the pass device's
* gm at no load, which sets the crossover there
xnbleed vdrv nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=41 ps=41

* Discharge vdrv while run is low
* 10 um: vdrv below 0.1 V within 0.3 us from 1 nF
xndis vdrv run_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.4 as=2.9 pd=5.6 ps=11.2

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
.ends baolift_rail_regulator

* Soft start and clock watch
.subckt baolift_rail_sequencer vref en clk ref run run_n pbias nbias vdd vss

* Clock buffer
xpck1 clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnck1 clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpck2 clk_p clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnck2 clk_p clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* Clock watch: timer a is cleared while clk is high, timer b while clk is low
* A clock stopped at either level lets one timer charge up to pbias. The charging current is
* an eighth of the bias current and the threshold is pbias, the bias current times 150 kOhm,
* so the timeout follows R C and not the supply. A PMOS gate holds the charge: it stays
* inverted up to pbias, and its oxide does not move with the resistor corner as a MIM would.
* 0.58 uA into 96 um2 of gate: 0.36 to 0.49 us over the corners and their crossings
xpta timer_a pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xnta timer_a clk_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xcta vdd timer_a vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.5 as=3.5 pd=25 ps=25
xptb timer_b pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xntb timer_b clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xctb vdd timer_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.5 as=3.5 pd=25 ps=25

* Threshold detectors: a quarter-size copy of the bias diode against a quarter of the bias current
xpda alive_a timer_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnda alive_a nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.6 ps=2.6
xpdb alive_b timer_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xndb alive_b nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.6 ps=2.6

* Clock present: both detectors high
xpw1 present_n alive_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xpw2 present_n alive_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnw1 present_n alive_a present_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnw2 present_mid alive_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xpw3 present present_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnw3 present present_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* Run: en and clock present
xpr1 run_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xpr2 run_n present vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnr1 run_n en run_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnr2 run_mid present vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xpr3 run run_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnr3 run run_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* Reference copy: NMOS-pair follower, so vref sees only gates
* Twice the bias current in the tail
xnbt buffer_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=17 ps=17
* 16 um2 pair for offset
xnb1 buffer_mirror vref buffer_tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=17 ps=17
xnb2 copy copy buffer_tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=17 ps=17
* Wide low-threshold mirror keeps its diode near the 1.2 V output at every supply, which
* holds the systematic offset to -3 to +2 mV
xpb1 buffer_mirror buffer_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.3 as=4.6 pd=18.3 ps=36.6
xpb2 copy buffer_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.3 as=4.6 pd=18.3 ps=36.6
* 1.8 pF holds the copy while the sampling capacitor draws its charge
xcres copy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 1 pF on the tail and 1.8 pF on the pin keep the copy's steps off vref (under 0.6 mV
* through 10 kOhm)
xctail buffer_tail vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcvref vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Sampling phases, non-overlapping through the delayed feedback; phase 2 held low while run is low
xpf1a phase1_mid clk_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xpf1b phase1 phase2_late phase1_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnf1a phase1 clk_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xnf1b phase1 phase2_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpf2a phase2_mid1 clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
xpf2b phase2_mid2 phase1_late phase2_mid1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
xpf2c phase2 run_n phase2_mid2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
xnf2a phase2 clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xnf2b phase2 phase1_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xnf2c phase2 run_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpf1n phase1_n phase1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnf1n phase1_n phase1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpf1l phase1_late phase1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnf1l phase1_late phase1_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpf2n phase2_n phase2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnf2n phase2_n phase2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpf2l phase2_late phase2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnf2l phase2_late phase2_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* Damp the logic's Miller kicks
* A floating PMOS stack node was kicked 0.45 V above vdd by the gate edge of the device below
* it, and the phases and the buffered clock 90 mV past the rails by their input edges, which
* broke the 2.1 V stress bound at ff_hot. 22 to 36 fF of MIM on each keeps them within about 60 mV.
xcf1 phase1_mid vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcf2 phase2_mid1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf3 phase2_mid2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf4 phase1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcf5 phase2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcck clk_n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Soft start: the sampling capacitor takes the copy in phase 1 and shares it into ref in phase 2
* Each clock cycle closes 12% of the gap, so the reference takes 17 cycles from 10 to 90%
* and vdrv follows it a few cycles behind.
* Low-threshold transmission gates pass mid-rail at ss_cold
xns1 copy phase1 sample vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xps1 copy phase1_n sample vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6
xns2 sample phase2 ref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xps2 sample phase2_n ref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6
* 80 fF and 0.57 pF
xcs sample vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcr ref vss sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
* Empty the reference while run is low, so every start ramps from 0 V
xnrst ref run_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
.ends baolift_rail_sequencer

.subckt baolift_rail vref en vdrv clk vdd vss
xregulator ref run run_n vdrv feedback feedback pbias nbias vdd vss baolift_rail_regulator
xsequencer vref en clk ref run run_n pbias nbias vdd vss baolift_rail_sequencer
.ends baolift_rail
