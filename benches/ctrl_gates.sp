Baolift control logic gate-level check

.options num_threads=1

vsupply vdd 0 {vdd}

* Clock, 50 MHz, rising edges at 10 ns plus multiples of 20 ns
vclk clk_source 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rclk clk_source clk 200

* en high from 33 ns to 233 ns, so run is due at the 70 ns edge
ven en_source 0 pwl(0 0 33n 0 33.1n {vdd} 233n {vdd} 233.1n 0)
ren en_source en 200

* up falls 1 ns after the 140 ns falling edge, so ready is due at the 150 ns edge
vup up_source 0 pwl(0 {vdd} 141n {vdd} 141.1n 0)
rup up_source up 200

xdut clk en up run ready vdd 0 baolift_ctrl

* Clock gate input and wiring, an estimate
crun run 0 20f
cready ready 0 20f

.control
save v(clk) v(en) v(up) v(run) v(ready)
tran 20p 260n

let half = 0.5 * vecmax(v(clk))
let run_rise = -1
let ready_rise = -1
let run_fall = -1
let ready_fall = -1
meas tran run_rise when v(run)=$&half rise=1
meas tran ready_rise when v(ready)=$&half rise=1
meas tran run_fall when v(run)=$&half fall=1
meas tran ready_fall when v(ready)=$&half fall=1

* Delays from the due clk edge, and from en falling
let run_delay_ns = (run_rise - 70e-9) * 1e9
let ready_delay_ns = (ready_rise - 150e-9) * 1e9
let run_off_ns = (run_fall - 233e-9) * 1e9
let ready_off_ns = (ready_fall - 233e-9) * 1e9
echo run_delay_ns = $&run_delay_ns
echo ready_delay_ns = $&ready_delay_ns
echo run_off_ns = $&run_off_ns
echo ready_off_ns = $&ready_off_ns
.endc

.end
