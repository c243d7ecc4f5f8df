Baolift start-up after vdd ramps from 0 V in 20 ns, en raised en_wait after the ramp
.options num_threads=1
.include $ROOT/cells/baolift.spice

* The wait en_wait, from the end of the vdd ramp to en rising, comes from
* signoff sim --at en_wait=..., which make power-up sweeps

* Supply through the package
* 20 ns is the fastest ramp, so the blocks' own presets have the least time before en
vsup vsup 0 pwl(0 0 20n {vdd})
rsup vsup vsup_r 0.5
lsup vsup_r vdd 1n

* Clock from the start at the level of the supply, en low through the ramp and the wait
bclk clk_src 0 v=v(vdd)*v(clk_run)
vclk clk_run 0 pulse(0 1 10n 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 200
ven en_src 0 pwl(0 0 {20n + en_wait} 0 {20.1n + en_wait} {vdd})
ren en_src en 200
vref vref_src 0 1.2
rref vref_src vref 10k

* Mid trim code 16
btrim_hi trim_hi 0 v=v(vdd)
rtrim4 trim_hi trim4 200
rtrim3 0 trim3 200
rtrim2 0 trim2 200
rtrim1 0 trim1 200
rtrim0 0 trim0 200

xdut vdd 0 clk vref en trim4 trim3 trim2 trim1 trim0 vout ready baolift

* Ready flag into the chip's logic
cready ready 0 5f

* Load: 100 pF and 100 uA, the sink fading to zero below 0.3 V
cload vout 0 100p
vsink vout sink 0
bsink sink 0 i=100u*min(1, max(v(sink), 0)/0.3)

* Everything starts at 0 V with vdd; the start-up figures are read 3 us from en
.ic v(vout)=0 v(xdut.xgate.slave)=0
.tran 0.1n {3.04u + en_wait} 0 0.5n
.control
run
write power_up.raw
.endc
.end
