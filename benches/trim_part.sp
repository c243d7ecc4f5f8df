Baolift trim reading at one code
* The trim command fills in the header, the code and the load steps.
.options num_threads=1
.include @HEADER@
.include @NETLIST@
.include $ROOT/cells/baolift.spice
.param vreg=@VREG@
.param gain={(vreg-vdd)/4}

* Pump state near regulation, phase held with plate A high
.ic v(vout)={vreg}
+ v(xdut.xcore.st1)={vdd+gain} v(xdut.xcore.st2)={vdd+2*gain} v(xdut.xcore.st3)={vdd+3*gain}
+ v(xdut.xcore.xs1_top_a)={vdd+gain} v(xdut.xcore.xs1_top_b)={vdd}
+ v(xdut.xcore.xs2_top_a)={vdd+2*gain} v(xdut.xcore.xs2_top_b)={vdd+gain}
+ v(xdut.xcore.xs3_top_a)={vdd+3*gain} v(xdut.xcore.xs3_top_b)={vdd+2*gain}
+ v(xdut.xcore.xs4_top_a)={vreg} v(xdut.xcore.xs4_top_b)={vdd+3*gain}
+ v(xdut.xgate.slave)=0

* Driver rail regulating, with the clock watch cleared and the soft start done
.ic v(xdut.vdrv)=1.355 v(xdut.xrail.ref)=1.2 v(xdut.xrail.xsequencer.copy)=1.2
+ v(xdut.xrail.xsequencer.sample)=1.2
+ v(xdut.xrail.xsequencer.timer_a)=0 v(xdut.xrail.xsequencer.timer_b)=0

* Supply through the package
vsup vsup 0 {vdd}
rsup vsup vsup_r 0.5
lsup vsup_r vdd 1n

* Clock, enable and reference
vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 200
ven en_src 0 {vdd}
ren en_src en 200
vref vref_src 0 @VREF@
rref vref_src vref 10k

* Trim code
vtrim_hi trim_hi 0 {vdd}
rtrim4 @TRIM4@ trim4 200
rtrim3 @TRIM3@ trim3 200
rtrim2 @TRIM2@ trim2 200
rtrim1 @TRIM1@ trim1 200
rtrim0 @TRIM0@ trim0 200

xdut vdd 0 clk vref en trim4 trim3 trim2 trim1 trim0 vout ready baolift

* Ready flag into the chip's logic
cready ready 0 5f

* Load: 100 pF and the sink steps
cload vout 0 100p
vstep step 0 pwl(@STEPS@)
vsink vout sink 0
bsink sink 0 i=v(step)*min(1, max(v(sink), 0)/0.3)

.save v(vout) v(vdd) v(xdut.phase)
.tran 0.1n @STOP@ 0 0.5n
.control
run
write @RAW@
.endc
.end
