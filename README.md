# Baolift

Baolift is a regulated 5.0 V charge-pump hard macro for the SKY130 PDK. It boosts
the 1.62 to 1.98 V core rail to drive the gates of NMOS load switches, from -40 to
125 C. Four cross-coupled stages of 1.8 V devices, each stage in its own deep
n-well tub whose wells follow the lowest and highest of its nodes, are pushed
through the bottom plates of their MIM flying capacitors by inverter drivers on a
regulated 1.355 V rail. A StrongARM comparator compares a
trimmed tap of a res_xhigh_po divider with the 1.2 V reference at every clock
edge, and a clock gate advances the pump by one phase only when the output is low
(skip-mode regulation). Its main figure is the time to reach a trimmed 5.0 V on
100 pF.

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

Every figure below is from the schematic with estimated wire loads, at the four
corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and
ff_hot (1.98 V, 125 C). The table is signoff's spec/table.md from
`signoff run signoff/baolift.toml` in the CI run of commit 514eeb0 on a clean
clone. That run printed the kickback figures shown (0.011 to 0.015 mV) but read
them as a unit error; the next commit declares the figure as printed in mV and
changes nothing else. Rows that are not met are listed, with their reasons, in
signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output regulates from the mid trim code at 100 uA, typical corner | at least 4.5, at most 5.5 | 4.9894 | V | tt | 4.9894 | 4.9894 | met on the schematic |
| output regulates from the mid trim code at 100 uA | at least 4.5, at most 5.5 | 4.9641 | V | ff_hot | 4.9641 | 5.0155 | met on the schematic |
| 0 V to within 2% of the settled output, 100 uA load | at most 2.5 | 2.2329 | us | ss_cold | 1.5515 | 2.2329 | met on the schematic |
| average output against 5.0 V after trim, loads 0, 100 and 200 uA | at least -2.5, at most 2.5 | 0.3429 | % | ff_hot | -0.0982 | 0.3429 | met on the schematic |
| average output against 5.0 V at the mid trim code, loads 0, 100 and 200 uA | at least -10, at most 10 | 0.34286 | % | ff_hot | -0.098224 | 0.34286 | met on the schematic |
| the same, over fixed-seed mismatch samples | at least -10, at most 10 | 0.80097 | % | tt sample 10 | -0.65782 | 0.80097 | met on the schematic |
| model: each mismatch sample trimmed by the production procedure | at least -1, at most 1 |  | % |  |  |  | not measured |
| peak-to-peak output ripple at 200 uA | at most 120 | 69.239 | mV | ff_hot | 52.07 | 69.239 | met on the schematic |
| stretch goal for the ripple at 200 uA | at most 60 | 69.239 | mV | ff_hot | 52.07 | 69.239 | missed on the schematic (stretch) |
| output disturbance for a 0 to 200 uA load step in 10 ns | at most 250 | 62.72 | mV | tt | 54.215 | 62.72 | met on the schematic |
| largest voltage between any two terminals of a 1.8 V device during start-up | at most 2.2 | 2.19 | V | ff_hot | 1.8054 | 2.19 | met on the schematic |
| largest voltage between any two terminals of a 1.8 V device during the load step | at most 2.2 | 2.1749 | V | ff_hot | 1.8135 | 2.1749 | met on the schematic |
| phase margin of the driver-rail regulator at its lightest and heaviest load | at least 45 | 53.399 | deg | ff_hot | 53.399 | 83.006 | met on the schematic |
| average supply current at 100 uA load | at most 1.4 | 0.95703 | mA | tt | 0.95703 | 0.95703 | met on the schematic |
| stretch goal: output power over supply power at 200 uA | at least 45 | 32.987 | % | tt | 32.987 | 32.987 | missed on the schematic (stretch) |
| model against transistors: regulated output at loads 0, 100 and 200 uA | at least -2, at most 2 |  | % |  |  |  | not measured |
| self-checking bench of the control logic | at most 0 |  |  |  |  |  | not measured |
| outputs that are unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| vdd ring at the macro through 0.5 Ohm and 1 nH during start-up | at most 0.1 | 0.011457 | V | ff_hot | 0.0073397 | 0.011457 | met on the schematic |
| vdd ring at the macro through 0.5 Ohm and 1 nH during the load step | at most 0.1 | 0.0080219 | V | ff_hot | 0.0044881 | 0.0080219 | met on the schematic |
| largest forward bias of any well junction of a 1.8 V device during start-up | at most 0.5 | 1.1719 | V | tt | 1.0877 | 1.1719 | missed on the schematic |
| largest forward bias of any well junction of a 1.8 V device during the load step | at most 0.5 | 0.61889 | V | ff_hot | 0.53931 | 0.61889 | missed on the schematic |
| tap tree output within 1 mV of a 10 mV tap step, codes 0, 16 and 31 | at most 1 | 0.94 | ns | ss_hot | 0.585 | 0.94 | met on the schematic |
| tap ratio against its ideal, within half a code step, codes 0, 16 and 31 | at least -0.3125, at most 0.3125 | -0.14823 | % | ff_hot | -0.14823 | 0.05366 | met on the schematic |
| strobe to done with 0.1 mV of overdrive | at most 1.5 | 1.1091 | ns | ss_cold | 0.48754 | 1.1091 | met on the schematic |
| wrong decisions at 0.1 mV of overdrive, either sign | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| kickback at the divider tap | at most 1 | 0.015384 | mV | ff_hot | 0.010691 | 0.015384 | met on the schematic (see above) |
| clk edge to phase edge with done 1.5 ns after the edge | at most 2.2 | 1.9639 | ns | ss_cold | 1.7261 | 1.9639 | met on the schematic |
| phase toggles that are not due, late done and en low included, and missing ones | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| non-overlap between the two driver phases | at least 0.2, at most 0.6 | 0.5528 | ns | ss_cold | 0.31929 | 0.5528 | met on the schematic |
| bottom-plate edge, 10 to 90%, in the running pump | at least 0.3, at most 0.8 | 0.046768 | ns | tt | 0.046768 | 0.56459 | missed on the schematic |
| vdrv droop for each driver edge | at most 60 | 17.659 | mV | ss_hot | 17.189 | 17.659 | met on the schematic |
| highest vdrv after its ramp, load drops included | at most 1.5 | 1.4638 | V | ss_hot | 1.4462 | 1.4638 | met on the schematic |
| vdrv at the end of 1 us with en low, so that a restart begins from 0 V | at most 0.1 | 0.0057682 | V | ff_hot | -1.1538e-08 | 0.0057682 | met on the schematic |
| vdrv soft-start ramp, 10 to 90% | at least 0.3, at most 0.5 | 0.55098 | us | ff_hot | 0.26625 | 0.55098 | missed on the schematic |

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

The ready output and its control logic are not built yet.

## Blocks

| Cell | File | Function |
|---|---|---|
| baolift_clkgate | cells/baolift_clkgate.spice | clock buffer, a strobe at every clk edge, phase toggle on a resolved "up" |
| baolift_comparator | cells/baolift_comparator.spice | resistor-biased preamplifier, StrongARM latch, SR latch and a done flag |
| baolift_clkgen | cells/baolift_clkgen.spice | complementary two-phase splitter; the rising bottom plate leads the falling one |
| baolift_rail | cells/baolift_rail.spice | PMOS-pass regulator for the 1.355 V driver rail with a clock-timed soft start, a clock watch, and the vdrv and vdd decoupling |
| baolift_core | cells/baolift_core.spice | eight bottom-plate drivers and four cross-coupled stages |
| baolift_divider | cells/baolift_divider.spice | 1 MOhm res_xhigh_po string with speed-up capacitors and the trim tap tree |

cells/baolift.spice connects them at the top level. The pump sizes come from
`python3 -m baolift.sizing`, which reproduces the charge-conservation analysis
with top-plate parasitic of "Study, modelling and design of a CNTFET-based
chemical multisensor" (J. Heitz, doctoral thesis, Universite de Strasbourg, 2013),
chapter 4.

## Getting started

The project needs ngspice 45, Python 3.11 with NumPy and pytest, GNU make, the
SKY130 PDK under `$PDK_ROOT`, and the `signoff` command, which is the project's
sign-off tool. Only a verdict of SIGNOFF PASS on the last line of `signoff run`
is signed off. SIGNOFF OPEN means that every failure is on the list in
signoff/pending.

Run the start-up of the whole circuit at typical and print its figures:

    make startup

Run the tests (the sizing script, the Python tests, and `signoff run` on every
configuration in signoff/):

    make check

A whole check takes about an hour on 8 cores. The list of rows that are not met
yet, with their measured figures, is signoff/pending. The design review is in
doc/design_review.rst and the design failures met so far are in
doc/design_notes.rst.
