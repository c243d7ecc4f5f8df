* Pump state near regulation at 5.0 V, phase held with plate A high

.param vreg=5.0
.param gain={(vreg-vdd)/4}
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
