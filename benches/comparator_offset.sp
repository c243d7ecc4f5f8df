Baolift comparator input offset

.options num_threads=1

* Supply through the package
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd_wire 0.5
lsupply vdd_wire vdd 1n

* One strobe, 1 ns after the operating point
vstrobe strobe_source 0 pulse(0 {vdd} 1n 100p 100p 3.9n 10n)
rstrobe strobe_source strobe 200

* Reference through its source resistance
vref vref_source 0 1.2
rref vref_source vref 10k

* Tap, moved by the search below
vtap tap_source 0 dc 1.2
rtap tap_source tap 180k
ctap tap tap_source 2p

xdut tap vref strobe up done vdd 0 baolift_comparator

* Next stage, the clock gate inputs and wiring
cup up 0 10f
cdone done 0 10f

.control
save v(up) v(done) v(vdd)

* Keep the search state outside the transient plots, which each step destroys
let low = -24e-3
let high = 24e-3
let level = 0
let last = 0
let half = 0
let decision = 0
let up_low = 0
let up_high = 0
let ran = 1

* Search the tap for the flip of the decision, 24 mV either side of vref
* Each step starts from its own operating point, so no decision carries over to the next.
let step = -2
while step lt 12
  if step eq -2
    let level = 1.2 + low
  else
    if step eq -1
      let level = 1.2 + high
    else
      let level = 1.2 + (low + high) / 2
    end
  end
  alter vtap dc = $&level
  tran 10p 4.8n
  let last = length(time) - 1
  let ran = ran and time[last] gt 4.79e-9
  let half = v(vdd)[last] / 2
  let decision = v(up)[last] gt half and v(done)[last] gt half
  destroy all

  if step eq -2
    let up_low = decision
  end
  if step eq -1
    let up_high = decision
  end
  if step ge 0
    if decision
      let low = level - 1.2
    else
      let high = level - 1.2
    end
  end
  let step = step + 1
end

* Fail a sample whose run stopped early or whose offset lies outside the range
if ran eq 0
  echo error tran stopped early
  quit 1
end
if up_low eq 0 or up_high eq 1
  echo error the decision does not flip within 24 mV of vref
  quit 1
end

let offset_mv = 1e3 * (low + high) / 2
echo offset_mv = $&offset_mv
.endc

.end
