Baolift phase splitter and bottom-plate edges
.options num_threads=1

vsup vdd 0 {vdd}
vdrv vdrv 0 1.355
vout vout 0 5

* Phase from the clock gate, toggling every 10 ns
vphase phase_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
rphase phase_src phase 200

xgen phase ck_a ck_b vdd 0 baolift_clkgen
xcore ck_a ck_b vdrv vout vdd 0 baolift_core

.param gain={(5-vdd)/4}
.ic v(xcore.st1)={vdd+gain} v(xcore.st2)={vdd+2*gain} v(xcore.st3)={vdd+3*gain}

.save v(vdd) v(ck_a) v(ck_b) v(xcore.xs2_plate_a) v(xcore.xs2_plate_b) v(phase)
.tran 10p 130n
.control
run
meas tran vdd_level find v(vdd) at=1n
let low = 0.1*1.355
let mid = 0.5*1.355
let vhalf = 0.5*vdd_level
let high = 0.9*1.355

* Measure the first cycle after 85 ns, the pump near its ladder
* The fall is taken after 95 ns, clear of the dip that follows the rising plate's jump
meas tran rise_a trig v(xcore.xs2_plate_a) val=$&low rise=1 td=85n targ v(xcore.xs2_plate_a) val=$&high rise=1 td=85n
meas tran fall_a trig v(xcore.xs2_plate_a) val=$&high fall=1 td=95n targ v(xcore.xs2_plate_a) val=$&low fall=1 td=95n
meas tran lead_a trig v(xcore.xs2_plate_a) val=$&mid rise=1 td=85n targ v(xcore.xs2_plate_b) val=$&mid fall=1 td=85n
meas tran lead_b trig v(xcore.xs2_plate_b) val=$&mid rise=1 td=85n targ v(xcore.xs2_plate_a) val=$&mid fall=1 td=85n
meas tran delay_a trig v(phase) val=$&vhalf rise=1 td=85n targ v(xcore.xs2_plate_a) val=$&mid rise=1 td=85n

* Report in ns
let edge_rise = rise_a*1e9
let edge_fall = fall_a*1e9
let lead_ab = lead_a*1e9
let lead_ba = lead_b*1e9
let delay = delay_a*1e9
echo "plate_edge_ns = $&edge_rise"
echo "plate_edge_ns = $&edge_fall"
echo "plate_lead_ns = $&lead_ab"
echo "plate_lead_ns = $&lead_ba"
echo "phase_to_plate_ns = $&delay"
.endc
.end
