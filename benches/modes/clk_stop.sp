Baolift with the clock stopped for 5 us at 200 uA, then restarted
.options num_threads=1
.include $ROOT/cells/baolift.spice
.include $ROOT/benches/include/regulating.spice

* Supply through the package
vsup vsup 0 {vdd}
rsup vsup vsup_r 0.5
lsup vsup_r vdd 1n

* Clock, enable and reference
* The clock stops low from 0.5 us to 5.5 us
bclk clk_src 0 v={vdd}*((time < 0.5e-6) || (time > 5.5e-6) ? 1 : 0)*v(clk_run)
vclk clk_run 0 pulse(0 1 10n 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 200
ven en_src 0 {vdd}
ren en_src en 200
vref vref_src 0 1.2
rref vref_src vref 10k

* Trim code
vtrim_hi trim_hi 0 {vdd}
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
vstep step 0 200u
vsink vout sink 0
bsink sink 0 i=v(step)*min(1, max(v(sink), 0)/0.3)

.tran 0.1n 8.52u 0 0.5n
.control
run
write mode.raw
.endc
.end
