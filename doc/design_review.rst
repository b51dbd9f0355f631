Design review
=============

The plan of the channel was reviewed before design by reviewers who saw only the
requirements and the plan, and who worked concrete cases through it. A second reading
of the plan added the cases S1 to S3, and a review of the first landing, run at the
corners on the schematic, added L1 to L8, and a review of the second landing (drawn core,
model and datasheet) added N1 to N10. Each row gives the failing case, its severity,
the fix that the design carries, and the test or run that covers it. A row whose test
is not built yet says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 1 nA with shot noise on, one decay a code and a fit from 60 % to 20 % of the
       peak, the noise low-passed by tau_f gives 13 to 17 % error a fit, and the
       repeating trrandom noise biases every code alike.
     - Serious
     - The CI trim bench keeps 1 nA DC with its noise off. The servo rate is at most
       0.01/tau_f. The product trim averages a set number of decays a code and fits
       only below 0.3 of 2nUT.
     - Rows tau_trimmed and tau_trimmed_corners; ``tests/test_trim.py`` (25 noisy
       decays within 1.5 %, a listed miss, see S3); the noisy trim of ``make
       model-records`` (100 decays a code, 2.8 nA, eight seeds at every corner).
   * - R2
     - Rows with mismatch samples run at tt only, so the trim at the DAC's ends
       (ss_hot, ff_cold) was never judged.
     - Serious
     - Each such row has a twin without samples at every corner.
     - Rows tau_trimmed_corners, baseline_shift_corners, linearity_corners.
   * - R3
     - With tau0 = 0.5 us the peak lands at 1090 to 1150 ns, on the 1100 ns limit.
     - Serious
     - tau0 is set from a delay budget so that the peak is 1.0 us after the detector
       current starts, where peaking_ns is measured from.
     - Row peaking_time (bench channel).
   * - R4
     - A mirror-loaded replica passes its tail-node charge into PZ_OUT, 0.8 to 2.4 %
       of linearity error.
     - Serious
     - Single-ended replica with tail N Ik, PZ_OUT on the VREF-gated drain only, the
       other drain on VDD, and a copy of N Ik/2 for DC balance, built from the pair's
       unit devices.
     - Rows linearity and linearity_corners, simulated on the extracted core.
   * - R5
     - At 0 nA the .noise resistor 2kT/(q Idark) divides by zero; at a fixed 27 C it
       overstates the noise by 14 % at 70 C.
     - Serious
     - The resistor is placed only when Idark is above zero, and kT uses the run
       temperature.
     - Rows baseline_shift (0 nA point); ``tests/test_detector.py`` at 0 nA, 0 C and
       70 C.
   * - R6
     - A pad and probe on CSA_OUT pull the follower pole under the crossover, and
       SHAPER_OUT hides tau_f.
     - Serious
     - A monitor buffer drives the MON pad, on only with MON_EN.
     - The trim bench reads MON with a 10 pF load.
   * - R7
     - An integrating servo returns the mean signal current, so ten 15 fC events at
       20 us sink SHAPER_OUT by about 35 mV and a following 1.5 fC event is lost.
     - Serious
     - The servo follows a fall of CSA_OUT at its full rate and a rise at 1/20 of it.
     - Row hit_count (the event train ends with that burst and a 1.5 fC event).
   * - R8
     - The ENC budget did not add up (142 to 190 e, terms missing).
     - Minor
     - Budget rebooked term by term.
     - Rows enc and enc_stretch; the table of noise contributions is not built yet.
   * - R9
     - Stage 1 inverts, so HIT would fire on the wrong polarity.
     - Minor
     - Stage 2 also inverts.
     - Row hit_count.
   * - R10
     - A signed shift or undershoot fails a max-only row when negative.
     - Minor
     - shift_mv and undershoot_pct are magnitudes; the reset window is 300 us.
     - Rows baseline_shift and reset_stability; ``tests/test_measure.py``.
   * - R11
     - With VTH 10 mV above the baseline the release point lies within the comparator
       offset.
     - Minor
     - VTH starts at the baseline plus 30 mV.
     - The datasheet's threshold range (not written yet).
   * - R12
     - M4 has only the input device's VSG across it.
     - Minor
     - Check its saturation in the crossing run at ff, 3.0 V, 70 C.
     - ``make crossings`` (``doc/crossings.rst``): M4 keeps 0.44 V of VDS against a
       VDSAT of 0.12 V at ff, 3.0 V, 70 C, on the reset block with IN set by the CSA's
       VSG. The check on the whole channel at that crossing was not run.
   * - R13
     - CI time was underestimated (130 CPU minutes).
     - Minor
     - The plan states it, and one ss_hot trim run is timed.
     - The CI wall time in the closing record of each run.
   * - R14
     - Ballistic deficit was overstated.
     - Minor
     - Plan corrected.
     - No test; the detector model's 100 ns collection is in every bench.
   * - S1
     - The trim measures each code right after the code changes. A step from code 0 to
       16 raises Ik by half while M4 still sources the old Ik/2, so CSA_OUT sits about
       23 mV high and the pair's conductance is 11 % low for the 20 ms that the slow
       servo needs. The search keeps bit 4 and ends at 9.17 us.
     - Serious
     - The product trim waits for the MON baseline to settle after every code change.
       The CI bench starts each code from its operating point, which stands for a
       settled part.
     - Trim rows (settled); the live change from code 0 to 16 of ``make code-change``;
       the noisy trim of ``make model-records``, which starts every code from the
       offset that the live change left.
   * - S2
     - The pair returns at most Ik/2, 7 fC in 20 us at 0.7 nA, while each burst event
       brings 15 fC, so CSA_OUT climbs 8 fC an event and saturates near the tenth.
     - Serious
     - Cf and Ik are doubled (100 fF, about 1.4 nA), with Cd = 1 pF and the replica
       scaled alike. tau_f, the stage-1 swing and C1 do not change.
     - Row hit_count (burst of ten 15 fC events).
   * - S3
     - 25 decays are too few for the 6 % limit. With 2.8 nA of current noise at IN the
       trim reads 2.5 % rms, so a part whose best code is 18 can end at code 15.
     - Serious
     - The product trim averages 100 decays a code on silicon.
     - ``tests/test_trim.py``: 25 decays at 1 nA miss 1.5 % over eight seeds (listed),
       and a search with 100 noisy decays at 2.8 nA lands inside 6 % over six seeds;
       the noisy trim of ``make model-records`` on the model fitted at every corner.
   * - L1
     - The untrimmed tau_f had a 6.5 % sigma from mismatch (ten samples), and with a DAC
       base of 32 units code 0 could not lengthen an ff_cold part beyond -2.4 sigma to
       9.4 us, nor code 31 shorten an ss_hot part beyond +3.4 sigma.
     - Serious
     - The pair's tail takes its own eight-finger mirror and the IK mirrors have four
       fingers, which cut the sigma to 5.2 % over 30 samples. The DAC base is 18 units
       (range 2.72 to 1, first step 5.6 %) and its units are 1 um by 8 um, so the MSB step
       keeps 0.39 units of margin at 4.5 sigma.
     - Row tau_untrimmed_spread (30 samples, printed); rows dac_msb_step and
       dac_msb_step_corners; ``make trim-mismatch`` (ten samples at ss_hot and at
       ff_cold, recorded in ``doc/trim_records.rst``); the trim rows.
   * - L2
     - A 10 mV VDD step reads as charge, because IN follows VDD: 1.24 V at SHAPER_OUT with
       the detector returned to VSS, 67 mV with it returned to VDD.
     - Serious
     - The detector's bias filter returns to VDD (an application rule in the README), and
       TEST is driven from VDD. The residual is reported.
     - Bench supply (goals vss_return_e_per_mv and vdd_return_e_per_mv, every corner).
   * - L3
     - A part whose target lies beyond either end of the DAC came back as code 0 or 31
       with a tau_f outside the limit and no warning.
     - Serious
     - rowcharge.trim.search raises OutOfRange with the end code and every code measured,
       so the tester bins the channel.
     - ``tests/test_trim.py`` with synthetic parts beyond each end and one just inside.
   * - L4
     - The channel peaks between 0.75 and 1.4 us over the corners, while the ENC row is
       defined at 1 us.
     - Moderate
     - The enc bench prints its own peaking time; the ENC at exactly 1 us comes from the
       model.
     - The printed row enc_1us (the model bench at every corner of every sign-off run),
       the table of ``make model-records`` beside the enc bench's figure at the corner's
       own peaking, and the datasheet's section "Noise".
   * - L5
     - The pair returns at most Ik/2, so a mean signal current above about 0.7 nA walks
       CSA_OUT to its rail, and nothing states the limit.
     - Moderate
     - The datasheet gives the limit and the rate curve from the model, with one
       transistor run above it.
     - The rate record of ``make model-records`` and the transistor run of ``make
       rate-limit`` (``doc/channel_records.rst``), both in the datasheet's section
       "Count rate".
   * - L6
     - Cf and Cinj sat in the CSA leaf and Cd in the reset leaf, so no common-centroid
       array could hold the ratio Cd = 10 Cf that the pole-zero needs.
     - Moderate
     - One array of 5.77 um cap_cmim units in the reset leaf forms Cf (2), Cinj (1) and
       Cd (20), common-centroid with a ring of dummies.
     - LVS of the drawn reset leaf (``signoff/core.toml``); the linearity and reset rows on
       the extracted core.
   * - L7
     - After a change from code 0 to 16 the pair sat off balance (CSA_OUT about 35 mV
       high) for the 20 ms that the slow servo needs, so the decay read long and the
       search kept bit 4.
     - Serious
     - MK, a mirror copy of 0.9 Ik/2 from the DAC output, sources into IN beside M4, so
       only the dark current and the copy's 10 % remainder and mismatch are left to the
       servo.
     - ``benches/code_change.spice`` (live change 0 to 16 at tt) and
       ``benches/live_trim.py`` (trim with live code changes), recorded in
       ``doc/trim_records.rst``.
   * - L8
     - The README said that the search takes "the better of the last two codes", which
       was read as possibly skipping the nearer code.
     - Answered
     - The search compares the final code with the next one and returns the nearer; the
       README says so.
     - ``tests/test_trim.py`` (search lands on the best code, takes the nearer of the
       two).
   * - N1
     - The event train held each shot-noise draw 50 ns under a 20 ns maximum step, and
       ngspice's trrandom then kept one draw for the whole run, so the quiet baseline at
       ss_hot carried 0.09 to 0.17 mV rms where 0.54 mV is due, and HIT was counted
       against a DC offset.
     - Serious
     - The draw is held 80 ns under an 80 ns maximum step, a whole ratio. The bench
       runs the train again without the noise and compares the rms of the difference of
       the two trains in its quiet windows with the rms that .noise gives for the shot
       noise alone in the same run, and fails beyond 30 %.
     - Row hit_count (bench channel, printing train_noise_mv beside shot_noise_mv);
       ``tests/test_benches.py`` with a frozen, a halved and a doubled noise, a drift
       that the still train lacks, and a missing or garbled still train.
   * - N2
     - A 10 mV VDD step read as 822 to 943 e per mV with the detector returned to VDD,
       because VREF and VREF_SH were made towards VSS and the shaper's C2 and C4 and the
       CSA's HIGHZ capacitor returned to VSS.
     - Serious
     - Partly fixed. Every signal-node capacitor returns to VDD, IN's wiring in the
       reset leaf runs over VDD, and VTH and TEST are applied relative to VDD. The
       references drawn from VDD were built and withdrawn, because they broke the
       linearity and the operating point at ff_cold (design notes, "References drawn
       from VDD"), so the figure stands open in ``signoff/pending`` (supply_aim).
     - Bench supply at every corner (rows supply_vdd_return, supply_vss_return and
       supply_vss_step, printed).
   * - N3
     - The ENC was taken at code 12, but ss_hot trims to code 20, where the landed
       channel gives 225.7 e, beyond the 220 e stretch.
     - Serious
     - The enc bench predicts the trimmed code from one decay at code 12, measures the
       codes that bracket 10 us, takes the nearer, and runs .noise there. The noise
       table is taken from the same runs.
     - Rows enc and enc_stretch (bench enc prints code and tau_us);
       ``tests/test_trim.py`` (trim_from_nominal); ``make noise-table``.
   * - N4
     - A third of the noise power came from groups that the architecture does not force
       (CSA devices other than the input device, references and bias, shaper op-amps and
       stage 2's resistors, the DAC).
     - Serious
     - Each group brought towards its budget at ss_hot at the trimmed code (see the
       design notes and the datasheet's section "Noise"): the CSA's sink, load and
       diodes degenerated with rppd and the load's gate filtered; every bias mirror and
       the string's PMOS copy degenerated with rppd. Every group is within its budget at
       ss_hot; the ENC stays over its aim of 195 e, which stands in ``signoff/pending``.
     - The noise groups that the enc bench prints at every corner; ``make noise-table``.
   * - N5
     - The channel peaks at 745 to 1405 ns over the corners, so the ENC row's 1 us holds
       only at tt.
     - Moderate
     - A peaking-time tune PK[3:0] with the monitor select MON_SEL. Not built yet; it is
       the next piece of work and stands in ``signoff/pending``.
     - Not built yet.
   * - N6
     - The reset's noise floor falls only with Ik, and a mode change must not dump charge
       into IN or PZ_OUT.
     - Moderate
     - A low-noise mode LN (Cf 50 fF, Cd 500 fF, half the Ik) with break-before-make
       switches on CSA_OUT and PZ_OUT. Not built yet; it is the next piece of work and
       stands in ``signoff/pending``.
     - Not built yet.
   * - N7
     - Five of the seven leaves are not drawn and there is no top cell.
     - Moderate
     - The bias, DAC, shaper, discriminator and monitor drawn by Magic scripts, a top cell
       with its pins and a LEF. Not built yet; it follows the modes and stands in
       ``signoff/pending``.
     - Not built yet.
   * - N8
     - The kit's standard cells run at 1.2 V with no level shifter, while the macro's
       digital pins are 3.3 V.
     - Moderate
     - The pixel's logic gets its own 1.2 V supply and level shifters of the project's
       own. Beyond the specification, after the drawn channel.
     - Not built yet.
   * - N9
     - One CSA loop operating point at ss_cold came from ngspice's transient fallback.
     - Minor
     - The CSA loop bench had left the shaper's loops open, so its op-amps railed; the
       deck now closes them. With the degenerated CSA its ops at ss_cold fell back
       again, until the opened decks' starting values were given to one net of each
       0 V loop source only; the first Newton attempt now converges.
     - Bench csa_loop at ss_cold, whose log shows no stepping and no fallback;
       ``tests/test_nodeset.py`` (one starting value a loop source).
   * - N10
     - Product code and bench machinery share one package.
     - Minor
     - The trim, the tune and the model stay in rowcharge/, the rest moves beside the
       benches. Not done yet; it goes with the modes.
     - Not built yet.
