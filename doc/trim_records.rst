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

ss_hot (3.0 V, 70 C, passives wcs)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

Sample 9 measured every code of its search, so the rule gives code 22 at 9.872 us, but
the bench printed no result because the untrimmed code 12 then failed.

FF_COLD_SECTION

Failures of the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every failure above has one cause. At that code Newton, gmin stepping, source stepping
and ngspice's transient fallback all failed on the first operating point, so no vector
was written. The probe that solves the operating point of every bench
(``benches/op_probe.control``) then reads an undefined balance, skips its retries with
the tie of S moved, and prints ``op_balance_mv`` with no value. The trim bench stops
the sample with ``op_balance_mv is not a number``. The retry would have been taken if
the balance had been set before the first ``op`` (``let balance = 1``). The live trim
bench below does this, and its operating point at code 0 failed in the same way and
converged at the second retry.

Note also that several samples at ss_hot settle with CSA_OUT 5 to 16 mV from VREF,
because the tie of S holds S at the nominal corner's settled value while a sample
needs another. From the pair's tanh law, 15.6 mV at 70 C lowers the pair's
transconductance by about 3.5 %, so those samples read tau_f about 3.5 % long.

Live code change
----------------

The code change bench (``benches/code_change.spice``) solves the channel at code 0,
moves the tie of S to the solved S, and steps the trim pins to code 16 at 200 us, after
the tie has opened. The pins are driven through 1 kOhm with 10 ns edges. A second
transient starts settled at code 16 and steps to code 0. You run it at tt with:

.. code-block:: sh

   signoff sim build/trim_records/scratch.toml code_change --corner tt --out build/signoff/trim_records_code_change

The configuration ``build/trim_records/scratch.toml`` holds the library, cells and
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

   make live-trim LIVE_TRIM_CONFIG=build/trim_records/scratch.toml

which runs
``signoff sim build/trim_records/scratch.toml live_trim --corner tt --out build/signoff/live_trim``.
Without ``LIVE_TRIM_CONFIG`` the target uses ``signoff/rowcharge.toml``.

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
