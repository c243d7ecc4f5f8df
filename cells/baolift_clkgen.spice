* Baolift non-overlap clock generator

.subckt baolift_clkgen phase ck_a ck_b vdd vss

* Phase and its complement
xp_in1 phase_n phase vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn_in1 phase_n phase vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xp_in2 phase_p phase_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn_in2 phase_p phase_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* Branch A: ck_a = NOR(phase_n, late_b)
xpa1 nor_a_mid phase_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
xpa2 nor_a late_b nor_a_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
xna1 nor_a phase_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xna2 nor_a late_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* Branch B: ck_b = NOR(phase_p, late_a)
xpb1 nor_b_mid phase_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
xpb2 nor_b late_a nor_b_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
xnb1 nor_b phase_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnb2 nor_b late_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* Output buffers for eight driver inputs
xpa3 buf_a nor_a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
xna3 buf_a nor_a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
xpa4 ck_a buf_a vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.5 as=2.9 pd=11 ps=22
xna4 ck_a buf_a vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.8 as=1.5 pd=6 ps=11
xpb3 buf_b nor_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
xnb3 buf_b nor_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
xpb4 ck_b buf_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.5 as=2.9 pd=11 ps=22
xnb4 ck_b buf_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.8 as=1.5 pd=6 ps=11

* Dead-time delay from each output back to the other NOR
* Short devices with 10 fF on each node set the dead time and are taken after the
* output buffers, so that it holds at their load. Long-channel delay inverters kicked
* their outputs 0.35 V past the rails through the gate-drain capacitance.
xpda1 da1 ck_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnda1 da1 ck_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xcda1 da1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xpda2 late_a da1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnda2 late_a da1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xcda2 late_a vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xpdb1 db1 ck_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xndb1 db1 ck_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xcdb1 db1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xpdb2 late_b db1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xndb2 late_b db1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xcdb2 late_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Output wiring to the eight drivers, an estimate until drawn
cw_a ck_a vss 60f
cw_b ck_b vss 60f
.ends baolift_clkgen
