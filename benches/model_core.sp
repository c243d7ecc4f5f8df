Baolift pump core open loop for the model
* The model command fills in the header and the netlist.
.options num_threads=1
.include @HEADER@
.include @NETLIST@
.param vhold=5.3
.param gain={(vhold-vdd)/4}

* Supply through the package
vsup vsup 0 {vdd}
rsup vsup vsup_r 0.5
lsup vsup_r vdd 1n

* Clock, enable and reference for the driver rail
vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 200
ven en_src 0 {vdd}
ren en_src en 200
vref vref_src 0 1.2
rref vref_src vref 10k

* Phase toggling at every clock edge, 2 ns after it as the clock gate would
vphase phase_src 0 pulse({vdd} 0 12n 0.1n 0.1n 9.9n 20n)
rphase phase_src phase 200
cw_phase phase 0 10f

xrail vref en vdrv clk vdd 0 baolift_rail
xgen phase ck_a ck_b vdd 0 baolift_clkgen
xcore ck_a ck_b vdrv vout vdd 0 baolift_core

* Output held by a source at 5.3, 5.0 and 4.7 V
* The driver rail takes about 0.5 us to settle under a pump that runs every phase at
* ss_cold, so the first level is held longest. The others follow in the same run, each
* a step down, which the ladder follows within 0.05 us where a step up took over 0.1 us.
vhold vout 0 pwl(0 5.3 0.6u 5.3 0.61u 5.0 0.8u 5.0 0.81u 4.7)

* Ladder for the first held output, phase held with plate A high
.ic v(xcore.st1)={vdd+gain} v(xcore.st2)={vdd+2*gain} v(xcore.st3)={vdd+3*gain}
+ v(xcore.xs1_top_a)={vdd+gain} v(xcore.xs1_top_b)={vdd}
+ v(xcore.xs2_top_a)={vdd+2*gain} v(xcore.xs2_top_b)={vdd+gain}
+ v(xcore.xs3_top_a)={vdd+3*gain} v(xcore.xs3_top_b)={vdd+2*gain}
+ v(xcore.xs4_top_a)={vhold} v(xcore.xs4_top_b)={vdd+3*gain}

* Driver rail regulating, with the clock watch cleared and the soft start done
.ic v(vdrv)=1.355 v(xrail.ref)=1.2 v(xrail.xsequencer.copy)=1.2
+ v(xrail.xsequencer.sample)=1.2
+ v(xrail.xsequencer.timer_a)=0 v(xrail.xsequencer.timer_b)=0

.save v(vout) i(vhold) v(vdrv)
.tran 0.1n 1.001u 0 0.5n
.control
run
write @RAW@
.endc
.end
