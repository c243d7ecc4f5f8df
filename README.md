# Baolift

Baolift is a regulated 5.0 V charge-pump hard macro for the SKY130 PDK. It boosts
the 1.62 to 1.98 V core rail to drive the gates of NMOS load switches, from -40 to
125 C. Four cross-coupled stages of 1.8 V devices, each stage in its own deep
n-well tub whose wells follow the lowest and highest of its nodes, are pushed
through the bottom plates of their MIM flying capacitors by inverter drivers on a
regulated 1.355 V rail. A StrongARM comparator compares a
trimmed tap of a res_xhigh_po divider with the 1.2 V reference at every clock
edge, and a clock gate advances the pump by one phase only when the output is low
(skip-mode regulation). A small block of standard-cell logic synchronises en to
the clock and raises ready at the first "down" decision. Its main figure is the
time to reach a trimmed 5.0 V on 100 pF.

```
 clk ──►┌──────────┐ phase ┌──────────┐ ck_a,ck_b ┌───────────────────────────┐
 en  ──►│ clkgate  ├──────►│ clkgen   ├──────────►│ core: 8 bottom-plate      ├──┬──► vout
        └──▲────┬──┘       │ non-     │           │ drivers, 4 cross-coupled  │  │  (100 pF,
       up,done │ strobe    │ overlap  │    vdrv ─►│ stages, 8 MIM flying caps │  │   0-200 uA)
        ┌──┴────▼────┐     └──────────┘     ▲     └───────────────────────────┘  │
 vref ─►│ comparator │              ┌───────┴──────┐                             │
        └─────▲──────┘       vref ─►│ rail: vdrv   │                             │
              │ tap                 │ regulator,   │                             │
        ┌─────┴───────────────────┐ │ decoupling   │                             │
        │ divider: res_xhigh_po,  │ └──────────────┘                             │
        │ two-level tap tree      │◄─────────────────────────────────────────────┘
        └─────▲───────────────────┘
          trim[4:0]
```

## Results

The table is signoff's spec/table.md from the CI run of commit e135626 on a clean
clone (`bash .ci/run`, 8 cores), at the four corners tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C). That run
took 45.5 minutes and 310.5 core-minutes (308.1 user and 2.4 system), over the
project's budget of 200 core-minutes. With the logic's routed netlist every
whole-circuit run costs about 1.5 times what it did before (`signoff sim` of the
supply bench at tt took 130 s of CPU at e135626 against 84 s at c1f073a, before
the logic), and the model bench adds 19 core-minutes. On a machine with two
cores CI would outlast its 120-minute limit, so the budget stands open in
signoff/pending. A second CI run, of cf8c811 (documents and the datasheet
generator changed since e135626), passed in 36.2 minutes and 246.3 core-minutes
(244.3 user and 2.0 system), still over the budget.

Every whole-circuit bench (startup, loadstep, ripple, supply, untrimmed, trim,
trim_vref and model) and the clkgen bench simulate the drawn core, extracted by
Magic with its fingers merged (`make extract`), together with the control
logic's routed netlist on the kit's cells. The divider, comparator, clock gate,
rail and phase splitter are not drawn yet and run from their schematics, which is
why signoff marks those rows "on the schematic". model_agreement and trim_yield
are figures of the model (trim_yield entirely, model_agreement against the
transistors of the same run); the five logic rows come from Icarus and the
flow. Rows that are not met are listed, with their figures and reasons, in
signoff/pending, and the three attempts behind plate_edge and
junction_forward_startup are in doc/attempts. The datasheet, doc/datasheet.rst,
gives every row at each corner with its margin. Its start-up plots ran at
ed65b6d and its ripple plot at bde6bb5, whose ripple deck first had the ready
pin; the generator names ed65b6d for both.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output regulates from the mid trim code at 100 uA, typical corner | at least 4.5, at most 5.5 | 4.9915 | V | tt | 4.9915 | 4.9915 | met on the schematic |
| output regulates from the mid trim code at 100 uA | at least 4.5, at most 5.5 | 4.9891 | V | ss_cold | 4.9891 | 4.9991 | met on the schematic |
| 0 V to within 2% of the settled output, 100 uA load | at most 2.5 | 2.2925 | us | ss_cold | 1.4215 | 2.2925 | met on the schematic |
| average output against 5.0 V after trim, loads 0, 100 and 200 uA | at least -2.5, at most 2.5 | 0.3675 | % | ff_hot | -0.1028 | 0.3675 | met on the schematic |
| average output against 5.0 V at the mid trim code, loads 0, 100 and 200 uA | at least -10, at most 10 | 0.36962 | % | ff_hot | -0.10396 | 0.36962 | met on the schematic |
| the same, over fixed-seed mismatch samples | at least -10, at most 10 | 0.87611 | % | tt sample 4 | -0.51453 | 0.87611 | met on the schematic |
| model: each mismatch sample trimmed by the production procedure | at least -1, at most 1 | -0.51312 | % | tt sample 5 | -0.51312 | 0.47693 | met on the schematic |
| peak-to-peak output ripple at 200 uA | at most 120 | 57.082 | mV | ff_hot | 34.902 | 57.082 | met on the schematic |
| stretch goal for the ripple at 200 uA | at most 60 | 57.082 | mV | ff_hot | 34.902 | 57.082 | met on the schematic (stretch) |
| output disturbance for a 0 to 200 uA load step in 10 ns | at most 250 | 49.422 | mV | ff_hot | 34.519 | 49.422 | met on the schematic |
| largest voltage between any two terminals of a 1.8 V device during start-up | at most 2.2 | 2.094 | V | tt | 1.7787 | 2.094 | met on the schematic |
| largest voltage between any two terminals of a 1.8 V device during the load step | at most 2.2 | 2.0699 | V | ff_hot | 1.7188 | 2.0699 | met on the schematic |
| phase margin of the driver-rail regulator at its lightest and heaviest load | at least 45 | 57.278 | deg | ss_hot | 57.278 | 78.752 | met on the schematic |
| average supply current at 100 uA load | at most 1.4 | 0.97734 | mA | tt | 0.97734 | 0.97734 | met on the schematic |
| stretch goal: output power over supply power at 200 uA | at least 45 | 34.511 | % | tt | 34.511 | 34.511 | missed on the schematic (stretch) |
| model against transistors: regulated output at loads 0, 100 and 200 uA | at least -2, at most 2 | 0.097027 | % | ff_hot | -0.046418 | 0.097027 | met on the schematic |
| self-checking bench of the control logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs that are unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 3.7475 | ns | tt | 3.7475 | 3.7475 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.0859 | ns | tt | 0.0859 | 0.0859 | met |
| routing violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| vdd ring at the macro through 0.5 Ohm and 1 nH during start-up | at most 0.1 | 0.0075971 | V | ff_hot | 0.0050665 | 0.0075971 | met on the schematic |
| vdd ring at the macro through 0.5 Ohm and 1 nH during the load step | at most 0.1 | 0.0050457 | V | ff_hot | 0.0031943 | 0.0050457 | met on the schematic |
| largest forward bias of any well junction of a 1.8 V device during start-up | at most 0.5 | 0.59759 | V | ss_cold | 0.4371 | 0.59759 | missed on the schematic |
| largest forward bias of any well junction of a 1.8 V device during the load step | at most 0.5 | 0.36617 | V | ff_hot | 0.2707 | 0.36617 | met on the schematic |
| largest voltage across any MIM capacitor during start-up | at most 5 | 4.3934 | V | ff_hot | 4.1398 | 4.3934 | met on the schematic |
| largest voltage across any MIM capacitor during the load step | at most 5 | 4.272 | V | ff_hot | 4.1548 | 4.272 | met on the schematic |
| en rising to ready rising, 100 uA load | at most 2.5 | 2.3723 | us | ss_cold | 1.4708 | 2.3723 | met on the schematic |
| output when ready rises against the settled output | at least -2, at most 2 | -0.16498 | % | ss_hot | -0.16498 | -0.053573 | met on the schematic |
| highest ready while en is low in the restart | at most 0.1 | 2.2071e-05 | V | ss_hot | 1.4446e-05 | 2.2071e-05 | met on the schematic |
| dip of the reference pin, behind 10 kOhm, in the first microsecond after en rises | at most 1 | 0.53116 | mV | ff_hot | 0.3937 | 0.53116 | met on the schematic |
| tester reading at 100 uA after the search, with vref at 1.2 V minus and plus 3% | at least -0.5, at most 0.5 | -0.1575 | % | tt vref=1.236 | -0.1575 | 0.099 | met on the schematic |
| tap tree output within 1 mV of a 10 mV tap step, codes 0, 16 and 31 | at most 1 | 0.7 | ns | ff_hot | 0.09 | 0.7 | met on the schematic |
| tap ratio against its ideal, within half a code step, codes 0, 16 and 31 | at least -0.3125, at most 0.3125 | -0.14536 | % | ff_hot | -0.14536 | 0.057762 | met on the schematic |
| strobe to done with 0.1 mV of overdrive | at most 1.5 | 1.0565 | ns | ss_hot | 0.58008 | 1.0565 | met on the schematic |
| wrong decisions at 0.1 mV of overdrive, either sign | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| kickback at the divider tap | at most 1 | 0.009073 | mV | ss_hot | 0.0079699 | 0.009073 | met on the schematic |
| clk edge to phase edge with done 1.5 ns after the edge | at most 2.2 | 2.0045 | ns | ss_cold | 1.7664 | 2.0045 | met on the schematic |
| phase toggles that are not due, late done and en low included, and missing ones | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| rising bottom plate ahead of the falling one at the 50% crossings | at least 0, at most 0.2 | 0.04742 | ns | ss_cold | 0.04742 | 0.13918 | met on the schematic |
| bottom-plate edge, 10 to 90%, in the running pump | at least 0.3, at most 0.8 | 0.05689 | ns | ff_hot | 0.05689 | 0.54694 | missed on the schematic |
| vdrv droop for each driver edge | at most 60 | 16.605 | mV | ss_hot | 16.246 | 16.605 | met on the schematic |
| highest vdrv after its ramp, load drops included | at most 1.5 | 1.4045 | V | ss_hot | 1.3858 | 1.4045 | met on the schematic |
| vdrv at the end of 1 us with en low, so that a restart begins from 0 V | at most 0.1 | 0.0071759 | V | ff_hot | -4.1479e-09 | 0.0071759 | met on the schematic |
| vdrv soft-start ramp, 10 to 90% | at least 0.3, at most 0.5 | 0.4168 | us | ss_cold | 0.39184 | 0.4168 | met on the schematic |
| largest voltage between any two terminals of a comparator device on its block bench | at most 2.1 | 2.0631 | V | ff_hot | 1.7067 | 2.0631 | met on the schematic |
| largest voltage between any two terminals of a clock gate device on its block bench | at most 2.1 | 2.0667 | V | ff_hot | 1.7126 | 2.0667 | met on the schematic |
| tap 285 ns after a 0.5 V output step against its settled step, codes 0, 16 and 31 | at least -0.1, at most 0.1 | 0.35304 | % | ff_hot | -0.32191 | 0.35304 | missed on the schematic |
| input-referred offset of the comparator, sigma over fixed-seed mismatch samples | at most 3 | 1.5775 | mV | tt, sigma of 30 samples | 1.5775 | 1.5775 | met on the schematic |
| tap ratio against its ideal over fixed-seed mismatch samples, codes 0, 16 and 31 | at least -1, at most 1 | -0.39438 | % | tt sample 13 | -0.39438 | 0.38453 | met on the schematic |
| settled vdrv with no load | at least 1.3347, at most 1.3753 | 1.3609 | V | ff_hot | 1.3497 | 1.3609 | met on the schematic |
| settled vdrv under 10 pC packets at every clock edge | at least 1.3347, at most 1.3753 | 1.3669 | V | ff_hot | 1.3543 | 1.3669 | met on the schematic |
| settled vdrv with no load, fixed-seed mismatch samples | at least 1.3347, at most 1.3753 | 1.3659 | V | tt sample 7 | 1.3465 | 1.3659 | met on the schematic |
| standard deviation of the settled vdrv over the mismatch samples | at most 0.0068 | 0.0047449 | V | tt, sigma of 30 samples | 0.0047449 | 0.0047449 | met on the schematic |
| highest vdrv while en is high and the clock has not started | at most 0.1 | 0.0072234 | V | ff_hot | 5.2009e-06 | 0.0072234 | met on the schematic |
| last clock edge to the start of vdrv's discharge, clock stopped low and high | at least 0.3, at most 0.6 | 0.36238 | us | ss_cold | 0.36238 | 0.48497 | met on the schematic |
| vdrv 1 us after the clock stops with en high | at most 0.1 | 0.0064406 | V | ff_hot | -1.2355e-08 | 0.0064406 | met on the schematic |
| vdrv ramp, 10 to 90%, when the clock restarts | at least 0.3, at most 0.5 | 0.34576 | us | ss_hot | 0.34576 | 0.37442 | met on the schematic |
| largest departure of the vref pin (through 10 kOhm) after en rises | at most 1 | 0.576 | mV | ff_hot | 0.414 | 0.576 | met on the schematic |
| largest voltage between two terminals of any rail device through en, ramp, clock stops and restart | at most 2.1 | 2.0332 | V | ff_hot | 1.6669 | 2.0332 | met on the schematic |

The drawn core alone (`signoff run signoff/baolift_core.toml`, the same run)
passes DRC, LVS and extraction on 50,626 um2 (538 by 94 um), with the planted
layout fault caught by LVS:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop core output at 200 uA, pumping every phase at 50 MHz from the lowest regulated driver rail | at least 5.125 | 5.3708 | V | ss_hot | 5.3708 | 5.8743 | met |

![Pump core layout](doc/baolift_core_layout.png)

The same circuit, before the control logic was added, at the crossings of the
supply, temperature and passive ranges, and in the mode sequences (start-up at codes 0 and 31, en before clk, a 5 us clock
stop at 200 uA, a 200 to 0 uA release and a 10 us vdd ramp), is recorded in
doc/crossings.rst, with the start-up after a 20 ns vdd ramp at ss_cold, which ran
with the logic.

### Supply current

Measured at tt with a 100 uA load (supply bench, same run), against the budget's
lines from the block benches:

| Line | Current | From |
|---|---|---|
| comparator | 34 uA | comparator bench, idd_ua |
| clock gate | 34 uA | clkgate bench, idd_ua |
| driver rail, no load (bias, 15 uA divider, 25 uA minimum load) | 79 uA | rail_load bench, quiet supply |
| pump, drivers, phase splitter, control logic and its supply, for 120 uA out of vout | 830 uA | the rest |
| whole macro | 977 uA | supply bench, idd_ma |

The 120 uA out of vout is the 100 uA load, the divider's 5 uA and the 15 uA
minimum load that keeps a zero-load limit cycle near 0.2 us.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | core rail |
| vss | ground | 0 V | substrate and ground |
| clk | input | logic | 50 MHz, 50% duty; if it stops for about 0.5 us with en high, the driver rail discharges and ramps again when clk returns |
| vref | input | 1.2 V | reference from the bandgap |
| en | input | logic | high runs the pump; low holds the phase and discharges the driver rail |
| trim[4:0] | input | logic | static trim code; 16 is nominal, a higher code raises the output by 0.625% a code |
| vout | output | 0 to 5.5 V | regulated output, 100 pF, 0 to 200 uA |
| ready | output | logic, vlogic high | high from the first "down" decision after en rises (the output has reached regulation); low at once when en falls |

ready swings to vlogic, which sits 0.12 to 0.15 V below vdd with the clock still
(a resistor ratio) and up to about 0.23 V below it with the clock running. Hold en
low while vdd ramps, because the logic has no power-on reset of its own. After
vdd first reaches 1.62 V, keep en low for at least 2.5 us, so that the driver
rail's amplifier is preset. Raised sooner, the start-up is slower, and at ss_cold
it misses the 2.5 us limit when en rises 1 us after a 20 ns vdd ramp (`make
power-up` at commit b580e91, recorded in doc/crossings.rst). Keep en low for at
least 1 us to restart, so that the driver rail discharges first. ready means that
the output has reached its regulated level once; the pump reaches full strength
only when the driver rail has finished its ramp, about 0.5 us after en rises, so
apply the full load after both.

## Blocks

| Cell | File | Function |
|---|---|---|
| baolift_clkgate | cells/baolift_clkgate.spice | clock buffer, a strobe at every clk edge, phase toggle on a resolved "up" |
| baolift_comparator | cells/baolift_comparator.spice | resistor-biased preamplifier, StrongARM latch, SR latch and a done flag |
| baolift_clkgen | cells/baolift_clkgen.spice | complementary two-phase splitter; the rising bottom plate leads the falling one |
| baolift_rail | cells/baolift_rail.spice | PMOS-pass regulator for the 1.355 V driver rail with a clock-timed soft start, a clock watch, and the vdrv and vdd decoupling |
| baolift_core | cells/baolift_core.spice | eight bottom-plate drivers and four cross-coupled stages |
| baolift_divider | cells/baolift_divider.spice | 1 MOhm res_xhigh_po string with speed-up capacitors and the trim tap tree |
| baolift_ctrl | rtl/baolift_ctrl.sv | en synchroniser (two flip-flops, reset by en low), run for the clock gate, ready set at the first down decision at either clk edge |
| baolift_logic_supply | cells/baolift_logic_supply.spice | vlogic for baolift_ctrl, 0.12 to 0.23 V below vdd (resistive divider and 5 pF of MOS decoupling) |

baolift_ctrl goes through the stock OpenROAD flow on sky130_fd_sc_hd at 50 MHz
(`make logic`: flow/run.sh in build/flow, then `python3 -m baolift.gatelevel`),
and every whole-circuit bench simulates its routed netlist, with each kit cell
extracted by Magic from the kit's layout. The kit's cells kick their internal
stack nodes up to 0.25 V past their own rails as they switch, which at a 1.98 V
supply broke the 2.2 V stress row, so the logic runs from vlogic and the flow
times its slow corner with the 1.40 V library.

cells/baolift.spice connects them at the top level. The pump sizes come from
`python3 -m baolift.sizing`, which reproduces the charge-conservation analysis
with top-plate parasitic of "Study, modelling and design of a CNTFET-based
chemical multisensor" (J. Heitz, doctoral thesis, Universite de Strasbourg, 2013),
chapter 4.

## Getting started

The project needs ngspice 45, Python 3.11 with NumPy and pytest, GNU make, Magic,
Netgen and KLayout, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow
scripts in `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, and the `signoff`
command, which is the project's sign-off tool. Only a verdict of SIGNOFF PASS on
the last line of `signoff run` is signed off. SIGNOFF OPEN means that every
failure is on the list in signoff/pending. The datasheet's plots also need
matplotlib, which CI does not use.

Run the start-up of the whole circuit at typical and print its figures:

    make startup

Run the tests (the sizing script, the Python tests, the core layout and its
extraction, the logic's flow and gate-level netlist, and `signoff run` on every
configuration in signoff/):

    make check

The core layout is drawn by `make layout` (Magic, build/layout/baolift_core.gds)
and extracted with its fingers merged by `make extract`; `make layout-plot`
redraws doc/baolift_core_layout.png. `make logic` runs the control logic through
the flow and writes its gate-level netlist to build/ctrl. Outside CI,
`make crossings`, `make modes` and `make power-up` run the crossing corners and
mode sequences of doc/crossings.rst, `make model-records` and `make trim-records`
the long model records of doc/model_records.rst, and `make datasheet-runs`
followed by `make datasheet` regenerates doc/datasheet.rst and its plots. The list of rows
that are not met yet, with their measured figures, is signoff/pending. The design
review is in doc/design_review.rst and the design failures met so far are in
doc/design_notes.rst.
