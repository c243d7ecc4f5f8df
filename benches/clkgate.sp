Baolift clock gate testbench

.options num_threads=1

* Supply through the package
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd_wire 0.5
lsupply vdd_wire vdd 1n

* Clock, 50 MHz, edges every 10 ns from 5 ns
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_source clk 200

* Decisions at edges 0 to 7, from 5 ns
* 0: up, done 0.8 ns after the edge, toggles
* 1, 2: up, done 1.5 ns after the edge, toggle (latency)
* 3: up, done 8 ns after the edge, after the strobe has ended at every corner, holds
* 4: down, done 0.8 ns after the edge, holds
* 5: up, done on time, en low, holds
* 6: up, done 1.5 ns after the edge, en high again, toggles
* 7: up, done 0.8 ns after the edge, toggles
ven en_source 0 pwl(0 {vdd} 52n {vdd} 52.1n 0 62n 0 62.1n {vdd})
ren en_source en 200
vup up_source 0 pwl(0 0 5.5n 0 5.6n {vdd} 45.5n {vdd} 45.6n 0 55.5n 0 55.6n {vdd})
rup up_source up 200
vdone done_source 0 pwl(0 0
+ 5.8n 0 5.9n {vdd} 9.5n {vdd} 9.6n 0
+ 16.5n 0 16.6n {vdd} 19.5n {vdd} 19.6n 0
+ 26.5n 0 26.6n {vdd} 29.5n {vdd} 29.6n 0
+ 43n 0 43.1n {vdd} 44.4n {vdd} 44.5n 0
+ 45.8n 0 45.9n {vdd} 49.5n {vdd} 49.6n 0
+ 55.8n 0 55.9n {vdd} 59.5n {vdd} 59.6n 0
+ 66.5n 0 66.6n {vdd} 69.5n {vdd} 69.6n 0
+ 75.8n 0 75.9n {vdd} 79.5n {vdd} 79.6n 0)
rdone done_source done 200

xdut clk en up done strobe phase vdd 0 baolift_clkgate

* Comparator strobe input with its wiring, and the clkgen input with its wiring
* Both loads are estimates from gate area.
cstrobe strobe 0 20f
cphase phase 0 10f

* Start with the phase low
.ic v(xdut.slave)={vdd}

.control
save all
tran 10p 85n
write clkgate.raw

meas tran supply_v avg v(vdd) from=1n to=4n
let half = supply_v / 2
let missing = 0

* Measure the strobe width at every edge
let strobe_min = 1
let strobe_max = 0
let k = 0
while k lt 8
  let window = 5e-9 + k * 10e-9 - 1e-9
  let strobe_width = -99
  meas tran strobe_width trig v(strobe) val=$&half rise=1 td=$&window targ v(strobe) val=$&half fall=1 td=$&window
  if strobe_width le 0
    let missing = missing + 1
  else
    if strobe_width lt strobe_min
      let strobe_min = strobe_width
    end
    if strobe_width gt strobe_max
      let strobe_max = strobe_width
    end
  end
  let k = k + 1
end

* Measure latency where done comes 1.5 ns after the edge
let latency_worst = 0
foreach edge 1 2 6
  let window = 5e-9 + $edge * 10e-9 - 1e-9
  let edge_latency = -99
  meas tran edge_latency trig v(clk) val=$&half cross=1 td=$&window targ v(phase) val=$&half cross=1 td=$&window
  if edge_latency lt -1
    let missing = missing + 1
  else
    if edge_latency gt latency_worst
      let latency_worst = edge_latency
    end
  end
end

* Count phase edges in each decision window against those due
let high = v(phase) gt half
let points = length(high)
let change = abs(high[1,points-1] - high[0,points-2])
let moment = time[1,points-1]
compose due values 0 1 1 1 0 0 0 1 1
let wrong = 0
let k = 0
while k lt 9
  let opens = 5e-9 + (k - 1) * 10e-9
  if k eq 0
    let opens = 0.5e-9
  end
  let closes = 5e-9 + k * 10e-9
  let inside = (moment ge opens) and (moment lt closes)
  let edges = mean(change * inside) * length(change)
  let expected = due[k]
  let error = abs(edges - expected)
  if error gt 0.5
    echo window $&k has $&edges phase edges, $&expected due
    let wrong = wrong + error
  end
  let k = k + 1
end

* Measure supply current over the eight decisions
let idd_avg = 1
meas tran idd_avg avg i(vsupply) from=5n to=85n

* Report, failing every figure when a measurement did not run
if missing gt 0
  echo $&missing measurements did not run
  let latency_worst = 99e-9
  let strobe_min = 0
  let wrong = wrong + missing
end
let latency_ns = latency_worst * 1e9
let wrong_toggles = wrong
let strobe_ns = strobe_min * 1e9
let strobe_max_ns = strobe_max * 1e9
let idd_ua = -1e6 * idd_avg
if idd_avg gt 0
  let idd_ua = 1e6
end
echo latency_ns = $&latency_ns
echo wrong_toggles = $&wrong_toggles
echo strobe_ns = $&strobe_ns
echo strobe_max_ns = $&strobe_max_ns
echo idd_ua = $&idd_ua
.endc

.end
