Baolift comparator preamplifier noise for the model
* The model command fills in the header and the netlist.
* The sparse solver, because KLU breaks .noise
.options num_threads=1 sparse
.include @HEADER@
.include @NETLIST@

* Supply through the package
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd_wire 0.5
lsupply vdd_wire vdd 1n

* Strobe held low, so the latch precharges and the preamplifier sits at its operating point
vstrobe strobe 0 0

* Reference and tap at 1.2 V through their source resistances
vref vref_source 0 1.2
rref vref_source vref 10k
vtap tap_source 0 dc 1.2 ac 1
rtap tap_source tap 180k
ctap tap tap_source 2p

xdut tap vref strobe up done vdd 0 baolift_comparator
cup up 0 10f
cdone done 0 10f

* Probes for the load resistors' noise
* The kit's poly body is a behavioural resistor, which makes no noise in .noise. A resistor
* a hundred times larger beside each load makes a known share of it, scaled up afterwards.
rprobe_t vdd xdut.pre_t @PROBE@
rprobe_r vdd xdut.pre_r @PROBE@

.control
op
let load_drop = v(vdd) - v(xdut.pre_t)
let load_current = @m.xdut.xm_cas_t.msky130_fd_pr__nfet_01v8[id] - load_drop / @rprobe_t[resistance]
echo load_drop = $&load_drop
echo load_current = $&load_current

* Output noise over the band, and the gain at its low end
noise v(xdut.pre_t, xdut.pre_r) vtap dec 20 @FSTART@ @FSTOP@ 1
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
echo gain = $&gain
setplot noise2
let output_rms = onoise_total
let probe_t_rms = onoise_total_rprobe_t
let probe_r_rms = onoise_total_rprobe_r
echo output_rms = $&output_rms
echo probe_t_rms = $&probe_t_rms
echo probe_r_rms = $&probe_r_rms
.endc
.end
