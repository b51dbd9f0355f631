Trim records
============

The discharge time constant tau_f of the reset is set by the 5-bit trim DAC, whose
output is Ik = Iu (18 + code), and is trimmed to 10 us by the product trim search. The
search measures the decay on MON after a 1 fC test step, keeps each bit MSB first while
tau_f stays longer than the target, and then takes the final code or the next one,
whichever is nearer. M4 sources the dark current plus the difference between Ik/2 and a
mirror copy of 0.9 Ik/2 from the DAC output, so that a code change is followed at once
by the copy and the servo covers only the dark current and the copy's mismatch.

This page records the trim at the extreme corners with mismatch, the channel's
response to a live code change, and the trim search run with live code changes in one
transient. Every run simulates the channel with the drawn CSA and reset leaves
extracted, 3 pF of detector capacitance and 1 nA of dark current DC with its shot noise
off. All runs were made on 2026-12-23. Where a run failed, its row says how.

Trim at the extreme corners with mismatch
-----------------------------------------

You run the trim bench with ten mismatch samples at ss_hot and at ff_cold with:

.. code-block:: sh

   make trim-mismatch

which runs, for each corner, the following command and prints every sample's search:

.. code-block:: sh

   signoff sim signoff/rowcharge.toml trim --corner ss_hot --samples 10 --out build/signoff/trim_ss_hot -j 2

The samples apply at the corner given by ``--corner``. The runs are named
``ss_hot_sample_1`` to ``ss_hot_sample_10`` and ``ff_cold_sample_1`` to
``ff_cold_sample_10``. Each code is simulated from its own settled operating point.

The codes are listed in the order in which the search measured them. The operating
point column gives the largest distance of CSA_OUT from VREF in the operating points
of the codes that converged. A dash stands for a figure that the run did not reach.

The nominal row is the corner without mismatch, which signoff runs for the row
tau_trimmed_corners. Codes in parentheses follow from the search rule applied to the
printed codes, where the bench stopped before it printed its result.

ss_hot (3.0 V, 70 C, passives wcs)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run was made while the test board had 0.5 Ohm in series with VDD, which
keeps Newton from the ss_hot operating point, and nine of its ten samples failed on the
operating point. Its table is kept as the record of ``make trim-mismatch``.

.. list-table:: First run, 0.5 Ohm in series with VDD
   :header-rows: 1
   :widths: 7 40 7 9 9 9 19

   * - Sample
     - Codes and tau_f (us)
     - Code
     - tau_f (us)
     - Code 12 (us)
     - Operating point (mV)
     - Result
   * - nominal
     - 16: 11.049, 24: 8.962, 20: 9.898, 18: 10.444, 19: 10.162
     - 20
     - 9.898
     - 12.496
     - 0.78
     - Trimmed
   * - 1
     - 16: 10.542, 24: 8.557, 20: 9.458
     - \-
     - \-
     - \-
     - 12.76
     - Failed at code 18
   * - 2
     - 16: 11.057, 24: 8.975, 20: 9.904, 18: 10.451
     - \-
     - \-
     - \-
     - 1.51
     - Failed at code 19
   * - 3
     - none
     - \-
     - \-
     - \-
     - \-
     - Failed at code 16
   * - 4
     - 16: 10.643
     - \-
     - \-
     - \-
     - 5.33
     - Failed at code 24
   * - 5
     - none
     - \-
     - \-
     - \-
     - \-
     - Failed at code 16
   * - 6
     - 16: 11.663, 24: 9.457, 20: 10.460
     - \-
     - \-
     - \-
     - 15.59
     - Failed at code 22
   * - 7
     - none
     - \-
     - \-
     - \-
     - \-
     - Failed at code 16
   * - 8
     - 16: 9.960, 8: 12.968, 12: 11.253, 14: 10.560
     - \-
     - \-
     - 11.253
     - 2.20
     - Failed at code 15
   * - 9
     - 16: 11.587, 24: 9.403, 20: 10.387, 22: 9.872, 21: 10.141
     - (22)
     - (9.872)
     - \-
     - 0.96
     - Search complete, failed at code 12
   * - 10
     - 16: 10.745, 24: 8.714, 20: 9.624, 18: 10.160, 19: 9.888
     - 19
     - 9.888
     - 12.166
     - 2.29
     - Trimmed

Sample 9 measured every code of its search, but the untrimmed code 12 then failed.

The second run was made on the present board (1 Ohm in series with the decoupling
capacitor, none in the DC path) with:

.. code-block:: sh

   signoff sim signoff/rowcharge.toml trim --corner ss_hot --samples 10 --out build/signoff/trim_ss_hot -j 3

.. list-table:: Second run, present board
   :header-rows: 1
   :widths: 7 40 7 9 9 9 19

   * - Sample
     - Codes and tau_f (us)
     - Code
     - tau_f (us)
     - Code 12 (us)
     - Operating point (mV)
     - Result
   * - nominal
     - 16: 11.048, 24: 8.964, 20: 9.898, 18: 10.444, 19: 10.162
     - 20
     - 9.8977
     - 12.4961
     - 0.78
     - Trimmed
   * - 1
     - 16: 10.542, 24: 8.557, 20: 9.458, 18: 9.954, 17: 10.240
     - 18
     - 9.9544
     - 11.9338
     - 12.76
     - Trimmed
   * - 2
     - 16: 11.057, 24: 8.975, 20: 9.904, 18: 10.451, 19: 10.175
     - 20
     - 9.9036
     - 12.5067
     - 1.51
     - Trimmed
   * - 3
     - 16: 10.992, 24: 8.911, 20: 9.846, 18: 10.388, 19: 10.113
     - 19
     - 10.1128
     - 12.3770
     - 3.81
     - Trimmed
   * - 4
     - 16: 10.643, 24: 8.638, 20: 9.547, 18: 10.063, 19: 9.788
     - 18
     - 10.0626
     - 12.0129
     - 5.38
     - Trimmed
   * - 5
     - none
     - \-
     - \-
     - \-
     - 1938.10
     - Failed at code 16
   * - 6
     - 16: 11.661, 24: 9.456, 20: 10.458, 22: 9.949, 21: 10.203
     - 22
     - 9.9487
     - 13.2455
     - 15.71
     - Trimmed
   * - 7
     - 16: 11.643, 24: 9.440, 20: 10.438, 22: 9.914, 21: 10.181
     - 22
     - 9.9145
     - 13.2024
     - 0.33
     - Trimmed
   * - 8
     - 16: 9.957, 8: 12.968, 12: 11.258, 14: 10.557, 15: 10.237
     - 16
     - 9.9575
     - 11.2575
     - 2.20
     - Trimmed
   * - 9
     - 16: 11.584, 24: 9.401, 20: 10.387, 22: 9.870, 21: 10.139
     - 22
     - 9.8701
     - 13.1134
     - 1.27
     - Trimmed
   * - 10
     - 16: 10.748, 24: 8.716, 20: 9.623, 18: 10.159, 19: 9.888
     - 19
     - 9.8880
     - 12.1651
     - 2.29
     - Trimmed

On the present board nine of the ten samples were trimmed to 9.87 to 10.11 us, inside
the specification's 9.4 to 10.6 us, and the untrimmed tau_f at code 12 spans 11.26 to
13.25 us. No sample came near code 31. Sample 5 failed at its first code. Every op of
the probe's five attempts (the first with the tie of S at its level, then the tie moved
by +-20 and +-50 mV) converged only through ngspice's transient fallback and left
CSA_OUT more than 100 mV from VREF, the last at 1938 mV, so the bench refused the
operating point.

ff_cold (3.6 V, 0 C, passives bcs)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ff_cold run of ``make trim-mismatch`` was made on the present board.

.. list-table::
   :header-rows: 1
   :widths: 7 40 7 9 9 9 19

   * - Sample
     - Codes and tau_f (us)
     - Code
     - tau_f (us)
     - Code 12 (us)
     - Operating point (mV)
     - Result
   * - nominal
     - 16: 7.147, 8: 9.326, 4: 10.997, 6: 10.090, 7: 9.693
     - 6
     - 10.0904
     - 8.0911
     - 0.22
     - Trimmed
   * - 1
     - 16: 6.763, 8: 8.823, 4: 10.431, 6: 9.557, 5: 9.975
     - 5
     - 9.9745
     - 7.6699
     - 13.28
     - Trimmed
   * - 2
     - 16: 7.168, 8: 9.361, 4: 11.036, 6: 10.137, 7: 9.735
     - 6
     - 10.1368
     - 8.1263
     - 2.07
     - Trimmed
   * - 3
     - 16: 7.116, 8: 9.241, 4: 10.914, 6: 10.011, 7: 9.620
     - 6
     - 10.0106
     - 8.0209
     - 2.72
     - Trimmed
   * - 4
     - 16: 6.834, 8: 8.878, 4: 10.490, 6: 9.633, 5: 10.044
     - 5
     - 10.0439
     - 7.7213
     - 6.31
     - Trimmed
   * - 5
     - 16: 7.126, 8: 9.336, 4: 11.025, 6: 10.077, 7: 9.680
     - 6
     - 10.0772
     - 8.0997
     - 8.49
     - Trimmed
   * - 6
     - 16: 7.860, 8: 10.274, 12: 8.937, 10: 9.550, 9: 9.894
     - 9
     - 9.8943
     - 8.9371
     - 16.51
     - Trimmed
   * - 7
     - 16: 7.681, 8: 10.034, 12: 8.727, 10: 9.318, 9: 9.667
     - 8
     - 10.0336
     - 8.7272
     - 0.19
     - Trimmed
   * - 8
     - 16: 6.252, 8: 8.147, 4: 9.555, 2: 10.506, 3: 10.000
     - (3)
     - (10.000)
     - \-
     - 4.00
     - Search complete, timed out at code 12
   * - 9
     - 16: 7.559, 8: 9.859, 4: 11.673, 6: 10.705, 7: 10.310
     - (8)
     - (9.859)
     - \-
     - 0.17
     - Search complete, timed out at code 12
   * - 10
     - 16: 6.888, 8: 8.999, 4: 10.607, 6: 9.748, 5: 10.153
     - 5
     - 10.1527
     - 7.8059
     - 2.74
     - Trimmed

Every sample that finished was trimmed to 9.89 to 10.15 us, inside the specification's
9.4 to 10.6 us. Samples 8 and 9 measured every code of their search, so the rule gives
the codes in parentheses, but the bench was stopped at the untrimmed code 12 by its
20-minute limit. Their operating points took several minutes a code. The untrimmed
tau_f at code 12 spans 7.67 to 8.94 us, and no sample came near code 0.

Operating points of the trim bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every failure of the first ss_hot run has one cause. At that code Newton, gmin
stepping, source stepping and ngspice's transient fallback all failed on the first
operating point, so no vector was written. The probe that solves the operating point of
every bench (``benches/op_probe.control``) then reads an undefined balance, skips its
retries with the tie of S moved, and prints ``op_balance_mv`` with no value. The trim
bench stops the sample with ``op_balance_mv is not a number``. The retry is taken when
the balance is set before the first ``op`` (``let balance = 1``). The live trim bench
below does this, and in a run on the same board its operating point at code 0 failed in
the same way and converged at the second retry.

Several samples settle with CSA_OUT 5 to 17 mV from VREF (the operating point column),
because the tie of S holds S at the nominal corner's settled value while a sample needs
another. By the pair's tanh law with a slope factor of 1.4, 15.6 mV at 70 C lowers the
pair's transconductance by about 3.5 %, and 16.5 mV at 0 C by about 6 %, so those
samples read tau_f long by about as much. The code change and live trim benches move
the tie to the solved S before the transient, which leaves CSA_OUT within 0.25 mV of
VREF.

Live code change
----------------

The code change bench (``benches/code_change.spice``) solves the channel at code 0,
moves the tie of S to the solved S, and steps the trim pins to code 16 at 200 us, after
the tie has opened. The pins are driven through 1 kOhm with 10 ns edges. A second
transient starts settled at code 16 and steps to code 0. You run it at tt with:

.. code-block:: sh

   make code-change

The configuration ``records/records.toml`` holds the library, cells and
spice options of ``signoff/rowcharge.toml``, includes its limits, and adds the
code_change and live_trim benches. Each transient runs to 100 ms, with the change at
0.2 ms. The deviation is CSA_OUT - VREF, and the settling time is counted from the
change to the last time the deviation crosses 1 mV.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Change
     - Before (mV)
     - Lowest (mV)
     - Highest (mV)
     - At 100 ms (mV)
     - Within 1 mV after (ms)
     - TRIM4 before, after (V)
   * - 0 to 16
     - 0.222
     - -11.24
     - 2.93
     - 0.614
     - 61.4
     - 0.000, 3.300
   * - 16 to 0
     - 0.191
     - -4.19
     - 7.72
     - -0.536
     - 71.9
     - 3.300, 0.000

In the first 0.4 ms after the change CSA_OUT swings to the lowest and highest values
of the table. It then sits 2.4 mV
above VREF at code 16 and 4.0 mV below it at code 0, and returns slowly.

.. list-table::
   :header-rows: 1

   * - Time from the start (ms)
     - 0 to 16 (mV)
     - 16 to 0 (mV)
   * - 1
     - 2.41
     - -4.00
   * - 5
     - 2.25
     - -3.55
   * - 10
     - 2.09
     - -3.24
   * - 20
     - 1.80
     - -2.71
   * - 30
     - 1.55
     - -2.26
   * - 40
     - 1.34
     - -1.88
   * - 60
     - 1.02
     - -1.28
   * - 80
     - 0.78
     - -0.85

Taken about the level before the change, the table gives the return a time constant
of about 60 ms in both directions, so a fall of
CSA_OUT of a few mV is not returned faster than a rise. This is consistent with the
servo's fast fall path idling off, because its mirror carries 10 % more than the
pair's current, which leaves only the linear path. The offset of 2.4 to 4.0 mV lowers
the pair's transconductance by 0.1 to 0.3 % (tanh law), against the 35 mV and 23 %
that the design review (finding L7) gave for a change from code 0 to 16 before M4 had
its copy of Ik/2.

Trim with live code changes
---------------------------

The live trim bench (``benches/live_trim.py``) first runs the fresh-op search of the
trim bench. It then replays that search in one transient that starts settled at code 0
and puts the search's codes on the pins in turn. Each code is held for 75 ms (the
longest return within 1 mV above, rounded up) before its 1 fC test step, and its decay
is read on MON with MON_EN high and 10 pF and fitted by the product trim code. The
search then runs on the live values. Where it asks for a code that the transient did
not hold in that order, the codes that it asked for are kept, the rest of the search is
planned on a 1/(18 + code) law fitted to the readings, and the transient is run again,
at most four times. You run it at tt with:

.. code-block:: sh

   make live-trim

which runs
``signoff sim records/records.toml live_trim --corner tt --out build/signoff/live_trim``.
The recorded runs used a scratch copy of that configuration under ``build/``.

The run at tt replayed the fresh-op search in one round, and both searches chose code
12. Each code's live tau_f is 0.02 to 0.16 % shorter than its fresh-op value, well
inside the DAC step of about 3 %.

.. list-table::
   :header-rows: 1

   * - Code, in the order held
     - Live tau_f (us)
     - Fresh-op tau_f (us)
   * - 16
     - 8.771
     - 8.780
   * - 8
     - 11.433
     - 11.445
   * - 12
     - 9.922
     - 9.938
   * - 10
     - 10.624
     - 10.634
   * - 11
     - 10.261
     - 10.263

.. list-table::
   :header-rows: 1

   * - Search
     - Code
     - tau_f (us)
     - Rounds
   * - Live
     - 12
     - 9.922
     - 1
   * - Fresh-op
     - 12
     - 9.938
     - \-

The transient held the codes from 200 us to 375.5 ms. Its operating point at code 0
converged at the first attempt (CSA_OUT 0.18 mV from VREF, 0.22 mV after the tie of S
was moved to the solved S).

Three earlier runs of this bench were made while the test board had 0.5 Ohm in series
with VDD, and none completed. In each, the fresh-op search failed at code 12 on the
operating point failure described above. In the second, the live transient's operating
point at code 0 failed the same way, before the bench seeded the probe's balance. In
the third, the retry converged, but the bench refused the error lines of the probe's
failed first attempt. It now reads errors only after the last balance line.
