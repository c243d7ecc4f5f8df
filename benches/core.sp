Baolift pump core open loop at 200 uA
.options num_threads=1

* Ideal rails and complementary clocks, so that the figure is the core's own
* vdrv is held at 1.30 V, the lowest level that the rail regulates to.
vsup vdd 0 {vdd}
vrail vdrv 0 1.30
vcka ck_a 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
vckb ck_b 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)

xdut ck_a ck_b vdrv vout vdd 0 baolift_core

* Load: 100 pF and 200 uA
cload vout 0 100p
iload vout 0 200u

* Start on the loaded ladder, phase held with plate A high
* The extracted core settles at vdd + 3.76 to 3.77 V at ss, 3.89 V at tt and
* 3.90 V at ff_hot. The start is set a little below, so that the output
* approaches from below (R_th times 100 pF is about 0.6 us) and the figure errs
* low.
.param ladder={min(3.88, 3.75 + 0.8*(vdd - 1.62))}
.param gain={ladder/4}
.ic v(vout)={vdd+ladder}
+ v(xdut.st1)={vdd+gain} v(xdut.st2)={vdd+2*gain} v(xdut.st3)={vdd+3*gain}
+ v(xdut.xs1.top_a)={vdd+gain} v(xdut.xs1.top_b)={vdd}
+ v(xdut.xs2.top_a)={vdd+2*gain} v(xdut.xs2.top_b)={vdd+gain}
+ v(xdut.xs3.top_a)={vdd+3*gain} v(xdut.xs3.top_b)={vdd+2*gain}
+ v(xdut.xs4.top_a)={vdd+ladder} v(xdut.xs4.top_b)={vdd+3*gain}

.control
save v(vout)
tran 0.1n 1.0u 0 1n

* Average over the last ten whole cycles, and the drift from the ten before
meas tran vout_200ua_v avg v(vout) from=0.8u to=1.0u
meas tran vout_earlier_v avg v(vout) from=0.6u to=0.8u
let drift = (vout_200ua_v - vout_earlier_v)*1e3
echo "drift over the last 0.2 us: $&drift mV"
.endc
.end
