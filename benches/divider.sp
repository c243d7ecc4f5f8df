Baolift divider block bench
.options num_threads=1

* Supply through the package
vsup vsup 0 {vdd}
rsup vsup vdd_l 0.5
lsup vdd_l vdd 1n

* Output source for each code, 40 mV step at 20 ns
vo0 vout0 0 pwl(0 5.0 20n 5.0 20.1n 5.04)
vo16 vout16 0 pwl(0 5.0 20n 5.0 20.1n 5.04)
vo31 vout31 0 pwl(0 5.0 20n 5.0 20.1n 5.04)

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
x0 vout0 c0t4 c0t3 c0t2 c0t1 c0t0 tap0 vdd 0 baolift_divider
x16 vout16 c16t4 c16t3 c16t2 c16t1 c16t0 tap16 vdd 0 baolift_divider
x31 vout31 c31t4 c31t3 c31t2 c31t1 c31t0 tap31 vdd 0 baolift_divider

* Comparator input and wiring
cl0 tap0 0 30f
cl16 tap16 0 30f
cl31 tap31 0 30f

.control
save time v(vout0) v(vout16) v(vout31) v(tap0) v(tap16) v(tap31) i(vo16)
tran 5p 40n
linearize v(vout0) v(vout16) v(vout31) v(tap0) v(tap16) v(tap31) i(vo16)

* Check that the run finished
let idx_pre = 19n/5p
let idx_end = length(time) - 1
if time[idx_end] < 39.9n
  echo error tran stopped early
  quit 1
end
let t_step = 20n

* Settled ratio and settling for each code
foreach code 0 16 31
  let ideal = 1.2/(4.5 + 0.03125*$code)
  let pre = v(tap$code)[idx_pre]
  let ratio = pre/v(vout$code)[idx_pre]
  let final = pre + ratio*(v(vout$code)[idx_end] - v(vout$code)[idx_pre])
  let outside = abs(v(tap$code) - final) gt 1m
  let t_last = vecmax(time*outside)
  let settle = (t_last - t_step)/1n
  let error = 100*(ratio/ideal - 1)
  echo code $code tap_v $&pre ratio $&ratio ideal $&ideal
  if abs(error) > 5
    echo error code $code false operating point
    quit 1
  end
  if t_last < t_step
    echo error code $code tap never left the band
    quit 1
  end
  if t_last >= time[idx_end]
    echo error code $code tap never settled
  end
  echo settle_ns = $&settle
  echo ratio_error_pct = $&error
end

* Current from the output at 5 V
let idiv = -i(vo16)[idx_pre]/1u
echo idiv_ua = $&idiv
.endc
.end
