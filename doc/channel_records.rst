Channel records
===============

The reset of the channel sets two limits that the sign-off rows do not show. The
Krummenacher pair returns at most Ik/2 of mean signal current (about 0.7 nA at tt), and
the asymmetric servo that feeds the dark current through M4 integrates pA currents on
C_LC, so it takes a long time to settle after power-up. This page records transistor
runs of the whole channel that show both, the noise contributions behind the ENC row,
the runs behind the datasheet plots, and the quick channel run. Every run simulates the
CSA and reset leaves extracted (``build/merged``) and the other leaves as schematics,
with 3 pF of detector capacitance, 1 nA of dark current and code 12 unless a section
says otherwise. The runs were made on 2026-12-23, before the CSA and bias changes of
2026-12-24, except those whose section names a later date; other simulations shared
the machine, so the wall times are only a guide.

Every bench of this page except the channel and the linearity bench is in the
configuration ``records/records.toml``, which holds the library, cells and spice
options of the sign-off configuration and adds the record benches.

Channel run at tt
-----------------

You run the channel bench at tt and print its figures (peaking time, hit errors, gain)
with:

.. code-block:: sh

   make channel

which runs ``signoff sim signoff/rowcharge.toml channel --corner tt --out
build/signoff/channel`` and prints each part of the run as it starts::

   channel: operating point
   channel: noise of the dark current
   channel: 3 fC calibration to 20 us
   channel: event train to 380 us
   channel: event train without noise to 380 us

The bench as it stands (2026-12-24) calibrates on a 3 fC event without noise, holds the
train's noise draws for 80 ns under an 80 ns maximum step, and runs the train again
without noise at a 100 ns step, for the check of the train's noise; at tt it takes
3 min 8 s and gives a peaking time of 992.8 ns, 40.56 mV/fC, no hit error and a noise
ratio of 0.99 (``signoff sim signoff/rowcharge.toml channel --corner tt``, 2026-12-24;
the design notes, "CI over 30 minutes", say why). The rest of this section records the
change of 2026-12-23 on the circuit of that day.

The event train used to run with a 5 ns print step, which also limited every step of
its 380 us to 5 ns. It now runs with a 20 ns maximum step, and the detector's shot noise
is held for 50 ns in the train instead of 10 ns. The density of a noise held for 50 ns
stays 2q Idark within 1 % up to 1 MHz, far above the shaper's band. The calibration
event keeps its 5 ns step and 10 ns noise, so its figures are unchanged. A first attempt
gave the train the 20 ns maximum step and kept the 10 ns noise. It had not finished after
12 minutes and was stopped, which points to the noise draws, not the print step, as
what limits the step.

.. list-table:: Channel bench at tt before and after the change
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Wall time
     - 17 min 59 s
     - 3 min 34 s
   * - Time points in the train
     - 191,250
     - 21,183
   * - peaking_ns
     - 1000.62
     - 1000.62
   * - gain_mv_per_fc
     - 39.318
     - 39.318
   * - vth_v
     - 1.43146
     - 1.43146
   * - hit_errors
     - 0
     - 0

The before run is ``signoff sim signoff/rowcharge.toml channel --corner tt --out
build/signoff/rec_channel_before`` on the deck of commit e080295, and the after run is
``make channel``. Both trains have 15 rising edges of HIT. The noise of the train is a
new draw, so the edges moved by -11 to +60 ns, the most at the 1.5 fC events, whose
slope at the threshold is the lowest. At ff_cold, the fastest corner, the changed deck
gave 0 hit errors, a peaking time of 745.5 ns and a gain of 43.54 mV/fC in 3 min 57 s
(``signoff sim signoff/rowcharge.toml channel --corner ff_cold --out
build/signoff/rec_channel_ff_cold``).

Noise contributions
-------------------

You write the table of noise contributions at every corner, each at the code that the
trim gives there, with:

.. code-block:: sh

   make noise-table

which runs the enc bench at each corner (its trim step, then the noise_table deck at
that code) and writes the generated page "Noise contributions".
The noise_table deck is the enc deck with ngspice's per-device densities written out
(``noise ... 1``, the pts_per_summary argument). ``rowcharge/noise_table.py`` groups
every device by its block and, in the CSA and reset, by its role. A merged device of the
extraction is matched to the schematic device with the same gate and channel nets. The
groups must add up to the total spectrum within 0.1 %, and a device that matches no role
stops the table. The four corners take about 2 minutes with two at a time.

.. list-table:: Largest contributions and totals (e rms, ``make noise-table``, 2026-12-24, on commit 0b8ab7d)
   :header-rows: 1

   * - Group
     - tt (code 11)
     - ss_hot (code 19)
     - ss_cold (code 12)
     - ff_cold (code 6)
   * - M4 and MK
     - 98.0
     - 116.8
     - 118.2
     - 79.7
   * - Detector dark current
     - 83.8
     - 93.9
     - 101.7
     - 70.9
   * - Krummenacher pair and tail
     - 71.4
     - 90.9
     - 89.1
     - 54.7
   * - CSA input device
     - 66.2
     - 68.3
     - 53.4
     - 70.2
   * - CSA other devices
     - 27.4
     - 28.8
     - 21.0
     - 29.1
   * - References and bias
     - 12.4
     - 14.0
     - 11.9
     - 11.6
   * - Total, and the enc bench's enc_e
     - 171.8
     - 199.7
     - 196.6
     - 148.8

The groups add up to the enc bench's figure. At ss_hot the ENC is 199.7 e at code 19,
inside the specification's 300 e and its 220 e stretch goal, and 4.7 e over the aim of
195 e. On 2026-12-23, at code 12, the CSA's other devices gave 65.7 and 69.6 e at tt and
ss_hot, and the references and bias 60.1 and 64.7 e, most of it from the bias block's
NMOS diode M2; the design notes ("Excess noise of the sink, load and their biases" and
"Bias noise through VREF_SH's low frequencies") say how both came down. M4 with its
mirror copy MK, the dark current and the Krummenacher pair, which the architecture
sets, now give 175 e of the 199.7 e at ss_hot.

Count-rate limit
----------------

You run the channel above its count-rate limit at tt with:

.. code-block:: sh

   make rate-limit

which runs the rate_limit bench (``benches/rate_limit.spice``, ``signoff sim
records/records.toml rate_limit --corner tt --out build/signoff/rate_limit``) in about
2 minutes. A 3 fC event sets VTH at the baseline plus 0.8 fC, as in the channel bench.
The run then applies forty 15 fC events at 10 us spacing from 20 to 410 us (1.5 nA of
mean signal current, twice the pair's Ik/2) with the noise off, and follows the channel
to 1.5 ms. ``rowcharge/record_benches.py`` takes the figures. The deviation is CSA_OUT minus its
mean before the train (1.0005 V), and times after the train are counted from 420 us.

.. list-table:: Rate limit at tt
   :header-rows: 1

   * - Figure
     - Value
   * - Rise of CSA_OUT during the train
     - 7.6 mV/us (0.76 nA net into Cf)
   * - Highest deviation (CSA_OUT at its top, 2.362 V)
     - 1361 mV, reached at about 210 us
   * - Events counted on HIT
     - 18 of 40, the last at 190 us
   * - HIT held high
     - 492 us, from 190 to 682 us
   * - CSA_OUT leaves its top
     - 224 us after the train
   * - Fall of CSA_OUT
     - about 6.2 mV/us (0.62 nA, close to the pair's Ik/2)
   * - CSA_OUT back through its baseline
     - 473 us after the train
   * - Undershoot
     - -4.6 mV at 906 us
   * - Deviation at 1.5 ms
     - -0.99 mV, rising at 0.07 mV/ms
   * - S at the end of the train and at 1.5 ms
     - -0.44 mV and -0.64 mV from its level before

CSA_OUT climbs by the difference between the signal current and what the pair returns
until it reaches the top of its range at about 210 us. HIT counts every event up to the
one at 190 us and then stays high. While CSA_OUT sits at its top, SHAPER_OUT stays 44.8 mV above its baseline, which
is above VTH (31.6 mV above it), so HIT is held high and counts nothing more until
CSA_OUT leaves its top. The pair then returns Ik/2 until CSA_OUT is back, about 470 us
after the train. It undershoots by 4.6 mV and settles at about -1.0 mV, which the
servo removes slowly (0.07 mV/ms at the end of the run). The last crossing of 1 mV is
976 us after the train, but the deviation ends at -0.99 mV, so it lies on that limit.
The train moves S by less than 1 mV, so the servo barely follows the signal current.

Power-up
--------

You run the channel's power-up at tt with:

.. code-block:: sh

   make power-up

which runs the power_up bench (``benches/power_up.spice``, ``signoff sim
records/records.toml power_up --corner tt --out build/signoff/power_up``) in about 8
minutes. VDD ramps from 0 to 3.3 V in 10 us, with IREF, the trim pins, VTH and TEST
following it, and every node starts at 0 (uic). The bench therefore solves no operating
point. It does not include ``benches/op_probe.control``, the starting values or the
tie of S, and its figures are not refused for a missing op_balance_mv. It runs the ramp
twice, to 5 ms with a 1 us step and to 1 s with a 10 us step. At 5 ms the two runs
agree within 1 uV on S and on CSA_OUT. The deviation is CSA_OUT minus VREF.

.. list-table:: Power-up at tt
   :header-rows: 1

   * - Time
     - CSA_OUT - VREF (mV)
     - S (V)
     - IN (V)
   * - 10 us
     - 2265.5
     - 3.2684
     - \-
   * - 50 us
     - 1518.0
     - 3.2706
     - \-
   * - 200 us
     - 1362.5
     - 3.2712
     - \-
   * - 1 ms
     - 1361.3
     - 3.2709
     - \-
   * - 5 ms
     - 1361.3
     - 3.2704
     - \-
   * - 10 ms
     - 1361.3
     - 3.2671
     - 0.615
   * - 20 ms
     - 1361.3
     - 3.2552
     - 0.457
   * - 100 ms
     - 1361.3
     - 3.1632
     - 0.457
   * - 200 ms
     - 1361.3
     - 3.0510
     - 0.457
   * - 300 ms
     - 1361.3
     - 2.9393
     - 0.457
   * - 400 ms
     - 1361.3
     - 2.8285
     - 0.458
   * - 500 ms
     - 1361.3
     - 2.7232
     - 0.470
   * - 600 ms
     - 1361.3
     - 2.6433
     - 1.817
   * - 700 ms
     - 7.37
     - 2.6204
     - 2.687
   * - 800 ms
     - 1.62
     - 2.6165
     - 2.687
   * - 900 ms
     - 0.46
     - 2.6158
     - 2.687
   * - 1 s
     - 0.24
     - 2.6156
     - 2.687

C_LC lies between VDD and S, so S follows the ramp and starts within 30 mV of VDD,
with M4 off. IN then falls to 0.46 V within 20 ms, because M4 does not yet carry the
dark current, and CSA_OUT sits at its top (2.362 V, 1361 mV above VREF). The servo pulls S down at a
nearly constant 1.05 to 1.18 mV/ms from 20 to 500 ms. Once M4 carries the dark current
(S near 2.64 V), IN returns to its operating level of 2.687 V and CSA_OUT comes off its
top. CSA_OUT - VREF falls below 100 mV at 613 ms and below 10 mV at 680 ms, and stays
within 1 mV from 835 ms. At 1 s it is 0.24 mV and approaches balance with a time
constant of 103 ms (a fit of its logarithm over the last 200 ms), falling at
0.006 mV/ms. S ends at 2.6156 V, the settled S of the tt starting values, and falls at
0.004 mV/ms. The run settles within 1 mV in 0.84 s, close to the 0.8 s estimated by hand
analysis.

Plots
-----

You make the plots and the CSV of the ENC against detector capacitance with:

.. code-block:: sh

   make plots

which runs, one simulation at a time, the linearity bench at tt, ss_cold and ff_cold
(``--samples 0``, so that the tt run leaves out the row's mismatch samples), the
tau_codes bench (``benches/tau_codes.py``) at every corner, and the noise_table bench
at tt for each detector capacitance (``--at cdet=0,2p,4p,6p,8p,10p``), into
``build/signoff/plot_*``. It then draws the plots with ``rowcharge/plots.py``. The
commands were first run one by one on 2026-12-23, with the wall times given below, and
then ``make plots`` ran them all in 41 min 38 s on the same day and gave the same
figures and the same plots.

Shaper pulses
~~~~~~~~~~~~~

.. image:: shaper_pulses.png

SHAPER_OUT above its baseline for 1, 2, 4, 8 and 15 fC (100 ns collection, noise off),
from ``signoff sim signoff/rowcharge.toml linearity --corner CORNER --samples 0 -j 1
--out build/signoff/plot_linearity_CORNER``. The runs took 8 min at ss_cold, whose
operating point needs gmin stepping, and 1 min 33 s at ff_cold. The first run at tt
also simulated the row's ten mismatch samples (3 min 15 s), and its nominal run gave
the same figures as the run of ``make plots``.

.. list-table:: Peak above the baseline (mV) and peaking time
   :header-rows: 1

   * - Charge
     - tt
     - ss_cold
     - ff_cold
   * - 1 fC
     - 39.5
     - 36.2
     - 43.8
   * - 2 fC
     - 79.0
     - 72.2
     - 87.5
   * - 4 fC
     - 157.8
     - 144.2
     - 174.8
   * - 8 fC
     - 315.2
     - 287.5
     - 349.3
   * - 15 fC
     - 591.1
     - 539.2
     - 655.4
   * - Peaking time (ns)
     - 1000 to 1003
     - 1399 to 1409
     - 745 to 748
   * - error_pct (linearity bench)
     - 0.295
     - 0.560
     - 0.172

Discharge time constant against code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: tau_codes.png

tau_f at codes 0, 4, 8, 12, 16, 20, 24, 28 and 31, each from its own settled operating
point with a 1 fC test step read on MON as the trim bench reads it, from ``signoff sim
records/records.toml tau_codes --corner CORNER -j 1 --out build/signoff/plot_tau_CORNER``.
The dashed lines are the specification's limits of 9.4 and 10.6 us.

.. list-table:: tau_f (us)
   :header-rows: 1

   * - Code
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 0
     - 16.476
     - 20.744
     - 16.616
     - 13.410
   * - 4
     - 13.504
     - 17.003
     - 13.614
     - 10.997
   * - 8
     - 11.446
     - 14.406
     - 11.551
     - 9.326
   * - 12
     - 9.938
     - 12.496
     - 10.023
     - 8.091
   * - 16
     - 8.780
     - 11.048
     - 8.858
     - 7.147
   * - 20
     - 7.865
     - 9.898
     - 7.938
     - 6.405
   * - 24
     - 7.123
     - 8.964
     - 7.189
     - 5.796
   * - 28
     - 6.511
     - 8.195
     - 6.572
     - 5.313
   * - 31
     - 6.120
     - 7.700
     - 6.175
     - 4.988

The runs took 2 min 9 s (tt), 2 min 4 s (ss_hot), 20 min 52 s (ss_cold, where every
operating point goes through gmin stepping) and 3 min 4 s (ff_cold). Every corner has
codes on both sides of 10 us, and the ss_cold curve lies within 1 % of the tt curve.
At ss_cold the untrimmed tau_f at code 12 is 10.02 us, a figure that the sign-off's trim
bench has not yet finished at that corner.

ENC against detector capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: enc_cdet.png

ENC at tt with and without the 1 nA dark current's shot noise, from ``signoff sim
records/records.toml noise_table --corner tt --at cdet=0,2p,4p,6p,8p,10p -j 1 --out
build/signoff/plot_enc`` (1 min 49 s). The figure with the dark current is the
definition of the enc bench. ``doc/enc_cdet.csv`` holds that curve (cdet_pf, enc_e),
which ``make model-records`` overlays on the model's lines in ``doc/model_enc.png``. The
same command, run again after the detector model was mended, gave the same figures with
the dark current.

.. list-table:: ENC at tt (e rms)
   :header-rows: 1

   * - Detector capacitance (pF)
     - With the dark current
     - Without it
   * - 0
     - 170.6
     - 148.0
   * - 2
     - 186.0
     - 165.5
   * - 4
     - 209.4
     - 191.5
   * - 6
     - 238.4
     - 222.8
   * - 8
     - 271.0
     - 257.4
   * - 10
     - 306.0
     - 293.9

Failures met
------------

- The first run of the rate_limit bench stopped with ngspice's "Wrong format in line
  'alterparam vth_train='", because the deck cleared its vectors before it set the
  threshold from them. The deck now sets VTH first.
- The first plot run of the linearity bench at tt left out ``--samples 0``, so signoff
  also ran the row's ten mismatch samples, several at once. ``make plots`` passes
  ``--samples 0 -j 1``.
- The first change of the channel bench, a 20 ns maximum step with the 10 ns noise, is
  described under "Channel run at tt".
