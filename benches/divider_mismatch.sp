Baolift divider ratio under mismatch
.options num_threads=1

* Supply and output
vsup vdd 0 {vdd}
vo vout 0 5.0

* Trim levels, code 16 in the tree
vlo lo 0 0
vhi hi 0 {vdd}
rt4 hi c4 200
rt3 lo c3 200
rt2 lo c2 200
rt1 lo c1 200
rt0 lo c0 200

* Read the taps of codes 0, 16 and 31 directly, since no current flows in the tree at dc
xdut vout c4 c3 c2 c1 c0 tap vdd 0 baolift_divider

.control
op
let ratio0 = v(xdut.t0)/v(vout)
let ratio16 = v(xdut.t16)/v(vout)
let ratio31 = v(xdut.t31)/v(vout)
foreach code 0 16 31
  let ideal = 1.2/(4.5 + 0.03125*$code)
  let ratio = ratio$code
  let error = 100*(ratio/ideal - 1)
  if abs(error) > 5
    echo error code $code false operating point
    quit 1
  end
  echo code $code ratio $&ratio
  echo ratio_error_pct = $&error
end
.endc
.end
