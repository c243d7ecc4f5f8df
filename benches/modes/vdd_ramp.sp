Baolift with vdd ramped from 0 to 1.8 V in 10 us, en high
.options num_threads=1
.include $ROOT/cells/baolift.spice

* Supply through the package
* The supply ramps, and clk and en follow it
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vsup_r 0.5
lsup vsup_r vdd 1n

* Clock, enable and reference
bclk clk_src 0 v=v(vdd)*v(clk_run)
vclk clk_run 0 pulse(0 1 10n 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 200
ben en_src 0 v=v(vdd)
ren en_src en 200
vref vref_src 0 1.2
rref vref_src vref 10k

* Trim code
btrim_hi trim_hi 0 v=v(vdd)
rtrim4 trim_hi trim4 200
rtrim3 0 trim3 200
rtrim2 0 trim2 200
rtrim1 0 trim1 200
rtrim0 0 trim0 200

xdut vdd 0 clk vref en trim4 trim3 trim2 trim1 trim0 vout ready baolift

* Ready flag into the chip's logic
cready ready 0 5f

* Load: 100 pF and a sink fading to zero below 0.3 V
cload vout 0 100p
vstep step 0 100u
vsink vout sink 0
bsink sink 0 i=v(step)*min(1, max(v(sink), 0)/0.3)

.ic v(vout)=0 v(xdut.xgate.slave)=0
.tran 0.1n 12.52u 0 0.5n
.control
run
write mode.raw
.endc
.end
