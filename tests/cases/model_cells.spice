* Cells for the bench's netlist check

.subckt leaf a b vss
xn a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends leaf

.subckt parent a b vss
xleaf a b vss leaf
.ends parent

.subckt empty a b
r1 a b 1k
.ends empty
