Baolift clock generator dead time and bottom-plate edges
.options num_threads=1

vsup vdd 0 {vdd}
vdrv vdrv 0 1.43
vout vout 0 5

* Phase from the clock gate, toggling every 10 ns
vphase phase_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
rphase phase_src phase 200

xgen phase ck_a ck_b vdd 0 baolift_clkgen
xcore ck_a ck_b vdrv vout vdd 0 baolift_core

.param gain={(5-vdd)/4}
.ic v(xcore.st1)={vdd+gain} v(xcore.st2)={vdd+2*gain} v(xcore.st3)={vdd+3*gain}

.save v(vdd) v(ck_a) v(ck_b) v(xcore.xs2.plate_a) v(xcore.xs2.plate_b) v(phase)
.tran 10p 130n
.control
run
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2
let low = 0.1*1.43
let high = 0.9*1.43

* Measure the last two cycles
meas tran gap_ab trig v(ck_a) val=$&half fall=5 targ v(ck_b) val=$&half rise=5
meas tran gap_ba trig v(ck_b) val=$&half fall=5 targ v(ck_a) val=$&half rise=5
meas tran rise_a trig v(xcore.xs2.plate_a) val=$&low rise=5 targ v(xcore.xs2.plate_a) val=$&high rise=5
meas tran fall_a trig v(xcore.xs2.plate_a) val=$&high fall=5 targ v(xcore.xs2.plate_a) val=$&low fall=5
meas tran delay_a trig v(phase) val=$&half rise=5 targ v(xcore.xs2.plate_a) val=0.715 rise=5

* Report in ns
let dead_ab = gap_ab*1e9
let dead_ba = gap_ba*1e9
let edge_rise = rise_a*1e9
let edge_fall = fall_a*1e9
let delay = delay_a*1e9
echo "dead_time_ns = $&dead_ab"
echo "dead_time_ns = $&dead_ba"
echo "plate_edge_ns = $&edge_rise"
echo "plate_edge_ns = $&edge_fall"
echo "phase_to_plate_ns = $&delay"
.endc
.end
