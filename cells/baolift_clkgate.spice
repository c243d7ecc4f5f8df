* Baolift clock gate

.subckt baolift_clkgate clk en up done strobe phase vdd vss

* Buffer clk
xm_in1_p clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_in1_n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm_in2_p clk_b clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xm_in2_n clk_b clk_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* Delay clk by the strobe width
* L 0.5 with 35 fF on each node: about 1 ns a stage at tt. Long-channel inverters on
* bare nodes kicked their own outputs 0.5 V past the rails through the gate-drain
* capacitance, so the delay comes from the capacitors instead.
xm_dl1_p delay1 clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_dl1_n delay1 clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xc_dl1 delay1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm_dl2_p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_dl2_n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xc_dl2 delay2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm_dl3_p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_dl3_n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xc_dl3 delay3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm_dl4_p delay4 delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_dl4_n delay4 delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xc_dl4 delay4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Square up the delayed copy
xm_sq1_p late_n delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_sq1_n late_n delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm_sq2_p late late_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_sq2_n late late_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* Strobe on either clk edge, XOR as an AOI22
* clk_n enters the falling-edge term, one inverter ahead of clk_b, to balance the two edges.
xm_x_p1 x_top clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xm_x_p2 x_top late_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xm_x_p3 strobe_n clk_n x_top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xm_x_p4 strobe_n late x_top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xm_x_n1 strobe_n clk_b x_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_x_n2 x_n1 late_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_x_n3 strobe_n clk_n x_n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_x_n4 x_n3 late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* Drive strobe
* 3 um: 0.1 ns edges into the comparator clock and precharge gates
xm_st_p strobe strobe_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
xm_st_n strobe strobe_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6

* Gate the toggle, go = up and done and strobe and en
* en sits next to window_n. The stack middle nodes float after some input sequences
* whatever the order (en falling with strobe low, strobe falling with en low, up falling
* with done low), and the falling gate kicked them 0.19 V below vss at ff_hot, so each
* carries 9 fF. go_mid carries 20 fF, because the 3 um PMOS above it inject more
* channel charge as they turn off.
xm_g1_p1 resolved_n up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_g1_p2 resolved_n done vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_g1_n1 resolved_n done g1_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_g1_n2 g1_mid up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_g2_p1 window_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_g2_p2 window_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_g2_n1 window_n en g2_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_g2_n2 g2_mid strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_go_p1 go_mid resolved_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
xm_go_p2 go window_n go_mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
xm_go_n1 go resolved_n vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.1 ps=2.1
xm_go_n2 go window_n vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.1 ps=2.1
xc_g1_mid g1_mid vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc_g2_mid g2_mid vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc_go_mid go_mid vdd sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xm_gon_p go_n go vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_gon_n go_n go vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* Master latch, open while go is low
xm_mi_n toggle go_n master vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm_mi_p toggle go master vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm_ma_p master_n master vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_ma_n master_n master vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm_mk_p master_fb master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xm_mk_n master_fb master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xm_mf_n master_fb go master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xm_mf_p master_fb go_n master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* 9 fF: go and go_n switch the two transmission gates a little apart, which kicked
* master 0.15 V above vdd at ff_hot
xc_master master vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Slave latch, open while go is high
xm_si_n master_n go slave vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_si_p master_n go_n slave vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_sa_p slave_n slave vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_sa_n slave_n slave vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm_sk_p toggle slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xm_sk_n toggle slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xm_sf_n toggle go_n slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xm_sf_p toggle go slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* Drive phase
* 2 um: 0.1 ns edges into the clkgen input and wiring
xm_ph_p phase slave vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xm_ph_n phase slave vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* Internal wiring, an estimate until drawn
cw_go go vss 2f
cw_slave slave vss 2f
.ends baolift_clkgate
