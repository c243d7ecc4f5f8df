* Block stress test cells

* Stand-ins for the kit devices, so the deck runs without the PDK
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15
rds d s 10k
rgs g s 1meg
rbs b s 1meg
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15
rds d s 10k
rgs g s 1meg
rbs b s 1meg
.ends sky130_fd_pr__pfet_01v8

* The gate of xn sees 2.5 V, the drain of xp 2.2 V against its gate
.subckt dut g n p
xn out g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp n p p p sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends dut
