Baolift start-up at trim code 0
.options num_threads=1
.include $ROOT/cells/baolift.spice

* Supply through the package
vsup vsup 0 {vdd}
rsup vsup vsup_r 0.5
lsup vsup_r vdd 1n

* Clock, enable and reference
vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 200
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 200
vref vref_src 0 1.2
rref vref_src vref 10k

* Trim code
vtrim_hi trim_hi 0 {vdd}
rtrim4 0 trim4 200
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

* The clock has run before en rises, so the clock watch starts cleared
.ic v(xdut.xrail.xsequencer.timer_a)=0 v(xdut.xrail.xsequencer.timer_b)=0
.tran 0.1n 3.52u 0 0.5n
.control
run
write mode.raw
.endc
.end
