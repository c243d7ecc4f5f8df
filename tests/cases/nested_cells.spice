* Nested test cells

* Stand-ins for the kit devices, so the deck runs without the PDK
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
rds d s 10k
rgs g s 1meg
rbs b s 1meg
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=0.35
rds d s 10k
rgs g s 1meg
rbs b s 1meg
.ends sky130_fd_pr__pfet_01v8_lvt
.subckt sky130_fd_pr__diode_pw2nd_05v5 a k area=1
rak a k 1meg
.ends sky130_fd_pr__diode_pw2nd_05v5

.subckt leaf in out bulk
xn out in mid bulk sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.6 ps=4.6
XP MID IN OUT OUT sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ; lower case is not required
rmid mid 0 20k
.ends leaf

.subckt branch top bottom
xleaf top node bottom leaf
xd1 bottom node sky130_fd_pr__diode_pw2nd_05v5 area=1
rnode node gnd 50k
.ends branch
