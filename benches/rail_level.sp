Baolift rail regulator settled level
.options num_threads=1

* Supply, reference and en as in the other rail benches
vsup vdd_in 0 {vdd}
rsup vdd_in vdd_r 0.5
lsup vdd_r vdd 1n
vref_src vref_in 0 1.2
rref vref_in vref 10k
ven_src en_in 0 {vdd}
ren en_in en 200
vclk_src clk_in 0 pulse(0 {vdd} 0 0.1n 0.1n 9.9n 20n)
rclk clk_in clk 200

xdut vref en vdrv clk vdd 0 baolift_rail

* Start from the end of the ramp, to keep the run short
* Each clock cycle closes 12% of the reference's gap, so after 25 cycles a few mV of copy
* offset, which the initial condition leaves out, is settled to within 0.3 mV.
.ic v(xdut.xsequencer.timer_a)=0 v(xdut.xsequencer.timer_b)=0
.ic v(xdut.xsequencer.copy)=1.2 v(xdut.xsequencer.sample)=1.2 v(xdut.ref)=1.2

.control
save v(vdrv) v(xdut.ref) v(xdut.run)
tran 1n 0.6u
meas tran run_level min v(xdut.run) from=0.1u to=0.6u
meas tran ref_level avg v(xdut.ref) from=0.5u to=0.6u
meas tran level avg v(vdrv) from=0.5u to=0.6u
echo "reference $&ref_level V, run never below $&run_level V"
echo "vdrv_v = $&level"
.endc
.end
