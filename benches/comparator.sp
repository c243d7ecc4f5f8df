Baolift comparator testbench

.options num_threads=1

* Supply through the package
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd_wire 0.5
lsupply vdd_wire vdd 1n

* Strobe, 4 ns high every 10 ns from 10 ns
vstrobe strobe_source 0 pulse(0 {vdd} 10n 100p 100p 3.9n 10n)
rstrobe strobe_source strobe 200

* Reference through its source resistance
vref vref_source 0 1.2
rref vref_source vref 10k

* Tap, 0.1 mV below vref for even decisions and above it for odd ones
* The 2 pF returns to the tap source rather than to ground so that the tap follows each
* step at once. The source is an AC ground, so the kickback sees the same impedance.
vtap tap_source 0 pwl(0 1.1999 15n 1.1999 15.1n 1.2001 25n 1.2001 25.1n 1.1999
+ 35n 1.1999 35.1n 1.2001 45n 1.2001 45.1n 1.1999 55n 1.1999 55.1n 1.2001
+ 65n 1.2001 65.1n 1.1999 75n 1.1999 75.1n 1.2001)
rtap tap_source tap 180k
ctap tap tap_source 2p

xdut tap vref strobe up done vdd 0 baolift_comparator

* Next stage, the clock gate inputs and wiring
cup up 0 10f
cdone done 0 10f

* Start from the opposite of the first decision
.ic v(up)=0

.control
save all
tran 10p 95n
write comparator.raw

* Check the preamplifier bias
let tail_start = v(xdut.tail)[100]
let pre_start = v(xdut.pre_t)[100]
echo preamplifier tail $&tail_start V, outputs $&pre_start V
meas tran supply_v avg v(vdd) from=1n to=9n
let half = supply_v / 2

* Check every decision
let resolve_worst = 0
let wrong = 0
let missing = 0
let k = 0
while k lt 8
  let start = 10e-9 + k * 10e-9
  let window = start - 1e-9
  let sample = start + 3.8e-9
  let expected = 1 - k + 2 * floor(k / 2)

  let decision_delay = -99
  meas tran decision_delay trig v(strobe) val=$&half rise=1 td=$&window targ v(done) val=$&half rise=1 td=$&window
  if decision_delay lt -1
    echo decision $&k never resolved
    let missing = missing + 1
  else
    if decision_delay gt resolve_worst
      let resolve_worst = decision_delay
    end
  end

  let decision_up = -99
  meas tran decision_up find v(up) at=$&sample
  let decision_done = -99
  meas tran decision_done find v(done) at=$&sample
  if decision_up lt -1 or decision_done lt -1
    let missing = missing + 1
  else
    let got = decision_up gt half
    if got ne expected or decision_done lt half
      echo decision $&k wrong, up $&decision_up V, done $&decision_done V
      let wrong = wrong + 1
    end
  end
  let k = k + 1
end

* Measure kickback at the tap
let kick = v(tap) - v(tap_source)
let kick_high = 1
let kick_low = -1
meas tran kick_high max kick from=9n to=95n
meas tran kick_low min kick from=9n to=95n

* Measure supply current over eight decisions
let idd_avg = 1
meas tran idd_avg avg i(vsupply) from=10n to=90n

* Report, failing every figure when a measurement did not run
if missing gt 0
  echo $&missing measurements did not run
  let resolve_worst = 99e-9
  let wrong = wrong + missing
end
let resolve_ns = resolve_worst * 1e9
let wrong_decisions = wrong
let kickback_mv = 1e3 * abs(kick_high)
if abs(kick_low) gt abs(kick_high)
  let kickback_mv = 1e3 * abs(kick_low)
end
let idd_ua = -1e6 * idd_avg
if idd_avg gt 0
  let idd_ua = 1e6
end
echo resolve_ns = $&resolve_ns
echo wrong_decisions = $&wrong_decisions
echo kickback_mv = $&kickback_mv
echo idd_ua = $&idd_ua
.endc

.end
