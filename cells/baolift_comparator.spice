* Baolift sampled comparator

.subckt baolift_comparator tap vref strobe up done vdd vss

* Preamplifier loads
* 20 um at w 0.69: about 57 kOhm, gain near 8 with the pair below
xr_load_t vdd pre_t vss sky130_fd_pr__res_xhigh_po w=0.69 l=20
xr_load_r vdd pre_r vss sky130_fd_pr__res_xhigh_po w=0.69 l=20

* Preamplifier input pair
* 10 um by 1.5 um: 1.8 mV offset sigma from AVt 5 mV.um
xm_in_t cas_t tap tail vss sky130_fd_pr__nfet_01v8 w=10 l=1.5 nf=2 ad=1.45 as=2.9 pd=5.6 ps=11.2
xm_in_r cas_r vref tail vss sky130_fd_pr__nfet_01v8 w=10 l=1.5 nf=2 ad=1.45 as=2.9 pd=5.6 ps=11.2

* Cascodes on the pair
* Gates on vdd need no bias. They keep the StrongARM kick on pre_t and pre_r off the
* input gates, where the soft vref source would turn it into a differential error.
xm_cas_t pre_t vdd cas_t vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.6 ps=8.6
xm_cas_r pre_r vdd cas_r vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.6 ps=8.6

* Hold the cascode nodes down while the tap is far below vref
* In start-up the tap side is cut off and its rising gate lifted cas_t to 2.12 V at
* ff_hot through the pair's gate capacitance. 55 fF each; the pole stays above 200 MHz.
xc_cas_t cas_t vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc_cas_r cas_r vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Preamplifier tail
* 10 um at w 0.69: about 15 uA with the tail near 0.46 V at tt
xr_tail tail vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=10

* Preamplifier output filter
* 54 fF on each output: the StrongARM pair's gate-drain capacitance kicked these
* 57 kOhm nodes 0.5 V above vdd at each precharge.
xc_pre_t pre_t vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc_pre_r pre_r vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* StrongARM clock and input pair
* 4 um by 0.3 um: with 2 um the StrongARM gave about half of a 2.7 mV input sigma over
* 30 samples, divided by the preamplifier gain near 8
xm_clock sa_tail strobe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xm_sa_t x_t pre_t sa_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.6 ps=8.6
xm_sa_r x_r pre_r sa_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.6 ps=8.6

* Regenerative pairs
* Low-threshold NMOS speed up regeneration, which starts with both outputs near 0.8 V
* at ss_cold (done 1.1 ns after strobe, against 1.4 ns with the regular device).
* 2 um NMOS cut their share of the offset.
xm_cn_t o_t o_r x_t vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xm_cn_r o_r o_t x_r vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xm_cp_t o_t o_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_cp_r o_r o_t vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* Precharge while strobe is low
* 1 um on o_t and o_r: the winning side must hold vdd while the other side rises, which
* kicked it 0.1 V above vdd at ff_hot with 0.5 um
xm_pre_ot o_t strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_pre_or o_r strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_pre_xt x_t strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm_pre_xr x_r strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* Damp the pair drains
* 9 fF each: the channel charge of the pair, drawn in as the clock device pulls sa_tail
* down, lifted x_t and x_r 0.16 V above vdd at ff_hot.
xc_x_t x_t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc_x_r x_r vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Sense both sides with equal loads
* Identical inverters keep the latch state off the StrongARM nodes, where a few percent
* of load imbalance would outweigh the 0.8 mV that reaches them.
xm_set_p set o_t vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_set_n set o_t vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm_rst_p reset o_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_rst_n reset o_r vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* Hold the decision in a NOR latch
xm_up_p1 up_mid reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xm_up_p2 up down up_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xm_up_n1 up reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm_up_n2 up down vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm_dn_p1 dn_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xm_dn_p2 down up dn_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xm_dn_n1 down set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm_dn_n2 down up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* Damp the NOR stack nodes
* 9 fF each: a repeated decision leaves the middle node floating at vdd, and the rising
* set or reset kicked it 0.11 V above vdd at ff_hot. Either stack order floats it in
* one sequence, so the node is loaded instead.
xc_up_mid up_mid vdd sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc_dn_mid dn_mid vdd sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Flag a settled decision
* The AOI22 pairs each side's set with the latch output it ends in, so done rises only
* after up has settled and the clock gate never sees the previous up with done high.
* The late inputs, up and down, sit next to resolved_n. At the bottom of the stacks a
* falling down or up kicked the floating middle node 0.18 V below vss, where it stayed
* while resolved_n was high (2.16 V drain to source at ff_hot).
xm_res_p1 res_top set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_res_p2 res_top up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_res_p3 resolved_n reset res_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_res_p4 resolved_n down res_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_res_n1 resolved_n up res_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_res_n2 res_n1 set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_res_n3 resolved_n down res_n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xm_res_n4 res_n3 reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* 9 fF: set and reset rising together in a close decision lifted resolved_n 0.07 V
* above vdd through the PMOS gates
xc_resolved resolved_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Buffer done
xm_done_p done resolved_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xm_done_n done resolved_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* Internal wiring, an estimate until drawn
cw_pre_t pre_t vss 5f
cw_pre_r pre_r vss 5f
cw_o_t o_t vss 2f
cw_o_r o_r vss 2f
.ends baolift_comparator
