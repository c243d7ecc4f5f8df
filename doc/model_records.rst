Model of errors and noise
=========================

The model (baolift/model.py) steps the regulation loop one clk edge at a time,
every 10 ns. At each edge the tap is the divider's ratio at the trim code times
vout, and the comparator says "up" while the tap is below vref plus its
input-referred offset plus a noise sample. An "up" pumps one phase, which
delivers (Voc - vout) / R for 10 ns from the pump's Thevenin source. The sink,
and the string and bleed resistor of the divider (a conductance from vout), take
charge away, and 100 pF holds the rest. The regulated output is averaged over
the whole limit cycles of a 20 us window, after 2 us of settling.

Every parameter comes from block runs that the model bench makes at its corner,
through the same header and netlist as the other benches:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Block run
   * - Voc, R
     - rail, phase splitter and drawn core, the phase toggled every 10 ns from a
       source, vout held at 5.3, 5.0 and 4.7 V in one 1 us run, current averaged
       over five whole cycles at each level, and a straight line fitted
   * - ratio at each code
     - divider op at each of the 32 codes, read through the tap tree, with vout at
       the code's own level
   * - divider conductance
     - current from vout at code 16 over vout
   * - offset
     - the comparator_offset bench's search of the tap where the decision flips
   * - noise
     - .noise of the preamplifier with the strobe low, integrated from 1 kHz to
       10 GHz, referred to the tap by its low-frequency gain

The comparator noise is an estimate, because ngspice has no periodic noise
analysis. It leaves out the latch, whose noise is divided by the preamplifier's
gain of 6 to 8. The kit's res_xhigh_po body is a behavioural resistor that makes
no noise in .noise, so the noise bench puts a 5.7 MOhm resistor beside each
54 to 73 kOhm load and scales its share up by the ratio of the two. The model
draws one sample a decision from a seeded generator, which treats the flicker
part of the band as white.

The trim procedure is baolift/trim.py's binary search, MSB first, with one more
reading that keeps the nearer of the final code and the one above it. It is
driven by the tester's reading (baolift/tester.py): the average of 64 samples
of vout at 100 uA, 1.01 us apart, each quantised by a 16-bit converter on a 0 to
10 V range (153 uV). The 1.01 us interval is 101 clk half-periods, a prime
count, so the samples fall on every phase of a limit cycle. The search also
refuses a part whose reading moves less than a quarter of the 31.25 mV code
step.

Agreement with the transistors
------------------------------

In the CI run of commit e135626, with the control logic's routed netlist in the
whole circuit, the model agrees with the transistors within -0.05% to +0.10% at
every corner and load, and trim_yield reads -0.51% to +0.48% over its 30
samples. The figures below come from the runs named with them.

The model bench (``signoff sim signoff/baolift.toml model --corner C --samples 0``)
runs the whole circuit at code 16 with 200, 100 and 0 uA in one 1.4 us
transient, averages each load over whole limit cycles, and runs the model at the
same loads. The row model_agreement holds the difference within 2% at every
corner. These runs were made by ``make model-records`` at commit 6723d70.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 12 12 12 12 10

   * - Corner
     - Voc (V)
     - R (kOhm)
     - ratio16
     - offset (mV)
     - noise (uV)
     - G (uS)
     - CPU (s)
   * - tt
     - 6.890
     - 5.168
     - 0.239995
     - 0.006
     - 219
     - 3.945
     - 198
   * - ss_cold
     - 6.484
     - 5.232
     - 0.239996
     - -0.006
     - 202
     - 4.641
     - 209
   * - ss_hot
     - 6.536
     - 5.466
     - 0.239899
     - 0.006
     - 299
     - 4.642
     - 176
   * - ff_hot
     - 7.251
     - 4.984
     - 0.239874
     - 0.006
     - 245
     - 3.431
     - 192

G is the divider's conductance from vout, and CPU is the ngspice time of the
whole bench at that corner, two corners running at once. The sizing analysis
gives 7.024 V and 5.288 kOhm at tt, within 2% and 3% of the fit.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Load (uA)
     - Transistors (V)
     - Model (V)
     - Error (%)
   * - tt
     - 0
     - 5.0144
     - 5.0166
     - +0.043
   * - tt
     - 100
     - 5.0049
     - 5.0067
     - +0.036
   * - tt
     - 200
     - 4.9994
     - 4.9967
     - -0.055
   * - ss_cold
     - 0
     - 5.0118
     - 5.0120
     - +0.005
   * - ss_cold
     - 100
     - 5.0015
     - 5.0020
     - +0.010
   * - ss_cold
     - 200
     - 4.9919
     - 4.9920
     - +0.002
   * - ss_hot
     - 0
     - 5.0135
     - 5.0139
     - +0.008
   * - ss_hot
     - 100
     - 5.0008
     - 5.0040
     - +0.065
   * - ss_hot
     - 200
     - 4.9962
     - 4.9939
     - -0.044
   * - ff_hot
     - 0
     - 5.0188
     - 5.0235
     - +0.092
   * - ff_hot
     - 100
     - 5.0087
     - 5.0137
     - +0.100
   * - ff_hot
     - 200
     - 5.0025
     - 5.0039
     - +0.027

Ripple with comparator noise
----------------------------

``make model-records`` takes each corner's parameters (model.json in the run's
folder) and runs the model for 1 ms at each load with the comparator noise
(seed 11), at code 16. These records were drawn from the parameters of the runs
above at commit 2096752, which since 6723d70 changes only the records script and
the pending list. The table gives the average, the peak-to-peak ripple and the
standard deviation of the output over that millisecond, and the ripple of the
same run without noise.

.. list-table::
   :header-rows: 1
   :widths: 16 16 18 18 16 16

   * - Corner
     - Load (uA)
     - Average (V)
     - Ripple (mV)
     - Sigma (mV)
     - No noise (mV)
   * - tt
     - 0
     - 5.0165
     - 41.6
     - 10.6
     - 36.5
   * - tt
     - 100
     - 5.0067
     - 41.7
     - 10.6
     - 36.0
   * - tt
     - 200
     - 4.9967
     - 41.7
     - 10.7
     - 36.5
   * - ss_cold
     - 0
     - 5.0119
     - 33.6
     - 8.2
     - 28.4
   * - ss_cold
     - 100
     - 5.0020
     - 33.9
     - 8.3
     - 28.3
   * - ss_cold
     - 200
     - 4.9920
     - 33.1
     - 8.3
     - 28.3
   * - ss_hot
     - 0
     - 5.0139
     - 35.7
     - 8.2
     - 28.1
   * - ss_hot
     - 100
     - 5.0039
     - 36.2
     - 8.2
     - 26.7
   * - ss_hot
     - 200
     - 4.9940
     - 36.1
     - 8.3
     - 26.8
   * - ff_hot
     - 0
     - 5.0236
     - 50.7
     - 13.1
     - 45.1
   * - ff_hot
     - 100
     - 5.0135
     - 52.4
     - 13.1
     - 45.0
   * - ff_hot
     - 200
     - 5.0039
     - 51.2
     - 13.1
     - 45.0

The noise adds 5 to 10 mV to the peak-to-peak ripple and moves no average by
more than 1 mV (0.02%). The histograms below are generated by the same target
(build/model/model_ripple_CORNER.png, copied here because each is under 60 kB).

.. image:: model_ripple_tt.png
.. image:: model_ripple_ss_cold.png
.. image:: model_ripple_ss_hot.png
.. image:: model_ripple_ff_hot.png

The model's ripple is not the ripple row's figure, which the ripple bench
measures on the transistors.

Trim yield
----------

The trim_yield bench runs each of 30 fixed-seed mismatch samples at tt: the
sample's comparator offset, divider ratios and preamplifier noise from its own
block runs at the tester's 1.8 V and 27 C, and the pump from the sizing analysis
at tt (7.024 V, 5.288 kOhm). No pump is run for each sample, because the loop
trims the pump's strength out and the CPU budget holds no such run. The
production procedure then trims the sample on the model at 100 uA, and the model
gives the trimmed output at 0, 100 and 200 uA. Each sample takes about 5 s of
CPU.

``make trim-records`` runs that bench with its 30 samples, then draws 1000 model
parts (seed 5) from the sigmas of those samples: the comparator offset, a ratio
error common to every code, and a smaller error of each code's own, around the
samples' mean ratios. The bench's samples were run at commit 6723d70 and the
1000 parts at commit 2096752.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - 30 transistor samples
     - 1000 model parts
   * - offset sigma (mV)
     - 1.577
     - drawn from 1.577
   * - ratio sigma, common to the codes (%)
     - 0.172
     - drawn from 0.172
   * - ratio sigma, each code's own (%)
     - 0.026
     - drawn from 0.026
   * - codes chosen
     - 15 (8), 16 (22)
     - 14 (2), 15 (248), 16 (734), 17 (16)
   * - error at 0 uA (%)
     - -0.117 to +0.477
     - -0.137 to +0.541
   * - error at 100 uA (%)
     - -0.313 to +0.276
     - -0.336 to +0.339
   * - error at 200 uA (%)
     - -0.513 to +0.073
     - -0.535 to +0.135
   * - parts outside +-1%
     - none
     - none

Every part is trimmed within the specification's 1% at every load. The spread
at 100 uA is a half code step (0.31%) with the tester's reading added, and the
other two loads shift it by the ripple's average, about 0.2% either way.

Reproducing the records
-----------------------

Both targets run outside CI and write under build/model/::

    make model-records   # model bench at the four corners, two at a time, then the ripple
    make trim-records    # trim_yield with 30 samples, then the 1000 parts

The ripple histograms need matplotlib (``python3 -m pip install matplotlib``),
which nothing else in the project uses. The results land in
build/model/ripple.json and build/model/trim_parts.json, where each part's
code and errors are listed, misses included.
