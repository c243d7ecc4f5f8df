Baolift rail regulator under driver charge packets
.options num_threads=1

* Supply through the package
vsup vdd_in 0 {vdd}
rsup vdd_in vdd_r 0.5
lsup vdd_r vdd 1n

* Reference and enable: en rises at 0.1 us, falls at 2.6 us, rises again at 3.6 us
vref_src vref_in 0 1.2
rref vref_in vref 10k
ven_src en_in 0 pwl(0 0 0.1u 0 0.1001u {vdd} 2.6u {vdd} 2.6001u 0 3.6u 0 3.6001u {vdd})
ren en_in en 200

* Clock, 50 MHz
vclk_src clk_in 0 pulse(0 {vdd} 0 0.1n 0.1n 9.9n 20n)
rclk clk_in clk 200

xdut vref en vdrv clk vdd 0 baolift_rail

* Driver packets 2 ns after every clock edge: 35 pC from 0.1 us, 10 pC from 1.1 us, none from 2.1 us
vpk35 pk35 0 pulse(0 1 0.102u 0.1n 0.1n 0.4n 10n 100)
vpk10 pk10 0 pulse(0 1 1.102u 0.1n 0.1n 0.4n 10n 100)
* Scale each packet with vdrv, as the drivers' charge does, so that the ramp sees its real load
bpkt vdrv 0 i = (70m*v(pk35) + 20m*v(pk10))*max(v(vdrv), 0)/1.45

.control
save v(vdrv) v(vdd) i(vsup) v(vref)
tran 0.2n 4.1u

* Ramp after the first en rise, against the level under the 10 pC packets
meas tran settled avg v(vdrv) from=1.4u to=2.1u
let low_level = 0.1*settled
let high_level = 0.9*settled
meas tran ramp_start when v(vdrv)=$&low_level rise=1
meas tran ramp_end when v(vdrv)=$&high_level rise=1
let ramp = (ramp_end - ramp_start)*1e6

* Droop: each 10 ns period against its own mean, in windows that open 0.3 us into each
* packet phase (the first after the ramp), so that the slow tail of the soft start is not counted
* linearize puts the wave on the 0.2 ns grid of the tran line
linearize v(vdrv)
let wave = v(vdrv)
let grid = 0.2n
let period = 10n/grid
let droop = 0
let step = 0
let starts = vector(2)
let counts = vector(2)
let starts[0] = 0.8u/grid
let counts[0] = 30
let starts[1] = 1.4u/grid
let counts[1] = 70
let w = 0
while w < 2
  let k = 0
  while k < counts[w]
    let first = starts[w] + k*period
    let last = first + period - 1
    let segment = wave[first,last]
    let dip = (mean(segment) - vecmin(segment))*1e3
    if dip > droop
      let droop = dip
    end
    if (vecmax(segment) - vecmin(segment))*1e3 > step
      let step = (vecmax(segment) - vecmin(segment))*1e3
    end
    let k = k + 1
  end
  let w = w + 1
end
set droop_text = $&droop
set step_text = $&step
setplot tran1
meas tran light_mean avg v(vdrv) from=1.4u to=2.1u

* Supply ring at the macro during the packets
meas tran vdd_mean avg v(vdd) from=0.8u to=2.1u
meas tran vdd_high max v(vdd) from=0.8u to=2.1u
meas tran vdd_low min v(vdd) from=0.8u to=2.1u
let ring = vdd_high - vdd_mean
if vdd_mean - vdd_low > ring
  let ring = vdd_mean - vdd_low
end

* Highest vdrv from the end of the first ramp to the end of the run
meas tran peak max v(vdrv) from=$&ramp_end to=4.1u

* Quiet window: vdd current once vdrv has settled after the packets
meas tran quiet_supply avg i(vsup) from=2.5u to=2.6u
meas tran quiet_start find v(vdrv) at=2.5u
meas tran quiet_end find v(vdrv) at=2.6u
let iq = -quiet_supply*1e6
let drift = (quiet_end - quiet_start)*1e3

* vref after each en rise: its largest departure, either way, from the level just before
meas tran vref_before1 find v(vref) at=0.099u
meas tran vref_low1 min v(vref) from=0.1u to=1.1u
meas tran vref_high1 max v(vref) from=0.1u to=1.1u
meas tran vref_before2 find v(vref) at=3.599u
meas tran vref_low2 min v(vref) from=3.6u to=4.1u
meas tran vref_high2 max v(vref) from=3.6u to=4.1u
let dip1 = (vref_before1 - vref_low1)*1e3
if (vref_high1 - vref_before1)*1e3 > dip1
  let dip1 = (vref_high1 - vref_before1)*1e3
end
let dip2 = (vref_before2 - vref_low2)*1e3
if (vref_high2 - vref_before2)*1e3 > dip2
  let dip2 = (vref_high2 - vref_before2)*1e3
end

* End of the en-low interval
meas tran discharge_level find v(vdrv) at=3.59u

echo "ramp from $&ramp_start to $&ramp_end s, vdrv drift $&drift mV over the quiet window"
echo "largest swing within one period $step_text mV"
echo "ramp_us = $&ramp"
echo "droop_mv = $droop_text"
echo "vdrv_max_v = $&peak"
echo "vdrv_v = $&light_mean"
echo "vdd_ring_v = $&ring"
echo "discharge_v = $&discharge_level"
echo "iq_ua = $&iq"
echo "vref_dip_mv = $&dip1"
echo "vref_dip_mv = $&dip2"
.endc
.end
