Baolift rail regulator loop gain
.options num_threads=1

* Supply and inputs
vsup vdd_in 0 {vdd}
rsup vdd_in vdd_r 0.5
lsup vdd_r vdd 1n
vref_src vref_in 0 1.2
rref vref_in vref 10k

* Regulator as after its ramp: reference at vref and run asserted
* The clock watch and soft start need a running clock, so they stay out of this dc and ac run.
vrun_src run_in 0 {vdd}
rrun run_in run 200
vrun_n_src run_n_in 0 0
rrun_n run_n_in run_n 200

* Loop broken at the feedback node: L closes it at DC, C injects the test signal
* 1 MH stays far above the 9 kOhm at the tap down to the lowest frequency of the sweep
vac inj 0 dc 0 ac 1

* No load: the divider and the minimum load alone
xlight vref run run_n vdrv0 tap0 sense0 pbias0 nbias0 vdd 0 baolift_rail_regulator
lbreak0 tap0 sense0 1meg
cinj0 sense0 inj 1

* Heaviest load: 4 mA
xheavy vref run run_n vdrv4 tap4 sense4 pbias4 nbias4 vdd 0 baolift_rail_regulator
lbreak4 tap4 sense4 1meg
cinj4 sense4 inj 1
rload4 vdrv4 0 339

* Whole rail, which brings in the regulator; with its clock stopped it stays off
xwhole vref run vdrv_whole run_n vdd 0 baolift_rail

.control
op
echo "operating point, no load: vdrv $&v(vdrv0) gate $&v(xlight.gate) drive $&v(xlight.drive) tap $&v(tap0)"
echo "operating point, 4 mA: vdrv $&v(vdrv4) gate $&v(xheavy.gate) drive $&v(xheavy.drive) tap $&v(tap4)"
echo "supply current $&i(vsup)"

ac dec 40 10 1g
let loop0 = -v(tap0)/v(sense0)
let loop4 = -v(tap4)/v(sense4)
let mag0 = vdb(loop0)
let mag4 = vdb(loop4)
let phase0 = cph(loop0)*180/pi
let phase4 = cph(loop4)*180/pi
let dc0 = mag0[0]
let dc4 = mag4[0]
echo "loop gain at 10 Hz $&dc0 dB with no load, $&dc4 dB at 4 mA"

* Find each crossover; a negative value marks one that was not found
let crossover0 = -1
let crossover4 = -1
meas ac crossover0 when mag0=0 fall=last
meas ac crossover4 when mag4=0 fall=last

* Print a margin only where its crossover exists
if crossover0 > 0
  meas ac crossing_phase0 find phase0 at=crossover0
  let margin0 = 180 + crossing_phase0
  let ugf0 = crossover0/1e6
  echo "phase_margin_deg = $&margin0"
  echo "ugf_mhz = $&ugf0"
else
  echo "no crossover found with no load"
end
if crossover4 > 0
  meas ac crossing_phase4 find phase4 at=crossover4
  let margin4 = 180 + crossing_phase4
  let ugf4 = crossover4/1e6
  echo "phase_margin_deg = $&margin4"
  echo "ugf_mhz = $&ugf4"
else
  echo "no crossover found at 4 mA"
end
.endc
.end
