Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and a second review of the plan added two cases. The
table keeps every finding with its failing case, its severity, the fix and the
test or run that now covers it. Figures are from the schematic with estimated
wire loads; where a row is named, its figures at every corner are in the results
table of the README and in signoff/pending when unmet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Drivers on vdd make a falling top plate land 2 lambda vdd - (vout - vdd)/N
       below the rising one, 2.85 V at ff_hot, 1.98 V (3.4 V in start-up).
     - serious
     - Drivers on the regulated rail vdrv (baolift_rail). The sizing script holds
       2 lambda vdrv - (5.0 - vdd)/4 at 2.0 V or less at every corner, which sets
       vdrv to 1.43 V with lambda 0.96, and the rail ramps from en.
     - Rows stress_startup and stress_load_step at every corner, the sizing
       tests of the bound (tests/test_sizing.py), and row rail_stability.
   * - 2
     - No vdd decoupling: an edge rings vdd by 0.3 to 0.6 V through 0.5 Ohm and
       1 nH.
     - serious
     - 0.54 nF of MOS decoupling in baolift_rail.
     - The startup and loadstep benches print vdd_ring_v, held by the project's
       rows vdd_ring_startup and vdd_ring_load_step at 0.1 V; the stress rows
       cover the logic and drivers.
   * - 3
     - A transmission-gate tap tree at 1.2 V with vdd at 1.62 V is slow (3 ns to
       hundreds of ns), and the ripple reaches 125 to 140 mV.
     - serious
     - pfet_01v8_lvt switches only, in two levels (8-way, then 4-way) because
       five levels settled in 1.33 ns at ss_cold.
     - The divider bench at codes 0, 16 and 31 (row divider_settle, 1 ns, at
       every corner, ss_cold included) and row ripple.
   * - 4
     - At ss_cold the switch drive at the end of a transfer is 0.85 V, against
       about 0.9 V for pfet_01v8.
     - serious
     - nfet_01v8_lvt and pfet_01v8_lvt switches. The sizing script stops where
       the overdrive at ss_cold is below 0.1 V (it is 0.215 V).
     - The sizing test with a 0.9 V threshold, which must fail, and rows
       rise_time and ripple at ss_cold.
   * - 5
     - A plain MSB-first search ends on the code below 5.0 V, up to a whole
       0.625% step.
     - moderate
     - One more reading keeps the nearer of the final code and the code above.
     - tests/test_trim.py with 5.0 V either side of a step, rows trimmed and
       trim_yield (the procedure on the model over 30 mismatch samples).
   * - 6
     - The loop latency sums to 3.3 ns against 3 ns, and the switches finish only
       96% of a transfer.
     - moderate
     - Latency budget 3.5 ns, switches sized for 98% within 5.5 ns, toggle
       launched by the resolved decision.
     - Row clkgate_latency (2.2 ns clk to phase) and the clkgen bench's
       phase_to_plate_ns, whose sum is at most 3.4 ns at ss_cold; row ripple.
   * - 7
     - An unresolved decision acted on at a fixed time can pass a runt toggle.
     - moderate
     - The gate acts only on done; an unresolved decision counts as down.
     - Rows comparator_decisions (0.1 mV overdrive) and clkgate_toggles (a
       late done, which must not toggle).
   * - 8
     - One pair of speed-up capacitors has one ratio, so code 0 reads 24 mV low
       in start-up and the output overshoots by 1.8%.
     - moderate
     - Every tap has its own capacitors to vout and to vss in its own ratio.
     - Start-up at codes 0 and 31, run once outside CI (doc/crossings.rst).
   * - 9
     - A bench that sets only v(vout) leaves the inner stages at the en-low
       operating point.
     - moderate
     - .ic on every pump node and top plate, windows opened after 0.5 us.
     - benches/include/regulating.spice, used by loadstep, ripple, supply and
       untrimmed, and the same lines in the trim bench's deck.
   * - 10
     - The drivers' gate and junction charge is missing from the supply budget.
     - moderate
     - Budget line added.
     - Rows supply_current and efficiency_stretch.
   * - 11
     - A dipped plate forward-biases its n+ drain against the p-well, a bipolar
       that ngspice does not model inside the tub.
     - moderate
     - Stress budget of 2.0 V between the top plates, and every whole-circuit
       bench prints the largest junction forward bias.
     - junction_forward_v in startup and loadstep (see case 12).
   * - 12
     - The transfer switches forward-bias their n-well at every rising edge
       (0.62 V at ff_hot in regulation, more in start-up), and the drain
       junction returns that charge to the output in ngspice while in silicon a
       vertical PNP sends part of it to the substrate.
     - moderate
     - Not fixed yet. The project's rows junction_forward_startup and
       junction_forward_load_step hold the largest forward bias of any MOS
       junction at 0.5 V, where the two junctions of a 60 um transfer switch
       pass 2.4 uA at ff_hot (a dc sweep of the kit model), about 1% of the
       200 uA output. Well-bias switches are the planned fix.
     - Rows junction_forward_startup and junction_forward_load_step, listed
       in signoff/pending.
   * - 13
     - A driver-rail ramp timed from en does not protect a restart: vdrv stays
       charged while en is low, so the first edges after en rises see the full
       rail with vout near vdd.
     - moderate
     - The rail discharges vdrv to 0 V whenever en is low and ramps it again from
       0 V when en rises.
     - Row rail_discharge (vdrv below 0.1 V after 1 us of en low) and the
       en-low restart in the startup bench, whose stress is in stress_startup.

Review of the first circuit
---------------------------

The first transistor-level circuit was read at a design review (cases 14 to 27 of
the architecture's design review). Each case below has the fix now in the cells
and the row, test or run that covers it. Figures named "CI" are from the sign-off
run given under Results, on the extracted core for the whole-circuit benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 14
     - Refill-switch drains 1.17 V below their p-well in start-up and 0.54 to
       0.62 V in regulation; the tub junctions are in no figure.
     - Eight well-bias switches a stage: the p-well follows the lowest and the
       deep n-well the highest of the stage nodes and top plates. The falling
       plate is driven by a quarter-size NMOS with a soft gate.
     - Rows junction_forward_startup and junction_forward_load_step, whose
       figure now holds every tub (p-well over deep n-well and deep n-well over
       substrate, found from the device bodies, tests/test_waveform.py). Row
       plate_edge stays open with three recorded attempts (design notes).
   * - 15
     - Each pumped phase draws about 2 pC back from the output.
     - Complementary phases with the rising plate leading the falling one.
     - Row clkgen_plate_lead (0 to 0.2 ns); the ripple bench prints
       returned_pc; rows ripple_stretch and efficiency_stretch tried again.
   * - 16
     - 10 mV of stress margin, set by a comparator AOI stack node.
     - Late inputs next to the output in the AOI stacks, damping capacitors on
       floating stack nodes in the comparator, clock gate and rail logic.
     - Rows comparator_stress, clkgate_stress and rail_stress at 2.1 V, and
       stress_startup and stress_load_step.
   * - 17
     - The soft start spreads 1.77 times and draws 10 uA from vref.
     - A switched-capacitor ramp clocked by clk from a buffered copy of vref.
     - Rows rail_ramp, rail_clock_restart, rail_vref_dip and startup_vref_dip.
   * - 18
     - The divider's capacitive ratio is 1 to 2% off its resistive one, so the
       output settles low after start-up.
     - Tap capacitors with equal 1/w + 1/l, and load compensation on the tree.
     - Row divider_tracking (open away from tt). The row that compares the
       start-up's settled output with the regulating one is not built: a second
       macro in the start-up deck would double its cost (signoff/pending).
   * - 19
     - The divider bench loads the tap with 30 fF.
     - The bench loads each tap with a strobed comparator and 10 fF.
     - Row divider_settle.
   * - 20
     - Averages over part of a 0.6 to 1.6 us limit cycle.
     - Every average runs from one pumped phase to a later one, and fails with
       fewer than two.
     - Rows untrimmed, untrimmed_mismatch, trimmed and supply_current;
       tests/test_waveform.py.
   * - 21
     - Overdrive and stress bound checked at one supply and 5.0 V only.
     - The sizing script checks every supply and the trim ends, and sets vdrv
       to 1.355 V from code 0 at 1.98 V.
     - tests/test_sizing.py; the crossings ss_cold_hv and the start-up at codes
       0 and 31 (doc/crossings.rst).
   * - 22
     - A clock that stops, or en before the clock, leaves vdrv at full value.
     - A clock watch discharges vdrv after 0.36 to 0.49 us without a clk edge,
       and the rail ramps again when clk returns.
     - Rows rail_clock_early, rail_clock_timeout, rail_clock_discharge and
       rail_clock_restart; mode runs en_early and clk_stop (doc/crossings.rst).
   * - 23
     - Stage-4 flying caps and the divider's capacitors carry 4 to 4.5 V.
     - The start-up and load-step benches print the largest voltage across any
       MIM.
     - Rows mim_voltage_startup and mim_voltage_load_step at 5.0 V.
   * - 24
     - The trim search lands on code 16 at every corner.
     - The same search with vref at 1.164 and 1.236 V.
     - Row trim_vref at tt.
   * - 25
     - The Thevenin figure in the notes came from a wrong measurement.
     - The model takes its source from an open-loop core run at each corner.
     - The model bench fits Voc and R from a 1 us open-loop run of the drawn
       core at each corner (row model_agreement); the core bench prints the
       open-loop output at 200 uA (row core_drive).
   * - 26
     - CI spent 116 core-minutes, and a later machine may have two cores.
     - Mismatch for the model on block benches, whole-circuit benches budgeted
       in microseconds, only the measured nodes saved, fingers merged in the
       extracted core.
     - The CI time in the closing note of the issue and in the README.
   * - 27
     - The supply budget lines were wrong.
     - The rail's divider draws 15 uA; the README restates the budget from
       measured lines.
     - Row supply_current.

Review of the second-build change
---------------------------------

The change above was given, with the specification, to one reviewer who had no
part in it and worked by reading and hand calculation only. Its findings, with
what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Response
     - Covered by
   * - 28
     - Start-up at ff_hot with a fast rail ramp: vdrv full before vout rises
       puts about 2.3 V across the switches.
     - serious
     - Not changed; the stress figure covers every device over the start-up.
     - Row stress_startup at every corner; mode runs startup_code0, en_early
       and clk_stop at ff_hot.
   * - 29
     - Static wells forward-bias every tub while vout is below vdd.
     - serious
     - Well-bias switches on the stage nodes and top plates.
     - Row junction_forward_startup, with the tubs in its figure.
   * - 30
     - A 20 ps lead is too small for the top plate to turn the switch off, and
       driver skew eats it.
     - moderate
     - The lead is 0.05 to 0.14 ns at the plates of the drawn core.
     - Row clkgen_plate_lead; returned_pc in the ripple bench.
   * - 31
     - Parked phases could leave both plates low in skip mode.
     - moderate
     - The phases are complementary at all times, so one plate is always high.
     - Untrimmed and trim benches at 0 uA.
   * - 32
     - Rail droop at skip exit with vref low at ss_cold.
     - moderate
     - Not changed.
     - Row load_step, row rail_droop; trim_vref at 1.164 V.
   * - 33
     - An NMOS-input error amplifier is dead below 0.7 V of ramp.
     - moderate
     - NMOS and PMOS input pairs.
     - Row rail_ramp at ss_cold.
   * - 34
     - vdrv tracks vref, so vref +3% at code 0 passes the 2.0 V design bound.
     - minor
     - Not changed; the stress rows hold 2.2 V.
     - trim_vref at 1.236 V, stress rows.
   * - 35
     - MOS and bottom-plate parasitics bring back 1 to 2% of divider tracking
       error.
     - minor
     - Load compensation on the tree; 0.2 to 0.35% remains at the cap corners.
     - Row divider_tracking (open).
   * - 36
     - A MIM can see reversed voltage in start-up.
     - minor
     - The figure is the largest magnitude, either sign.
     - Rows mim_voltage_startup and mim_voltage_load_step.
   * - 37
     - Zero-load limit cycles make benches long; the clock watch must see the
       ungated clock.
     - minor
     - The 0 uA windows hold two limit cycles, and the averaging fails on fewer.
       The rail takes the macro's clk, before the clock gate.
     - Test of the averaging on one cycle; rows untrimmed and trimmed.

Review of the third-build change
--------------------------------

The third build adds baolift_ctrl, the standard-cell logic that synchronises en,
gives the clock gate its run signal and raises ready, and runs it from its own
supply, vlogic, 0.12 to 0.23 V below vdd (baolift_logic_supply). The change, as
first drawn with vlogic set by a series resistor alone, was given with the
specification to one reviewer who had no part in it and worked by reading and
hand calculation only. Its findings, with what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Response
     - Covered by
   * - 38
     - With the clock still (the operating point, a clock stop) the logic draws
       only leakage, so a drop set by its current alone vanishes; the first
       edges then kick the cells' nodes to 1.98 + 0.25 = 2.23 V at ff_hot.
     - serious
     - Fixed: a 67 kOhm bleed from vlogic to vss sets the drop by a resistor
       ratio (0.15 V at 1.98 V with the clock still), and the logic's current
       through the 5.5 kOhm series resistor adds to it. The flow's slow corner
       moved to the 1.40 V library to cover vlogic at 1.62 V.
     - Rows stress_startup and stress_load_step at every corner (every bench
       starts from the operating point with the clock still).
   * - 39
     - en, up and clk reach the logic at full vdd swing; a stack node kicked
       below vss under such a gate would see vdd + 0.25 V.
     - moderate
     - The flow buffers every port, so clk, en and up each drive one buffer
       (clkbuf_8, clkdlybuf4s15_1) and no stack; the netlist in build/ctrl
       shows it.
     - Rows stress_startup and stress_load_step, whose figure covers every
       device of the kit's cells.
   * - 40
     - run rises 0.4 to 1.9 ns after a clk edge, while the comparator may be
       deciding, so the clock gate's enable moves inside a decision window at
       every start.
     - moderate
     - Not changed. The toggle is the AND of up, done, strobe and run, so a late
       run gives a late but whole toggle, as en did before the logic.
     - Not run as its own case: the clkgate bench raises en 3 ns before an edge,
       not inside a window; every start-up runs through it at each corner.
   * - 41
     - run high is vlogic, so the clock gate's PMOS on run sees about -0.2 V
       from gate to source and passes a subthreshold current at ff_hot.
     - moderate
     - Not changed. Two series NMOS with the full gate drive hold window_n low
       against it; a level shifter would add a stage to the toggle latency.
     - Row supply_current at tt includes it; no bench measures it at ff_hot.
   * - 42
     - With en high while vdd ramps, the flip-flops power up at random, and
       ready, being set-only, can start high with the output at 0 V.
     - moderate
     - Not changed: the README and the datasheet require en low while vdd ramps.
     - Not run; the vdd_ramp mode run (en high) predates the logic.
   * - 43
     - After a short en-low pulse at light load the output is still near 5 V, so
       ready rises 40 to 60 ns after en while the driver rail is still ramping.
     - moderate
     - Not changed: ready means the output has reached regulation; the README
       and the datasheet ask for the full load only after the rail's ramp.
     - Not run.
   * - 44
     - An en-low glitch shorter than the flip-flops' reset pulse can clear some
       of them and not others.
     - minor
     - The README and the datasheet give a minimum en-low time of 1 us, which
       the driver rail needs for its discharge anyway.
     - Not run.
   * - 45
     - The logic adds devices and fine time steps to every whole-circuit run.
     - minor
     - Not fixed. ``signoff sim`` of the supply bench at tt took 130 s of CPU
       at e135626 against 84 s at c1f073a, before the logic, and CI as a whole
       spent 310.5 core-minutes, over the 200 of the budget (open, listed in
       signoff/pending as ci_time).
     - The CI time under Results.

Found after the third build
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Response
     - Covered by
   * - 46
     - At ss_cold, with en 1 us after a 20 ns vdd ramp, the rail amplifier's PI
       node is still charging and start-up takes 2.57 us.
     - serious
     - en stays low 2.5 us after vdd reaches 1.62 V (datasheet).
     - ``make power-up`` at b580e91

Results
-------

The figures below are from the CI run of commit e135626 on a clean clone, with
the drawn core extracted and the control logic's routed netlist in every
whole-circuit bench, at the four corners; the README carries its full table.

* Stress (cases 1, 16 and 38): 2.094 V in start-up (tt, a comparator device) and
  2.070 V in the load step (ff_hot), so 0.106 V and 0.130 V of margin under the
  2.2 V rows. The logic's cells reach 1.88 V at ss_cold; at ff_hot the analog
  devices set the figure. The comparator, clock gate and rail benches read
  2.063, 2.067 and 2.033 V against their own 2.1 V rows.
* Junctions (cases 11, 12 and 14): 0.44 to 0.60 V in start-up, where ss_cold
  misses the 0.5 V row during the en-low restart and tt reads 0.51 V on a reset
  switch of the logic's flip-flops (row open, three attempts in doc/attempts),
  and 0.27 to 0.37 V in the load step.
* Returned charge (case 15): 0.006 to 0.031 pC after each pumped phase; ripple
  34.9 to 57.1 mV, so ripple_stretch is met, and efficiency 34.5% at tt against
  the 45% stretch.
* Trim (cases 5 and 24): 0.368% worst after trim; with vref moved by 3% the
  search reads -0.158% to +0.099%. On the model the production procedure trims
  all 30 mismatch samples to -0.51% to +0.48% (trim_yield), and the model agrees
  with the transistors within -0.05% to +0.10% at every corner and load
  (model_agreement, case 25).
* Logic: 0 failures in the Icarus bench, 0 unknown outputs after reset, setup
  slack 3.75 ns and hold slack 0.086 ns at the flow's slow and fast corners with
  the 5% derate, 0 routing violations. ready rises 1.47 to 2.37 us after en,
  within 0.17% of the settled output.
* Mismatch: comparator offset sigma 1.58 mV over 30 samples, divider ratio
  -0.39% to +0.38%, vdrv sigma 4.7 mV; untrimmed over the ten samples -0.51% to
  +0.88%.
* MIM voltage (case 23): 4.39 V in start-up and 4.27 V in the load step.
* Rise time: 1.42 to 2.29 us, slowest at ss_cold, against 2.5 us.
* Tests: 170 Python tests pass.
* CI time (cases 26 and 45): 45.5 minutes and 310.5 core-minutes on 8 cores,
  over the 200 core-minute budget. The logic makes every whole-circuit run about
  1.5 times as long (``signoff sim`` of the supply bench at tt: 130 s of CPU at e135626 against
  84 s at c1f073a, before the logic), and the
  model bench adds 19 core-minutes. This is open.
