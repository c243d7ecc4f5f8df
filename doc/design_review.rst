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
     - tests/test_trim.py with 5.0 V either side of a step, and row trimmed.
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
     - Start-up at codes 0 and 31, to be run once outside CI. Not run yet.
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

Results
-------

The figures below are from ``signoff run signoff/baolift.toml`` in the CI run of
commit 514eeb0, on the schematic at the four corners.

* Stress: 2.19 V at ff_hot in start-up (the en-low restart included) and 2.17 V in
  the load step, against 2.2 V. Within the core the top plates of a stage stay
  within 1.74 V of each other at ff_hot, and the margin is set by the middle nodes
  of the logic stacks.
* vdd ring: 7 to 11 mV in start-up and 4 to 8 mV in the load step.
* Divider tree: 0.59 to 0.94 ns at codes 0, 16 and 31 (0.855 ns at ss_cold,
  0.94 ns at ss_hot); ratio error -0.15% to +0.05%.
* Sizing tests: 47 Python tests pass, the thesis's worked examples among them.
* Latency: 1.73 to 1.96 ns from clk to phase, and 0.76 to 1.26 ns from phase to
  the bottom plate in the clock generator bench, 3.23 ns at most (ss_cold) against
  3.5 ns.
* Junction forward bias: 1.09 to 1.17 V in start-up and 0.54 to 0.62 V in
  regulation, against the project's 0.5 V rows. Case 12 is still open.
* Restart: vdrv falls to 6 mV or less within 1 us of en going low, and the
  start-up bench's restart at 4 us stays within the stress row.
* Start-up at codes 0 and 31 (case 8) and the crossings of the specification's
  ranges have not been run yet.
