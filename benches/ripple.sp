Baolift output ripple at 200 uA
.options num_threads=1
.include $ROOT/cells/baolift.spice
.include $ROOT/benches/include/regulating.spice

* Supply through the package
vsup vsup 0 {vdd}
rsup vsup vsup_r 0.5
lsup vsup_r vdd 1n

* Clock, enable and reference
vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 200
ven en_src 0 {vdd}
ren en_src en 200
vref vref_src 0 1.2
rref vref_src vref 10k

* Mid trim code 16
vtrim_hi trim_hi 0 {vdd}
rtrim4 trim_hi trim4 200
rtrim3 0 trim3 200
rtrim2 0 trim2 200
rtrim1 0 trim1 200
rtrim0 0 trim0 200

xdut vdd 0 clk vref en trim4 trim3 trim2 trim1 trim0 vout_pin ready baolift

* Ready flag into the chip's logic
cready ready 0 5f

* Output current, to see charge running back into the pump
vpin vout_pin vout 0

* Load: 100 pF and 200 uA
cload vout 0 100p
vstep step 0 200u
vsink vout sink 0
bsink sink 0 i=v(step)*min(1, max(v(sink), 0)/0.3)

.save v(vout) v(vdd) v(vsup) v(xdut.phase) i(vsup) i(vsink) i(vpin)
.tran 0.1n 0.82u 0 0.5n
.control
run
write ripple.raw
.endc
.end
