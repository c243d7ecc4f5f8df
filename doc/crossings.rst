Crossings and mode sequences
============================

The sign-off corners tie the supply to the process (ss at 1.62 V, ff at 1.98 V)
and the passives to the transistors (res and cap low with ss, high with ff). The
runs below cross them once, outside CI, and run the whole circuit through the
mode sequences that the benches of CI do not. Each run is a ``signoff sim`` of
crossings/baolift_crossings.toml, which includes signoff/baolift.toml and adds
the corners and the mode benches. A failure is recorded here and either kept as
a row of the sign-off or listed with its figure in signoff/pending.

Block benches at the crossings
------------------------------

Run by ``make crossings`` (each block's bench at the five corners in turn) at
commit 14658c7, with the clkgen bench run again the same way at commit 75614ff
after its falling-edge measurement was mended. The corners are ss_cold_hv (ss,
-40 C, 1.98 V), ff_hot_lv (ff, 125 C, 1.62 V), ss_cold_rc_high and
ss_hot_rc_high (ss at 1.62 V with res and cap high) and ff_hot_rc_low (ff at
1.98 V with res and cap low).

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 16 16 14

   * - Figure (row)
     - ss_cold_hv
     - ff_hot_lv
     - ss_cold_rc_high
     - ss_hot_rc_high
     - ff_hot_rc_low
   * - divider settle, ns (1.0)
     - 0.26
     - 0.63
     - 0.71
     - 0.76
     - 0.26
   * - divider ratio, % (+-0.3125)
     - -0.002 to 0.002
     - -0.154 to 0.058
     - -0.041 to 0.014
     - -0.146 to 0.057
     - -0.114 to 0.045
   * - divider tracking, % (+-0.1)
     - -0.197 to -0.125 (missed)
     - 0.064 to 0.296 (missed)
     - 0.124 to 0.243 (missed)
     - 0.047 to 0.242 (missed)
     - -0.112 to -0.057 (missed)
   * - comparator resolve, ns (1.5)
     - 0.62
     - 0.81
     - 1.07
     - 1.14
     - 0.54
   * - comparator wrong decisions (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator stress, V (2.1)
     - 2.085
     - 1.702
     - 1.706
     - 1.706
     - 2.075
   * - clock gate latency, ns (2.2)
     - 1.81
     - 1.86
     - 2.02
     - 1.99
     - 1.76
   * - clock gate wrong toggles (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - clock gate stress, V (2.1)
     - 2.089
     - 1.707
     - 1.735
     - 1.712
     - 2.070
   * - plate lead, ns (0 to 0.2)
     - 0.121 to 0.155
     - 0.087 to 0.114
     - 0.048 to 0.104
     - 0.096 to 0.131
     - 0.109 to 0.139
   * - plate edge, ns (0.3 to 0.8)
     - 0.080 to 0.157 (missed)
     - 0.070 to 0.387 (missed)
     - 0.108 to 0.643 (missed)
     - 0.082 to 0.269 (missed)
     - 0.057 to 0.427 (missed)
   * - rail phase margin, deg (45)
     - 59.9
     - 65.1
     - 65.4
     - 64.5
     - 62.3
   * - rail ramp, us (0.3 to 0.5)
     - 0.383
     - 0.435
     - 0.477
     - 0.426
     - 0.393
   * - vdrv settled, V (1.3347 to 1.3753)
     - 1.356
     - 1.367
     - 1.358
     - 1.364
     - 1.363
   * - vdrv droop, mV (60)
     - 15.8
     - 16.6
     - 16.2
     - 16.5
     - 16.4
   * - highest vdrv, V (1.5)
     - 1.379
     - 1.407
     - 1.400
     - 1.407
     - 1.393
   * - vdrv after 1 us of en low, V (0.1)
     - 0.000
     - 0.004
     - 0.000
     - 0.000
     - 0.008
   * - vref dip at en, mV (1)
     - 0.77
     - 0.48
     - 0.41
     - 0.38
     - 0.72

Every block keeps working at the crossings. The two rows that miss are the ones
already open at the sign-off corners: divider_tracking, whose MOS and wiring
share of the tap capacitance does not follow the MIM corner, and plate_edge,
whose three attempts are in the design notes. Both stay in signoff/pending; no
new row came from the crossings. The rail's clock-stop bench was run at four of
these crossings while the rail was designed (timeout 0.395 to 0.437 us, ramp up to
0.477 us, stress up to 2.042 V), and is not repeated here.

Mode sequences of the whole circuit
-----------------------------------

Run by ``make modes`` (``MODE_CORNERS ?= ff_hot``) at commit 9996285, on the
extracted core, at ff_hot (ff, 125 C, 1.98 V) only, where the stress and the
junction figures are highest at the sign-off corners. They were not run at the
other corners. Each bench prints the largest voltage between two terminals of any
1.8 V device, the largest forward bias of any junction (the tubs included) and the
largest voltage across any MIM over the whole run, and the output's highest and
final value.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Sequence (bench)
     - Stress, V (2.2)
     - Junction, V (0.5)
     - MIM, V (5.0)
     - vout max, V
     - vout end, V
   * - start-up from 0 V at code 0, 100 uA, 3.5 us (startup_code0)
     - 2.072
     - 0.435
     - 3.867
     - 4.526
     - 4.494
   * - start-up from 0 V at code 31, 100 uA, 3.5 us (startup_code31)
     - 2.072
     - 0.435
     - 4.569
     - 5.462
     - 5.449
   * - en rising 1 us before clk starts, 100 uA (en_early)
     - 2.071
     - 0.434
     - 4.229
     - 5.009
     - 4.991
   * - clk stopped for 5 us at 200 uA, then restarted (clk_stop)
     - 2.115
     - 0.441
     - 4.275
     - 5.030
     - 5.004
   * - load released from 200 uA to 0 in 10 ns (load_release)
     - 2.072
     - 0.369
     - 4.275
     - 5.042
     - 5.025
   * - vdd ramped from 0 to 1.8 V in 10 us with en high (vdd_ramp)
     - 2.072
     - 0.415
     - 4.225
     - 5.004
     - 4.985

Every sequence stays within the stress, junction and MIM limits. At code 0 the
output overshoots its settled 4.494 V by 0.7% in start-up, against the 1.8% the
design review expected from a single pair of speed-up capacitors (case 8). With
en early the rail holds vdrv at 0 V until clk runs, and after the 5 us clock stop
the output, run down to 0 V by the 200 uA load, starts again through the rail's
ramp.

One earlier state of the design failed here. With the n-wells of the drivers'
vdrv PMOS on vdd (commits 075279f and f58a349), the clock-stop sequence read 2.376 V: with vdrv
empty, a plate whose driver PMOS is off floated 0.4 V below vss as its top plate
drooped, against an n-well at 1.98 V. The n-wells went back to vdrv (design notes,
"Plate drains forward-biased at en low"), which gives the 2.115 V above, and the
start-up junction row carries that change as its third attempt.

Start-up after power-up
-----------------------

Run by ``make power-up`` at commit b580e91, with the drawn core extracted and the
control logic's routed netlist, at ss_cold (ss, 1.62 V, -40 C, resistors and MIM
low) only. In each run vdd ramps from 0 V to 1.62 V in 20 ns, clk runs from the
start, vref is 1.2 V behind 10 kOhm, the load is 100 pF and 100 uA at code 16,
and en rises a set wait after the ramp (``signoff sim
crossings/baolift_crossings.toml power_up --corner ss_cold --samples 0 --at
en_wait=1u,2u,2.5u,3u,4u``). The rise time runs from en to the last entry into
the 2% band of the output averaged 2.5 to 3.0 us after en, as in the start-up
bench. The PI node is the driver-rail amplifier's, preset while run is low.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Wait after the ramp, us
     - Rise time, us (2.5)
     - Averaged output, V
     - PI node at en, V
     - Result
   * - 1
     - 2.543
     - 4.9431
     - 0.296
     - fails
   * - 2
     - 2.343
     - 4.9822
     - 0.561
     - passes
   * - 2.5
     - 2.323
     - 4.9827
     - 0.638
     - passes
   * - 3
     - 2.323
     - 4.9844
     - 0.652
     - passes
   * - 4
     - 2.323
     - 4.9854
     - 0.654
     - passes

After a 1 us wait the output is still rising in the averaging window, so the
2.543 us understates the delay. Measured against the 4.9854 V of the 4 us run, it
is 2.573 us. From a wait of 2.5 us the start-up is as fast as with the PI node
fully preset, which sets the least wait of 2.5 us that the README and the
datasheet give. The start-up bench of CI, which begins from a settled operating
point, reads 2.29 us at ss_cold. The 0.03 us between the two was not traced.

Every run reads 1.794 V of stress (a comparator device) and at most 4.137 V across
a MIM. Every run also reads 0.633 V of forward bias, over the 0.5 V limit of the
start-up junction row, at 0.14 us, while en is still low. There the drain of the
first stage's A driver PMOS (xs1_plate_a) stands 0.63 V over its n-well on vdrv,
which the rail holds at 0 V. In the 4 us run the bias stays above 0.5 V from the
end of the ramp to 0.99 us. The same fault, a stranded plate over an empty vdrv,
keeps that row open in signoff/pending, and the power-up case is listed there with
it. It was not run at the other corners.
