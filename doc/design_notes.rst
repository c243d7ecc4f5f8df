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

Second build
============

These failures were met while the core and the loop were mended, the core drawn
and extracted, and the benches rebuilt. Unless another run is named, a figure
comes from ``signoff sim signoff/baolift.toml BENCH --corner CORNER --samples 0``
(with ``--schematic`` before the drawn core matched the schematic again), or from
the block benches run the same way.

A sign-off run that outlasted CI
--------------------------------

An earlier attempt at this build lengthened the untrimmed bench to 3.92 us and
put a second, regulating macro into the start-up deck as its reference. Each
microsecond of whole-circuit transient costs 84 to 110 s of CPU at tt (the
untrimmed run took 279 s for 3.32 us, the ripple run 113 s for 1.02 us), and the
untrimmed bench alone runs 14 times (four corners and ten samples), so that CI
ran past its two hours and did not land. The benches are now budgeted in
microseconds of whole-circuit transient (see the README), the mismatch runs that
serve the model are block benches, and the extracted core has its fingers merged
(below).

Charge returned through the transfer switch
-------------------------------------------

With non-overlapping phases the falling plate dropped while the other top plate,
the gate of its transfer PMOS, was still low, so each pumped phase first drew
about 2 pC back from the output. The phase splitter now gives complementary
phases whose rising plate leads the falling one by 16 to 61 ps (clkgen bench, four
corners): the rising top plate turns the other branch's transfer switch off
before its plate falls. The ripple bench at tt now reads 0.03 pC returned in the
5 ns after a pumped phase, 45.9 mV of ripple and 38.6% efficiency.

Tubs forward-biased in start-up
-------------------------------

With each p-well tied to its stage input and each deep n-well to its output, every
tub is forward-biased while the output is below the input, and in start-up at tt
stage 4's p-well stood 1.53 V above its deep n-well (0.25 us after en). Well-bias
switches on the stage nodes (two NMOS and two PMOS a stage) brought the tubs to
0.044 V, but a transfer PMOS drain still rose 0.73 V above its n-well while its
top plate passed the stage output. With four more switches on the top plates, the
p-well follows the lowest and the deep n-well the highest of the stage nodes and
top plates, and the worst junction in start-up at tt fell to 0.45 V (both runs
with the first rail, on branches that were then merged).

Bottom-plate edge too fast to bound
-----------------------------------

The row plate_edge asks for 0.3 to 0.8 ns in the running pump. A plate whose top
plate floats drives only the series of its MIM and the top-plate parasitic, so
that part of the edge is fast whatever the driver. Three attempts, each on the
clkgen bench at the four corners:

1. A 50 um last NMOS on a vdd-fed pre-driver (first build): the falling plate took
   0.047 ns at tt.
2. A 30 um NMOS (a quarter of the 120 um PMOS) with its pre-driver on vdrv: 0.063
   to 0.53 ns over both edges and the four corners.
3. A 10 um NMOS: the falling plate took 0.97 to 2.13 ns, and the rising plate,
   which then moves while its top plate floats, took 0.039 to 0.053 ns.

The second is kept. A current-limited edge slow enough for the floating part would
take several ns once the refill switch loads the plate, which the 5.5 ns transfer
window cannot afford.

Extracted fingers slow every bench
----------------------------------

Magic extracts each finger as its own transistor, 576 in the core where the
schematic has 80, and on its own the extracted core cost 43 to 63 s a simulated
microsecond with Gear. ``python3 -m baolift.fingers`` merges fingers that share
their nets, model and length into one device with nf set and the widths and
junctions summed, and signoff simulates that netlist (``extracted`` in
signoff/baolift.toml) after matching it against the schematic.

Stack nodes kicked past the rails
---------------------------------

The stress row held 2.19 V at ff_hot, set by a middle node of the comparator's
AOI stack: with down at the bottom of the stack, its fall kicked the node 0.18 V
below vss, where it floated. up and down now sit next to resolved_n. In the NOR
latch and the clock gate's NAND stacks either order leaves a node floating after
some input sequence (moving en next to the output only moved the clock gate's
2.17 V to another sequence), so each such node carries 9 fF of MIM, and go_mid
20 fF. The StrongARM pair's channel charge lifted its drain nodes 0.16 V above vdd
at ff_hot (9 fF each), and 1 um precharge devices keep the o nodes within the
rails. The comparator and clock gate benches now read 2.063 and 2.067 V at ff_hot.
The rail's phase logic had the same fault (a NOR stack node 0.45 V above vdd, 2.25 V
of stress at tt), fixed with 22 to 36 fF on each node.

Comparator offset and divider mismatch near their limits
--------------------------------------------------------

With a 2 um StrongARM pair the offset sigma over 30 samples was 2.7 mV against
3 mV; a 4 um pair and 2 um regenerative NMOS give 1.72 mV. The divider's top and
bottom resistors at 0.69 um wide gave a ratio sigma of 0.58%, which would miss
the 1% row over 30 samples; at 2 um it is 0.19%.

Divider speed-up capacitors off their ratio
-------------------------------------------

Sized by area alone, each tap's capacitors to vout read 1 to 2% high against the
resistive ratio, because of the MIM edge term. They are now rectangles with the same
1/w + 1/l, so the edge term scales both sides of a tap alike, with small capacitors
to vout on the tree nodes for the tree, comparator and wiring loads. That holds
tracking within 0.05% at tt. The remaining 1.5% of the tap capacitance is MOS
junction, gate and wiring capacitance that does not follow the MIM corner, so the
cap corners move tracking by 0.2 to 0.35% (row divider_tracking, open).

Comparator kick at the real tap
-------------------------------

With the real divider and tree behind the tap, each precharge kicks the tree
output by 3 to 5 mV and the strobe edge by about 2 mV, decaying in about 1.5 ns.
The comparator bench, whose tap sits behind 2 pF, reads only 0.012 to 0.015 mV, so
row comparator_kickback understates it. The divider bench steps vout 3 ns after a
precharge so that its settling is measured clear of the kick.

Rail amplifier dead at the bottom of the ramp
---------------------------------------------

The NMOS-input error amplifier does nothing while the ramping reference is below
about 0.7 V, so at ss_cold vdrv sat at 0 and then jumped to 1.06 V in 75 ns. NMOS
and PMOS pairs now feed shared output mirrors. With a cut-off pair its mirror
diodes floated and the ramp pushed one to 2.085 V, so 0.6 uA bleeds hold all four
on. A five-transistor amplifier could not pull its output below its tail (0.63 V at
ff_hot), which let vdrv rise to 1.98 V with no load; the outputs are mirrored.

Rail loop gain at no load
-------------------------

With only the 15 uA divider as load at ff_hot, the pass device's gate sat 0.12 V
below vdd, the resistor-loaded driver stage had a gain of about 3 and the phase
margin was 24 to 31 degrees. A current-source pull-up, an NMOS minimum load of 19
to 28 uA and a 24 kOhm and 16.6 pF PI network give 57 to 68 degrees.

Soft start steps and spread
---------------------------

A reference built as half of the copy drew 2.4 uA from the copy buffer and left
vdrv 2.9% low; the ramp now runs to the full 1.2 V, where the sampling capacitor
returns at the copy's own level. The copy's 35 mV steps kicked vref by 10 mV
through the buffer's tail, and 1 pF on the tail and 1.8 pF on the pin bring that
to 0.4 to 0.6 mV. Standard-threshold transmission gates barely conducted mid-rail
at 1.62 V and stretched the ramp to 0.61 us; low-threshold gates give 0.39 to
0.42 us. The first clock watch charged a MIM from a current that followed the
supply, so its timeout spread from 0.29 to 0.56 us over the crossings; timing a
PMOS gate capacitor against a copy of the bias diode gives 0.36 to 0.49 us.

Layout slips
------------

The core bench's ck_a started low while its .ic held plate A high, so the first
edge pumped an extra packet and the figure read 30 to 45 mV high; ck_a now starts
high. A mirrored metal4 bar that ran towards the tile centre left branch B's two
unit columns apart (LVS found 12 capacitor groups against 8). li1 did not enclose
the contacts at the guard ring's corners (li.5). Full capm contact coverage made
Magic count metal4 over the MIM as 4.5% more capacitance; a 0.6 um contact stripe
leaves 0.35%. Stale .mag files in build/layout were loaded in place of fresh ones,
so the script now empties its output folder first.

Plate drains forward-biased at en low
-------------------------------------

In the start-up bench's restart, en low lets the rail empty vdrv in about 0.3 us
while the high plates stay up on their flying caps. Once vdrv falls below the
PMOS threshold the plate is stranded, and with the last PMOS's n-well on vdrv its
drain junction stood 0.55 V forward at ss_cold (stage 4, extracted core). Moving
the n-wells of both vdrv PMOS of each driver to vdd brought the start-up junction
figure at ss_cold to 0.35 V (schematic run), but it was taken back: with vdrv
empty a plate whose driver PMOS is off floats, the drooping top plate pulls it
0.4 V below vss, and against an n-well on vdd that put 2.38 V across the device in
the clock-stop sequence at ff_hot (doc/crossings.rst). The n-wells stay on vdrv,
and row junction_forward_startup stays open with this as its third attempt. A
well that follows the higher of vdrv and the plate, or a pull-down on every plate
while the rail is off, would answer both and is not built.

Preamplifier cascode node lifted in start-up
--------------------------------------------

While the tap is far below vref the tap-side input device is cut off, and its rising
gate lifted the cascode node cas_t through the pair's gate capacitance to 2.12 V
at ff_hot (start-up on the extracted core). 55 fF of MIM on each cascode node holds
it at 1.69 V; the comparator bench's resolve time, decisions and kickback did not
move.

Zero-load limit cycle longer than the benches
---------------------------------------------

At 0 uA only the divider's 5 uA discharged the output, so a pumped phase came every
0.2 us at ff_hot, 0.77 us at tt and up to 1.6 us in mismatch samples, because one
or two phases fire at each crossing. Two of the ten untrimmed samples had fewer
than two pumped phases in the 1.8 us window, and the whole-cycle average failed, as
it must. A 330 kOhm res_xhigh_po from vout to vss adds 15 uA of minimum load, and
the cycle at tt is now 0.2 us, so the 0 uA window of the untrimmed and trim benches
is 0.8 us. The load-step bench's baseline before the step stays a plain average
over 0.3 us.

Plate lead lost through the drawn core
--------------------------------------

On the schematic core the rising plate led the falling one by 16 to 61 ps, but on
the drawn core, with the drivers at the tile edges and their wiring extracted, the
lead went to -86 ps at ss_cold and -34 ps at ss_hot (clkgen bench), so the falling
plate moved first again. The phase splitter's output buffers now pull up through
12 um and down through 4 um, which gives 0.05 to 0.14 ns of lead at the four
corners and the five crossings.

Falling edge measured on the rising plate's dip
-----------------------------------------------

The clkgen bench took the falling plate edge from the first 90% crossing after
85 ns. A rising plate jumps to about 1.24 V while its top plate floats and then
dips under 90% of vdrv when the refill switch loads it, so the measure caught that
dip and read about 10 ns at three crossings. The fall is now taken after 95 ns.

Trapezoidal integration tried again
-----------------------------------

To save CPU, the start-up and ripple benches were run at tt with trapezoidal
integration (schematic core). The ripple run took 66 s against 113 s with Gear and
read the same ripple and efficiency, but the returned charge rose from 0.03 to
0.75 pC and the start-up stress read 9.26 V from ringing on floating nodes, so
every bench stays on Gear. A looser reltol of 2e-3 moved the untrimmed figures by
0.17 to 0.18%, so the default tolerance stays too.

More layout slips
-----------------

When the well-bias switches were added, two MIM units a branch lost their top
plate (LVS found 16 capacitors against 8) because the moved link left the cap bar
short of the inner column, and the 0.30 um metal2 straps on the well ties did not
enclose their via1 (m2.5); the bar now reaches the inner column and the straps are
0.32 um. The core bench started above the new core's settled output, so its
figure came from above at tt and ss_hot; it now starts below.

Third build
===========

These failures were met while the model, the production trim and baolift_ctrl with
its flow were added.

Kit cells overstressed by their own stack nodes
-----------------------------------------------

With the flow's netlist on the kit's standard-cell SPICE, the start-up at tt
(``signoff sim signoff/baolift.toml startup --corner tt`` on the working tree
later committed as 249fd17, with a first netlist synthesised by Yosys alone) read
2.26 V between the drain and source of a device inside an isolation cell, and 0.61
V of forward bias on the drain of a flip-flop's reset switch. The kit's SPICE of
the cells carries no junction areas and no wiring, so a stack node has almost no
capacitance and each gate edge kicks it past the rails. The cells are now taken
from Magic's extraction of the kit's layouts, with junction areas and the cells'
own wiring capacitance (``baolift.gatelevel``). Even so, the start-up at ff_hot
(the same command at 249fd17, routed netlist) read 2.228 V: a flip-flop's reset
PMOS leaves its node floating 0.25 V above vdd at reset release, every flip-flop
that changes state kicks an internal node by about as much, and the reset NMOS
stack falls 0.5 V below vss at reset assertion, where its own junction clamps it.
In a scratch deck of the logic alone at ff_hot with every node saved (not kept in
the project), slowing the reset edge through 50 kOhm and 40 fF moved the worst
from 2.225 to 2.202 V only. The logic now runs from vlogic, about 0.15 V below vdd
(``baolift_logic_supply``: 5.5 kOhm from vdd, a 67 kOhm bleed, 5 pF of MOS
decoupling), and its flow times the slow corner with the 1.40 V library. In the
same scratch deck the worst is then 2.08 V, at the input buffers, whose gates see
the full vdd swing, and the CI run of e135626 reads 2.094 V in start-up and 2.070
V in the load step, set by analog devices.

Icarus and the logic benches
----------------------------

Icarus 13's ``$isunknown`` on the concatenation of two known outputs returned 1 and
gave 224 false failures, so each output is tested on its own. Icarus 13 also does
not support unpacked array parameters, so the model comparator's delays come from
a function. The port check of the logic benches found no ``baolift_ctrl`` because
$SIGNOFF_NETLIST is a file of ``.include`` lines; it now follows them. ORFS writes
the ports of the routed netlist in alphabetical order, so ``baolift.gatelevel``
takes the order from the RTL's header.

Model low at ss_cold
--------------------

The first open-loop core runs (0.3 us each, the rail started at 1.355 V) caught the
driver rail in its droop: under a pump running every phase it fell to 1.15 V and
needed about 0.5 us to recover. The fit read 6.19 V and 7.0 kOhm, too weak to carry
220 uA, and the model came out 7% low at ss_cold and 200 uA. The core now runs once
for 1 us, holding 5.3 V for 0.6 us and then stepping down to 5.0 and 4.7 V, which
settle within 0.05 us. Averages that did not span whole 20 ns cycles read a current
above both their halves, so every window now spans whole cycles.

Poly loads silent in .noise
---------------------------

The kit's ``res_xhigh_po`` body is a behavioural resistor, so the preamplifier's
loads made no noise. The noise deck places a 5.7 MOhm resistor beside each load and
scales its share up by the ratio of the two resistances.

Trim fault that the search rode over
------------------------------------

Trim bits 1 and 2 crossed in the tap decoder were tried first as the planted
circuit fault. The last comparison with the code above keeps the search within 1.5
steps (0.92% at worst), and parts near mid code end on codes 15 to 17, which the
crossing does not touch, so trim_yield stayed met. An inverted trim bit 2 (code c
selects tap c XOR 4) moves every sample 2.1 to 3.0% off and is the planted fault;
``tests/test_trim.py`` keeps both outcomes.

Sign-off run without the logic's schematic
------------------------------------------

The first whole sign-off run with the logic stopped every start-up, load-step,
ripple and untrimmed row with "schematic of baolift_ctrl: there is no file". A
row at several corners makes signoff read the ports of every cell of its deck from
the cell's schematic, and the logic has only its routed netlist. Runs of one bench
at one corner never read them, so ``signoff sim`` had passed. The routed netlist now
stands as the logic's schematic too; a reduced configuration with the ripple row at
the four corners failed without that key and passed with it.

Start-up slow straight after power-up
-------------------------------------

Every start-up deck began from a settled operating point, which presets the
driver-rail amplifier's PI node (16.6 pF) exactly. From power-up that node starts
at 0 V and is charged by the preset current alone, 6 uA at ss_cold. After a 20 ns
vdd ramp it reads 0.30 V 1 us later and 0.64 V 2.5 us later, against 0.654 V
preset, and until it is there the pass device stays off after en. With en raised
1 us after the ramp the output took 2.57 us to settle at ss_cold, over the 2.5 us
limit. The preset is not changed. The README and the datasheet require en low for
at least 2.5 us after vdd first reaches 1.62 V, from which the start-up is as fast
as with the node preset (``make power-up`` at commit b580e91, doc/crossings.rst).
