Design notes
============

These are the design failures met while the first transistor-level Baolift was
built, each with its cause and the fix that is now in the cells. Figures are from
development runs on the schematic with estimated wire loads, at the corner named:
``signoff sim`` of the block or whole-circuit bench, or ngspice run directly on a
copy of such a deck (the 40 ns core run, the tub-diode comparison and the 200 ns
whole-circuit stress run). The figures of the CI run are in the README and in the
design review.

Tub diodes stall the transient
------------------------------

The first core carried each tub as the kit's ``pw2dn`` and ``ps2dn`` diode models.
A 40 ns open-loop run of the core did not finish in five minutes, and a two-stage
run without the diodes took under a second. The diode models force the time step
down at every pump edge. The tubs are now carried as their junction capacitance at
the working bias (120 fF p-well to deep n-well, 60 fF deep n-well to substrate),
as estimates until the core is drawn. The forward bias of the MOS drain and source
junctions, which the BSIM models keep, is still measured in every whole-circuit
bench.

Divider resistors dominate the whole-circuit run time
-----------------------------------------------------

Each ``res_xhigh_po`` instance evaluates a voltage-dependent expression at every
time point. With the string drawn as 55 unit resistors the divider took three
quarters of a whole-circuit transient (about 3 s of CPU for each 20 ns clock
cycle). The 23 top units and the 7 bottom units are now one instance each, with
their lengths corrected for the heads that merging removes, so the string has 33
instances. The divider bench read a ratio error of -0.05% after merging, and the
top length was trimmed by 0.16 um to bring it back to within 0.005% at tt.

Five-level tap tree too slow at ss_cold
---------------------------------------

A binary tree of five ``pfet_01v8_lvt`` switches settled in 1.33 ns at ss_cold
against the 1 ns budget, even with 8 um switches. The tree is now two levels (an
8-way and a 4-way selection) with NAND decoding of the trim bits, which settles in
0.855 ns at ss_cold and 0.94 ns at ss_hot. Speed-up capacitors sit from each tap to
vout and to vss in that tap's own ratio, because equal RC across each 1.2 to
1.9 kOhm segment would need over 100 pF a segment.

Comparator decisions biased by its own kick
-------------------------------------------

Without cascodes the StrongARM's kick on the preamplifier outputs (about 0.18 V)
reached the input gates, and with vref behind 10 kOhm it became an 11 mV
differential error, so every 0.1 mV decision came out the same way. Cascodes with
their gates on vdd cut the kickback at the tap to 12 to 41 uV. Loading the
StrongARM outputs directly with the SR latch made them unequal according to the
latch state, so matched inverters now sit between them. Low-threshold NMOS in the
regenerative pair brought the ss_cold resolve time from 1.42 to 1.11 ns.

Rail regulator without loop gain
--------------------------------

The first rail drove a 400:1 pass mirror from a single pair on 24 uA. The pair
could not swing the mirror over the 0 to 4 mA range, so the loop saturated with
under 3 dB of gain, and the 2000 um pass device leaked more than the divider drew
at ff_hot, which let vdrv rise towards vdd. The rail now drives a 300 um pass
device in voltage mode through a common-source stage, with a proportional-integral
load on the amplifier and a 74 uA feedback divider as its minimum load.

Dead time over budget at ss_cold
--------------------------------

With 0.5 um delay inverters the non-overlap was 0.72 ns at ss_cold against
0.6 ns. At 0.4 um it is 0.33 ns at ff_hot and 0.59 ns at ss_cold.

Driver rail above the stress bound
----------------------------------

The sizing script puts the top-plate parasitic at 274 fF, so lambda is 0.96 at
the fast cap corner and 1.45 V on the drivers gives 2.03 V against the 2.0 V
stress bound at ff_hot. The rail divider now has its tap 26 units up a 31-unit
string, which sets vdrv to 1.43 V, the value the script chooses.

Trapezoidal ringing on floating stack nodes
-------------------------------------------

The first start-up run at tt reported 6.5 V across the StrongARM clock device. The
node between the clock device and the input pair, and the middle nodes of the
AOI and NOR stacks, rang from one time point to the next with trapezoidal
integration and then jumped to several volts when every device on them was off.
The same run with Gear integration showed no such jump, so every configuration now
runs with ``method=gear``. It costs about 1.5 times the CPU time.

Miller kick past the rails
--------------------------

With Gear integration the stress at ff_hot was still 2.52 V. The clock gate's
delay inverters (L 1.5 um) and the clock generator's dead-time inverters
(L 0.4 um) coupled their fast input edges through the gate-drain capacitance into
their own lightly loaded outputs, 0.35 to 0.54 V past vdd or below vss. The
preamplifier outputs of the comparator, behind 57 kOhm, were kicked 0.5 V above
vdd by the StrongARM pair at each precharge. The delays now come from MIM
capacitors on the delay nodes (35 fF with L 0.5 um in the clock gate, 10 fF with
L 0.15 um in the clock generator), and each preamplifier output carries 54 fF. A
200 ns run of the whole circuit near regulation then gave 2.16 V at ff_hot and
2.05 V at tt, on the middle nodes of the logic stacks. The strobe stays 4.0 ns at
tt and the dead time is 0.32 to 0.55 ns over the corners.
