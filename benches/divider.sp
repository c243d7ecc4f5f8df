Baolift divider block bench
.options num_threads=1

* Supply through the package
vsup vsup 0 {vdd}
rsup vsup vdd_l 0.5
lsup vdd_l vdd 1n

* Output, 4.5 to 5.0 V at 5 ns, then a 40 mV step at 317 ns
vo vout 0 dc 5.0 pwl(0 4.5 5n 4.5 5.1n 5.0 317n 5.0 317.1n 5.04)

* Trim levels through the input impedance
vlo lo 0 0
vhi hi 0 {vdd}
rt0_4 lo c0t4 200
rt0_3 lo c0t3 200
rt0_2 lo c0t2 200
rt0_1 lo c0t1 200
rt0_0 lo c0t0 200
rt16_4 hi c16t4 200
rt16_3 lo c16t3 200
rt16_2 lo c16t2 200
rt16_1 lo c16t1 200
rt16_0 lo c16t0 200
rt31_4 hi c31t4 200
rt31_3 hi c31t3 200
rt31_2 hi c31t2 200
rt31_1 hi c31t1 200
rt31_0 hi c31t0 200

* Dividers at codes 0, 16 and 31
x0 vout c0t4 c0t3 c0t2 c0t1 c0t0 tap0 vdd 0 baolift_divider
x16 vout c16t4 c16t3 c16t2 c16t1 c16t0 tap16 vdd 0 baolift_divider
x31 vout c31t4 c31t3 c31t2 c31t1 c31t0 tap31 vdd 0 baolift_divider

* Comparators on the taps with their wiring
* Strobe at each clk edge from 290 ns, as the clock gate does
* The strobes start after the tracking sample, which needs no decision and would cost
* time steps at every edge. Each precharge kicks the tree output by 3 to 5 mV, so the
* 40 mV step comes 3 ns after one, once its tail has died away, and the settling
* window closes before the next strobe.
vref vref_source 0 1.2
rref vref_source vref 10k
vstrobe strobe_source 0 pulse(0 {vdd} 290n 100p 100p 3.9n 10n)
rstrobe strobe_source strobe 200
xc0 tap0 vref strobe up0 done0 vdd 0 baolift_comparator
xc16 tap16 vref strobe up16 done16 vdd 0 baolift_comparator
xc31 tap31 vref strobe up31 done31 vdd 0 baolift_comparator
cw0 tap0 0 10f
cw16 tap16 0 10f
cw31 tap31 0 10f
cup0 up0 0 10f
cup16 up16 0 10f
cup31 up31 0 10f
cdone0 done0 0 10f
cdone16 done16 0 10f
cdone31 done31 0 10f

.control
save v(vout) v(tap0) v(tap16) v(tap31) i(vo)

* Settled taps at 4.5 and 5.0 V
let settled_low = vector(3)
let settled_high = vector(3)
let idiv = 0
dc vo 4.5 5.0 0.5
let settled_low[0] = v(tap0)[0]
let settled_low[1] = v(tap16)[0]
let settled_low[2] = v(tap31)[0]
let settled_high[0] = v(tap0)[1]
let settled_high[1] = v(tap16)[1]
let settled_high[2] = v(tap31)[1]
let idiv = -i(vo)[1] / 3
destroy all

* Track the 0.5 V step for 285 ns, long after the string has shared the charge among
* its taps and short against the 4 us of the string as a whole
tran 5p 320n 0 2n
linearize v(vout) v(tap0) v(tap16) v(tap31)

* Check that the run finished
let idx_track = 289.9n/5p
let idx_pre = 316.9n/5p
let idx_end = 319.9n/5p
if time[length(time) - 1] < 319.9n
  echo error tran stopped early
  quit 1
end
let t_step = 317n

* Tracking, settling and ratio for each code
let slot = 0
foreach code 0 16 31
  let ideal = 1.2/(4.5 + 0.03125*$code)
  let low = settled_low[slot]
  let high = settled_high[slot]
  let ratio = high/5.0
  let error = 100*(ratio/ideal - 1)
  if abs(error) > 5
    echo error code $code false operating point
    quit 1
  end
  let tracking = 100*((v(tap$code)[idx_track] - low)/(high - low) - 1)

  let pre = v(tap$code)[idx_pre]
  let final = pre + ratio*(v(vout)[idx_end] - v(vout)[idx_pre])
  let outside = abs(v(tap$code) - final) gt 1m and time le time[idx_end]
  let t_last = vecmax(time*outside)
  let settle = (t_last - t_step)/1n
  echo code $code tap_v $&high ratio $&ratio ideal $&ideal
  if t_last < t_step
    echo error code $code tap never left the band
    quit 1
  end
  if t_last >= time[idx_end]
    echo error code $code tap never settled
  end
  echo settle_ns = $&settle
  echo ratio_error_pct = $&error
  echo tracking_pct = $&tracking
  let slot = slot + 1
end

* Current from the output at 5 V
let idiv_ua = idiv/1u
echo idiv_ua = $&idiv_ua
.endc
.end
