Baolift rail regulator through clock stops
.options num_threads=1

* Supply through the package
vsup vdd_in 0 {vdd}
rsup vdd_in vdd_r 0.5
lsup vdd_r vdd 1n

* Reference, and en rising at 0.1 us, before the clock starts
vref_src vref_in 0 1.2
rref vref_in vref 10k
ven_src en_in 0 pwl(0 0 0.1u 0 0.1001u {vdd})
ren en_in en 200

* Clock, 50 MHz: low until 0.295 us, after en has risen, then stopped low from 1.795 to
* 2.795 us and high from 4.205 us to the end
* The gate switches only while the clock is at the level it holds, so no edge is cut.
vclk_src clk_free 0 pulse(0 {vdd} 0 0.1n 0.1n 9.9n 20n)
vstop_low stop_low 0 pwl(0 0 0.295u 0 0.2951u 1 1.795u 1 1.7951u 0 2.795u 0 2.7951u 1)
vstop_high stop_high 0 pwl(0 0 4.205u 0 4.2051u 1)
bclk clk_gated 0 v = v(clk_free)*v(stop_low)*(1 - v(stop_high)) + {vdd}*v(stop_high)
rclk clk_gated clk 200

xdut vref en vdrv clk vdd 0 baolift_rail

.control
save all
tran 0.5n 4.9u
write rail_clock.raw

* en high before the clock runs: vdrv must stay at 0 V
meas tran early_level max v(vdrv) from=0.1u to=0.3u

* Settled level before the first stop
meas tran settled avg v(vdrv) from=1.6u to=1.79u
meas tran vdd_level find v(vdd) at=1u
let half = vdd_level/2
let sag = 0.97*settled
let low_level = 0.1*settled
let high_level = 0.9*settled

* Clock stopped low: last falling edge to the start of the discharge
meas tran last_fall when v(clk)=$&half fall=last from=1.7u to=2.7u
meas tran discharge_start when v(vdrv)=$&sag fall=1 from=1.79u to=2.79u
let timeout_low = (discharge_start - last_fall)*1e6
let stop_end = last_fall + 1u
meas tran stop_level find v(vdrv) at=$&stop_end

* Restart: 10 to 90% of the level before the stop
meas tran first_rise when v(clk)=$&half rise=1 from=2.79u to=2.9u
meas tran restart_start when v(vdrv)=$&low_level rise=1 from=2.79u to=4.2u
meas tran restart_end when v(vdrv)=$&high_level rise=1 from=2.79u to=4.2u
let restart = (restart_end - restart_start)*1e6
let restart_delay = (restart_start - first_rise)*1e9

* Clock stopped high: last rising edge to the start of the discharge
meas tran second_level avg v(vdrv) from=4.0u to=4.19u
let second_sag = 0.97*second_level
meas tran last_rise when v(clk)=$&half rise=last from=4.1u to=4.9u
meas tran discharge_high when v(vdrv)=$&second_sag fall=1 from=4.19u to=4.9u
let timeout_high = (discharge_high - last_rise)*1e6

echo "settled $&settled V, $&second_level V before the second stop"
echo "vdrv reaches 10% $&restart_delay ns after the first clock edge of the restart"
echo "early_en_v = $&early_level"
echo "clock_timeout_us = $&timeout_low"
echo "clock_timeout_us = $&timeout_high"
echo "clock_discharge_v = $&stop_level"
echo "clock_restart_us = $&restart"
.endc
.end
