# Baolift

Baolift is a regulated 5.0 V charge-pump hard macro for the SKY130 PDK. It boosts
the 1.62 to 1.98 V core rail to drive the gates of NMOS load switches, from -40 to
125 C. Four cross-coupled stages of 1.8 V devices, each stage in its own deep
n-well tub, are pushed through the bottom plates of their MIM flying capacitors by
inverter drivers on a regulated 1.43 V rail. A StrongARM comparator compares a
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

RESULTS_TABLE

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | core rail |
| vss | ground | 0 V | substrate and ground |
| clk | input | logic | 50 MHz, 50% duty |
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
| baolift_clkgen | cells/baolift_clkgen.spice | non-overlapping two-phase generator |
| baolift_rail | cells/baolift_rail.spice | PMOS-pass regulator for the driver rail, with the vdrv and vdd decoupling |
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
