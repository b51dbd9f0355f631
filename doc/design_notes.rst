Design notes
============

Each entry is a design failure met while the channel was designed, with its cause and
the fix that the schematic now carries.

Charge-sensitive amplifier
--------------------------

Charge stored on the input device's Cgd
   With 15 uA in the cascode branch the fold node had a gain of about 9, which
   multiplied the 0.2 pF Cgd of the input device. The feedback factor halved, the step
   had a slow tail and read 8.6 mV/fC instead of 10. A PMOS cascode (M11) was put on
   the input device, biased from the stacked IB_CSA diode at no extra current, and the
   NMOS cascode was given L = 1 um.

Settling tail through the bias nodes
   The high-impedance node coupled into the PMOS load's gate through its Cgd, and the
   disturbance came back through the cascode and sink biases. The step rose in 65 to
   150 ns and the loop looked overdamped. The load was cut to 20 uA and 320 um, and its
   gate (2 pF) and the cascode gate (1 pF) were bypassed.

Bias noise through the 63:1 sink mirror
   With a bare capacitor on the sink's gate the CSA alone gave 510 e rms, and 258 e with
   a 1 MOhm and 2 pF filter. The gate is now filtered by 2 MOhm of rhigh and about
   18 pF of NMOS gate capacitance (40 us), which leaves 107 e rms for the CSA at tt.

No gain at the top of the swing
   At OUT = 1.9 V and VDD = 3.0 V the open-loop gain fell to 29 dB, because the PMOS
   load was in triode with the first follower. A wider load and a 240 um follower give
   70 dB there at tt (57 dB at ss).

Excess noise of the sink, load and their biases
   The CSA's devices other than the input device gave 69.6 e rms at ss_hot against
   a budget of 30 e, at the trimmed code. Each figure below is the group "CSA other"
   of the noise table at ss_hot, code 20, on the drawn core
   (``signoff sim records/records.toml noise_table --corner ss_hot --at code=20``),
   unless it says schematic.

   First attempt: the load's gate was filtered (R3, R4 and M17 to M20, 40 us), the
   follower sink was moved to a diode of its own (NF), and the sink and the load were
   degenerated with rhigh units: nine in parallel under M2 (0.65 V), two over M4
   (0.35 V), with the sink diode, its copy M23 and the load diode M22 on strings of
   the same drop per unit, so that every mirror keeps its ratio. The group fell to
   59.9 e with the filter alone and to 35.5 e with the degeneration. The nine rhigh
   units then gave 28 e on their own, with a 1/f spectrum.

   Second attempt (schematic): seven units under M2 for a 0.84 V drop raised the group
   from 40.6 to 41.6 e, because rhigh's noise is 1/f and goes as the square of each
   unit's current over its area: fewer units, each carrying more, are noisier. The
   kit's rppd has a ninth of rhigh's flicker coefficient (kfn 4.6e-11 against
   5.2e-10) and needs 5.8 times the area for the same resistance.

   Third attempt: every degeneration unit is rppd of 67.6 um, the resistance of the
   old unit, in the same counts. The group is 28.8 e at ss_hot code 20, within its
   budget, and the total 201.1 e (the first attempt's 35.5 e and 202.1 e in the same
   run, both with the VDD-referenced bias leaf described under "References drawn from
   VDD"). With the landed bias leaf the enc bench gives 28.7 e for the group and
   202.3 e in all at ss_hot, code 19 (``signoff sim signoff/rowcharge.toml enc
   --corner ss_hot``). The drawn leaf grew from 38,133 to 45,775 um2.

Degenerated PB diode (not kept)
   Degenerating M7 and the PB copies M8, M21 and M24 with rppd (schematic) took
   M8 and M21 off the list but raised the CSA group to 43.7 e and the bias group
   from 15.6 to 47.6 e: IB_CSA fell by the 0.35 V drop, which pushed the bias leaf's
   IB_CSA sink towards triode, and the single unit over M7 carries 10 uA, so its 1/f
   noise reaches the sink through the 63:1 gain below the gate filter's corner. The
   PB diode stays undegenerated.

Reset and trim DAC
------------------

Servo with a rectifier only
   The first servo balanced its integrating node S with fA currents alone, and the
   operating point almost never converged. A linear path of weight 1/160 now sets the
   DC balance, and the fast fall path idles off because its mirror carries 10 % more
   than the pair's current, so its error node rests high.

Replica drain mismatch
   The 10 um replica devices gain about 2.4 % of current between a drain at 1.4 V and
   one at VDD, which would send about 170 pA into PZ_OUT. Cascodes hold both replica
   drains at one level, biased from a stack of unit diodes.

Baseline offset from the Ik/2 sink
   DIBL in the two-unit Ik/2 sink and the rectifier's idle offset put the baseline
   1.24 mV high and 125 pA into PZ_OUT. The rework brought this to 0.3 mV and 29 pA.

No operating point with the real CSA
   With the real CSA the channel had no operating point in ngspice at all. The CSA's
   DC gain of about 4000 leaves the pair a linear window of 50 uV at IN, and a
   16-unit compensation source had so little output conductance that Newton's steps
   at IN ran away. The compensation source is now four units (L = 40 um, still
   saturated with 0.3 V across it), and C_LC grew from 4 pF to 6 pF to keep the fall
   rate under 0.01/tau_f with its larger gm. Because S integrates pA currents with no
   DC conductance, the benches first found the operating point by holding IN and S
   and moving the holds until they carry almost no current, starting Newton from a
   solved operating point at tt.

Operating-point search too slow for CI, and wrong at the corners
   The held search took 33 ops of 3 to 5 s each (gmin stepping whenever a held IN put
   the CSA on a rail), six to twelve minutes at a corner, and it repeated for every
   trim code, so that a whole sign-off run would have taken hours. At ss_cold it did
   not converge at all and left the holds carrying 70 pA and 92 pA. Two findings gave
   the fix: with S tied through 1 Tohm (a servo loop gain of about 130 instead of an
   infinite one) and IN free, Newton converges in about 60 iterations (0.4 s) from a
   nodeset of the same corner, at any trim code and dark current, provided the DAC's
   bit nodes get no starting value; and a nodeset of another corner fails, because IN
   moves by up to 0.4 V between corners. The benches now tie S through 1 Tohm and
   start from the nearest corner's solution (``benches/hold.spice``,
   ``rowcharge/nodeset.py``); ss_cold was found from ss_hot by a DC sweep of
   temperature. At ff_cold one trim code (4) still fell back to the transient op with
   the tie at the corner's S, and converged with the tie moved by 20 mV or 50 mV
   either way, so each deck retries so while the reset pair is off balance.

Copy of Ik/2 sized against the wrong unit
   The mirror copy MK that carries most of Ik/2 into IN was first drawn as 3.6 um of
   the 1 um units of MR1, whose four units carry Ik, so it gave 0.9 Ik instead of
   0.9 Ik/2. At 0 nA dark current M4 was cut off, the pair settled 82 mV off balance
   and the baseline moved by 38 mV. MK is now 1.8 um (two 0.9 um fingers).

Trim range short at ff_cold after the mismatch fix
   With the tail given its own eight-finger mirror and the IK mirrors four fingers, the
   untrimmed sigma fell from 6.5 % (ten samples) to 5.2 % (30 samples), which was less
   than the 4.5 % expected from the kit's Pelgrom coefficients. With a base of 21 units a
   4.5 sigma part at ff_cold (7.97 us at code 12) still read 9.6 us at code 0. The base
   is 18 units, which leaves 4.8 sigma at ff_cold and 6 sigma at ss_hot, with a first
   step of 5.6 %.

DAC MSB step at 4.5 sigma
   With 1 um by 4 um units in moderate inversion the step from code 15 to 16 had an
   estimated sigma of 0.25 units, so it could go negative at 4.5 sigma. Units of 1 um
   by 8 um give 0.133 units over 30 samples (mean 0.99), 0.39 units of margin.

Ik mirror noise through the NREF fold
   At ss_hot and code 20 the DAC and the Ik mirrors gave 23.1 e rms, of which MR2 gave
   16.1 e, MR3 16.3 e and the DAC itself about 2 e. NREF sets the replica's tail of
   10 Ik, half of which reaches PZ_OUT, while MZ balances it from IK, so the fold's own
   noise is not cancelled. A capacitor on NREF alone does not help. With 10 pF the
   group gave 16.7 e, because the capacitor filters the noise of MR1 and the DAC in the
   tail but not in MZ, and MR1 rose from 2.7 e to 12.2 e. A fold at 10 Ik (MR2 of 40
   units, MR3 of 10 units) with 8 pF from NREF to VSS keeps NREF's pole near 10 kHz,
   as before, and was estimated at 7.3 e. The reset now carries this fold. MR2 copies
   10 Ik into MR3, so the tail mirror MT copies NREF at unity, and CN (8 pF, top plate
   on VSS) shields and filters NREF. Each unit still carries Ik, so NREF and the MS and
   MD4 sinks keep their levels. The enc bench at ss_hot trims to code 19 and gives
   6.7 e for the group (MR2 4.3 e, MR3 4.4 e, MR1 2.1 e), and the noise table at
   code 20 gives 6.9 e.

Shaper
------

Stage-2 loop at 28 degrees
   With a 150 fF Miller capacitor the crossover (35 MHz) lay above the output pole,
   because the output device had less gm than its current source. A 20 um output
   device, 2.4 pF of Miller capacitance and a 10 kOhm nulling resistor give 104
   degrees.

Shaper noise at 91 e
   The first stage-2 network (a 2 MOhm tee with 135 fF of feedback) added too much
   noise, and the output stage added wideband noise up to 300 MHz. A lower-impedance
   stage 2 (963 kOhm with 450 fF, a 97 k and 332 kOhm tee with 5.8 pF) and 860 fF on
   SHAPER_OUT bring the shaper alone to 51 e.

Shaper noise at the trimmed code
   At ss_hot and code 20 the op-amps gave 30.1 e rms and R2A, R2B and R3 another
   30.1 e. Stage 2 now has a quarter of its resistance and four times its capacitance,
   with the same time constants and gain, and its tee is split at 0.4 of its
   resistance, which gives the least noise for one C2. The op-amp 1 noise sees a gain
   of about 9 from Cd on PZ_OUT, so each input pair runs at 30 uA with L = 0.5 um, and
   its gate adds little to Cd. In stage 2 the input pair's and the output stage's noise
   is wideband, and falls with the Miller capacitance (9.7 pF) and the load on
   SHAPER_OUT (7.8 pF) rather than with current. The op-amps now give 14.4 e and the
   resistors 12.9 e, for 0.38 mW more at tt.

Slewing at ff_cold with the larger output load
   With 7.8 pF on SHAPER_OUT and 9.7 pF of Miller capacitance, a 15 fC pulse at
   ff_cold draws about 45 uA from stage 2's output source, which carried 30 uA. The
   output slewed, the peak came 130 ns early and 2.5 % high, and the linearity error
   was 1.83 %. The source carries 50 uA, which gives 0.12 %.

Signal capacitors returned to VSS
   C2 on mid2 and C4 on SHAPER_OUT returned to VSS, so that a VDD step, which the
   signal nodes follow, charged them. They now return to VDD, and the poly resistors
   have their body on VDD for the VDD-tied well under them. The op-amps' NMOS loads and output devices keep their sources on
   VSS, and the loops hold S1 and SHAPER_OUT against a VSS step within their
   bandwidth. The estimated wire loads of PZ_OUT, S1 and SHAPER_OUT in the channel
   still return to VSS.

No operating point of the opened shaper at ff_cold
   With 2 pF from IB_SH to VDD, which filtered the bias diode's noise (0.5 e), the
   shaper loop bench at ff_cold found no operating point from its starting values.
   Newton failed, gmin and source stepping failed, and the transient op left CSA_OUT
   2.4 V off balance, while the closed channel solved at once. Taking out either that
   capacitor or the added units of C2, CC2 and C4 made the first op converge in a few
   seconds, so the failure is a marginal start rather than a fault of the circuit. The
   capacitor was dropped, and the bench solves directly at every corner.

Discriminator
-------------

No hysteresis
   With the cross-coupled pair smaller than the diode loads the comparator showed only
   1.3 mV of hysteresis. The cross pair must be the larger one, by 7.5 %.

Hysteresis spread
   A ratio of 1.05 with 3 um by 1 um loads gave 2.4 mV of spread; 4 um lengths cut it
   to 0.6 mV but slowed the delay to 88 to 119 ns. Loads of 2 um length with a ratio
   of 1.075 give 1.2 mV and 47 ns.

Bias and references
-------------------

Reference filter too short at ff
   With 6 pF the VREF and VREF_SH filters gave 10.3 us at ff and bcs; 6.9 pF gives
   12 us.

Bias noise through VREF_SH's low frequencies
   References and bias currents gave 35.9 e at ss_hot, code 19, against a budget of
   20 e (enc bench on 6284972). Split by device, the NB diode M2 gave 24.4 e, the
   string's copy M13 18.9 e, the PMOS mirror M15 and M16 10.1 e each, the IB_CSA unit
   M3 8.9 e and the VREF_SH filter resistors 4.5 e each. Two earlier attempts are under
   "References drawn from VDD (withdrawn)": the degenerated mirrors with a VDD-referenced
   string (12.4 e, withdrawn with that string), and the same mirrors with the string
   returned to VSS, which found no operating point at tt and ff_cold before the CSA loop
   was closed through its probe.

   Third attempt, first step: both filters ten times longer (rhigh 3680 um, 160 us).
   The group fell only to 26.0 e, and the string's share sat below 10 kHz, most of it
   below 1 kHz: SHAPER_OUT's baseline is VREF_SH at low frequency (stage 1 follows it
   with a gain of one, stage 2 gives 3.25 VREF_SH less 2.25 times stage 1), so the
   mirrors' 1/f noise under the filter's pole reaches the discriminator whole. A longer
   filter cannot reach below 100 Hz with the kit's resistors, so the step was dropped.

   Third attempt, kept: every NMOS unit off NB, the NB diode M2 and the PMOS mirror of
   the string are degenerated by rppd units with 0.3 V each (60 kOhm at 5 uA, scaled
   by the unit's current so that each mirror keeps its ratio), which divides each
   device's noise current, 1/f included, by 1 + gm R; NB carries four MOS capacitors;
   M3 drives IB_CSA without its cascode, which the 0.3 V would push out of
   saturation at ss_cold (IB_CSA sits at 1.09 V). The four corners solve at once from
   the old seeds. The group is 14.0 e at ss_hot, code 19, and the ENC 199.7 e against
   202.3 e (`signoff sim signoff/rowcharge.toml enc --corner ss_hot`, 2026-12-24); the
   largest shares are M2 and M13 (5.7 and 5.6 e) and the filter resistors (4.5 e
   each). VREF moves by under 3 mV at every corner.

Drawn core
----------

Extracted netlist ten times slower
   Magic extracts every finger as its own device, so the drawn CSA has 436 instances
   against 16 in the schematic, and the csa_loop bench took 53 s instead of 2 s, which
   would have put the sign-off run near two hours. The benches simulate the extraction
   with its parallel fingers merged into one instance each (``rowcharge.merge``, source
   and drain taken as interchangeable, mean junction areas, every capacitor kept). The
   csa_loop figure is the same to 0.01 degree and the run takes 7 s.

Schematic nets missing from the drawn leaves
   The starting values named inner nets of the schematic (the mid node of the CSA's
   split gate resistor, among others) that the drawn leaves do not have, and ngspice
   stops on a .nodeset of a missing node. The nodeset solve now runs on the netlists
   that the benches simulate, and a seed's values are kept only for nets that those
   netlists name.

Package impedance lost the operating point
   A 0.5 Ohm supply resistance, added to every bench for the supply bench, kept Newton
   from the ss_hot operating point, and with 2 nH and a damped 1 nF in its place the
   trim bench still lost the op at ss_cold code 16 and at one tt sample's code 8 (each
   failing op spent six minutes in gmin and source stepping). Only the supply bench
   feeds VDD through the package now; the other benches keep the ideal source with
   which every corner and code converged.

Slow operating points at ss_cold on the extracted core
   At ss_cold every operating point of the channel with the extracted core starts Newton
   from the corner's values, fails, and converges only through gmin stepping or the
   transient op, 2 to 3 minutes each. The trim and baseline commands, which solve seven
   and six operating points, did not finish within 20 minutes in the clean-clone run of
   03cfc72, so their limit was raised to 45 minutes ("Slow operating points at ss_cold"
   under Benches says what was tried and how the benches were made cheaper). The
   probe's retries were also skipped when the first op failed outright, because no
   balance vector existed; the probe now starts from an off-balance value.

References drawn from VDD (withdrawn)
   VREF and VREF_SH were redrawn as an IREF copy sunk through the rppd string from
   VDD, with their filters returned to VDD, and the bias mirrors were degenerated with
   a bypass on NB. A VDD step with the detector on VDD then read 80.0 e/mV at tt
   (-87.6 at ss_hot, 152.4 at ff_cold) and the bias group fell from 64.7 to 12.4 e at
   ss_hot (``signoff sim signoff/rowcharge.toml supply`` and ``enc``, schematic bias,
   drawn core). But VREF then spans 1.14 V (ss_cold) to 2.06 V (ff_cold), because
   the drop across the string is fixed while VDD spans 3.0 to 3.6 V, and at ff_cold:

   - no operating point was found from any start (the committed seed, the tt solution,
     a start scaled to 3.6 V); the transient fallback landed with HIGHZ at VDD and the
     input device in triode. A solution with two more string segments above VREF,
     taken as the start, converged, and the drawn circuit from it;
   - the linearity row read 1.37 % (ten samples 1.18 to 1.69 %), against 0.10 % for
     the landed channel in the same bench. One more segment above VREF gave 1.15 %,
     VREF_SH two segments lower 1.13 %, the shaper resistors' bodies on VSS 1.13 %
     and VREF_SH at VREF 1.10 %. Saving every stage of the 1 fC and 15 fC runs showed
     the CSA step linear to 0.02 % and the first shaper stage 1 % short for 15 fC
     already 0.2 us after the step; the cause was not found;
   - the channel bench's quiet SHAPER_OUT carried 0.931 mV rms against 0.542 mV from
     .noise (ratio 1.72), a baseline that drifts by 25 mV over the 380 us train.

   A string sourced from VDD by a PMOS mirror and returned to VSS, with the new
   mirrors kept, solved at ss_hot and ss_cold but not at tt or ff_cold, even from a
   transient that had settled the channel. With the time left the bias leaf went back
   to the landed one (VREF and VREF_SH from a PMOS copy through the string to VSS);
   the supply and bias figures stand in signoff/pending.

Layout of the CSA leaf
   Magic's rhigh with several segments or a snake extracts as no device, so R1 and R2
   are eight straight 46 um segments joined in Metal2, and the GDS gets the EXTBlock
   and nSD layers that Magic leaves out (``layout/fix_layers.py``). The generator's gate
   Metal2 sat 0.105 um from full-length Metal2 strips (M2.b), so the strips of wide
   devices are shortened. The tie of the input device's guard ring first touched the IN
   strip and shorted IN to VDD, and M8's second finger was left floating until its
   gates were joined.

Layout of the reset leaf
   With the pair at the centre of its row and shields 0.4 um away, IN carried 44.6 fF
   to VSS. The pair moved to the row's start with a free track on each side of IN,
   which cut it to 15.4 fF. PZ_OUT had 61 fF of coupling to IK from neighbouring tracks,
   and 8.3 fF once it took the top track above VDD.

Benches
-------

Operating point from the transient fallback
   When Newton, gmin and source stepping fail, ngspice runs 10 us of transient and goes
   on from there, which left VREF at 0.38 V and S at VDD while the log said the
   operating point was found. Every bench post now refuses a run whose op leaves the
   reset pair off balance or whose analysis shows the fallback.

Slow operating points at ss_cold
   At ss_cold every operating point of the channel with the extracted core fails
   Newton and dynamic gmin stepping and is found by true gmin stepping, 1.5 to 2
   minutes each, even from starting values that equal the solution to 6 digits on
   every net. The PSP devices' internal nodes cannot take a .nodeset, and skipping
   the first Newton attempt (``noopiter``) saved about a quarter; a smaller gmin and a
   larger gmin factor did not help. The cause was not found then (see the next entry). The benches were made
   cheaper instead: the op probe keeps its solved S for the bench (the baseline lost
   one op a point and runs two dark currents at a time), the trim starts every code
   after the first from the transient's own op with the tie at the S of the code
   before, and the channel's event train runs with a 20 ns step. A tie of 100 Tohm
   instead of 1 Tohm, which would have let one op per dark current stand, lost the op
   at ss_hot (2 nA) and ff_cold (0 nA) to the transient fallback, and DC sweeps of the
   dark current with that tie needed gmin stepping even at tt, so both were dropped.
   The baseline at ss_cold, the longest bench, fell from 43 minutes (the clean-clone CI
   of e080295, run beside other simulations) to 10 minutes (the clean run of ``signoff
   run signoff/rowcharge.toml --only faults``, 2026-12-23).

Operating points without stepping
   The loop benches showed the way (entry "Loop benches on ngspice's transient
   fallback" below): where CSA_OUT, the node with a starting value, meets the CSA's
   output through a 0 V source, the first Newton attempt converges at ss_cold, and where
   the two are one net it needs true gmin stepping, from the same starting values. One
   run each of the closed channel's op at ss_cold, by hand, gave: nets joined, gmin
   stepping; 1 mOhm between them, gmin stepping; a 0 V source, Newton alone. The
   channel's closing wrapper now closes the CSA loop through a 0 V source, the probe of
   the CSA's output current, and AMP_OUT takes no starting value. The four corner solves
   of ``make build/nodeset/channel.spice`` now take 13 s against 61 s with no stepping at
   any corner, and at ss_cold the enc bench takes 1 minute 50 s against 1094 s in the
   clean-clone CI of 16c1dd1, with no stepping in any of its runs (`signoff sim
   signoff/rowcharge.toml enc --corner ss_cold`, 2026-12-24). The landing CI of 8b99e91
   had failed on exactly this: at ss_cold the trim and enc probes at code 11 took their
   op from the transient fallback (reproduced here with `signoff sim
   signoff/rowcharge.toml trim --corner ss_cold` on that commit).

Channel train limited by its noise draws
   The event train ran 380 us at 5 ns steps and took 18 minutes at tt. A 20 ns maximum
   step alone did not help, because the seeded shot noise drawn every 10 ns held the
   step there. The train now holds each draw for 50 ns (its density stays 2q Idark
   within 1 % to 1 MHz) and runs in 3.5 minutes with the same figures.

Event train with one frozen noise draw
   With each draw held 50 ns under a 20 ns maximum step, ngspice's trrandom kept its
   first draw for the whole train, so the quiet baseline of SHAPER_OUT at ss_hot carried
   0.09 to 0.17 mV rms where the dark current's 94.6 e give 0.54 mV, and HIT was counted
   against a DC offset. A half-integer ratio of hold to step freezes the draw, a whole
   ratio does not. The train now holds each draw for 40 ns, and the bench compares the
   rms of six quiet windows of the train (a straight line taken out of each) with the
   rms that .noise gives for the shot-noise resistor alone in the same run, and fails
   beyond 30 %. At ss_hot the train shows 0.503 mV against 0.545 mV, with no hit error
   (`signoff sim signoff/rowcharge.toml channel --corner ss_hot`, 2026-12-24).

Train noise read with the channel's own moves
   The check of the train's noise read 0.788 mV against 0.607 mV from .noise at ss_cold
   (ratio 1.30) in the clean-clone CI of 16c1dd1, just inside the 30 % bar, and 1.30
   beyond it on 8b99e91. Window by window, the first quiet window read 0.19 mV and the
   last 1.50 mV: after the burst SHAPER_OUT drifts by about 9 mV between 369 and 379 us at
   ss_cold (8 mV at ff_cold), a slow move of the channel that a line fitted in the window
   cannot take out, and each window of 10 to 18 us held only a few correlation times of
   the 1 us shaping. The same train run without the shot noise carries the drift too
   (1.92 mV rms about a line in that window), so it is the channel's recovery from the
   burst, not noise; it moves SHAPER_OUT down, away from VTH 29.7 mV above the baseline. The bench now runs the train a second
   time with the shot noise off and reads the noise in the difference of the two trains,
   about zero, in 16 windows from 10 us after each event to the next (215 us against
   97 us). A line fitted in each window of the difference took the noise's own low
   frequencies with it and read 0.449 mV (ratio 0.74); about zero it reads 0.563 mV
   against 0.607 mV (ratio 0.93), with no hit error (`signoff sim
   signoff/rowcharge.toml channel --corner ss_cold`, 2026-12-24, the ratio about zero
   from the bench's post on the same run folder).

Trim probe on a different problem than it solved
   The clean-clone CI of 3f6b839 failed on one mismatch sample at tt (sample 5): at code
   11 the trim's direct run missed the balance, and in the probe that followed, the op
   converged but the transient's own op, with the tie of S moved to the S that the op
   had solved, failed Newton, gmin and source stepping and came from the transient
   fallback. Moving the tie made the transient's op a different problem from the one
   just solved. The probe's transient now keeps the probe's own tie and starting values;
   the tie opens at 0.5 us, long before the test step, and carries femtoamps at the op
   either way. The trim at tt then gives 9.85 to 10.16 us over its ten samples, with
   sample 5 at code 10 and no fallback in any probe (`signoff sim
   signoff/rowcharge.toml trim --corner tt`, 2026-12-24).

CI over 30 minutes
   The clean-clone CI of 6284972 passed in 1918 s, over the 30 minutes that CI aims
   at; its fault stage alone took 427 s, most of it the channel bench at tt for the
   shorted C1 unit (7 minutes: the 3 fC calibration with 10 ns noise draws 50 s, the
   train 4 minutes 9 s, the train without noise at a 20 ns step 1 minute 54 s). The
   calibration now runs without the shot noise, which also reads the gain and the
   peaking time from the pulse alone; the train holds each draw for 80 ns under an 80 ns
   maximum step (a whole ratio, so no frozen draw); the train without noise takes a
   100 ns step, which changes SHAPER_OUT in the quiet windows by 2.5 uV rms against the
   20 ns step (one run of each at tt). The channel bench at tt takes 3 minutes 8 s and
   gives the same peaking time (992.8 ns) and hit count (0), with a noise ratio of 0.99
   (`signoff sim signoff/rowcharge.toml channel --corner tt`, 2026-12-24).

CSA loop bench with the shaper's loops open
   The CSA loop bench brought the shaper's op-amp outputs out apart from their feedback
   nodes and never joined them, so both op-amps ran open loop, railed at DC, and PZ_OUT
   was no virtual ground for Cd. At ss_cold the first operating point then failed gmin
   and source stepping and came from ngspice's transient fallback, which signoff noted
   in every run. The deck now closes both loops as the core bench does. The first op
   converges by true gmin stepping with no fallback, and the phase margin at ss_cold is
   67.8, 84.6 and 87.9 degrees at 0, 5 and 10 pF against 65.7, 86.2 and 89.0 before
   (`signoff sim signoff/rowcharge.toml csa_loop --corner ss_cold`, 2026-12-24).

Loop benches on ngspice's transient fallback
   With the degenerated CSA, every operating point of the CSA loop bench at ss_cold
   failed Newton, gmin and source stepping, and the transient fallback left CSA_OUT up to
   1020 mV off VREF at 0 pF, so the clean-clone CI of 16c1dd1 failed there; the retries
   of the op probe on the fallback also made that CI take 2708 s. The opened decks gave a
   starting value to both nets of each 0 V source that closes or drives a shaper loop
   (S1A and S1, S2A and SHAPER_OUT). With a value on one net of each source only, the
   first Newton attempt converges with no stepping, from the same values; so does the
   old card with each closing source replaced by 1 mOhm (one run each, by hand, on the
   ss_cold deck). Why the second value stops Newton was not found. The CSA loop bench
   at ss_cold now takes 2 minutes and gives 64.65, 81.53 and 85.06 degrees at 0, 5 and
   10 pF (`signoff sim signoff/rowcharge.toml csa_loop --corner ss_cold`, 2026-12-24),
   and the core bench 64.95, 81.59 and 85.07 degrees (`signoff sim signoff/core.toml
   core_loop --corner ss_cold`, 2026-12-24). The shaper loop bench, whose CSA output is
   not opened, still finds each of its five operating points at ss_cold by true gmin
   stepping (4 minutes in all, 78.99 degrees).

Model fitted against the wrong figures
   The model's first shaper fit used the complex response to three poles and traded
   the amplifiers' lag for gain, which gave peak errors of -2.8 to -14 %; the fit now
   uses the magnitude only, up to 0.2 of its DC gain. n_pz taken from the plain integral
   of the PZ_OUT current gave -1.1 %, because the tail after an event is not one
   exponential, so it is fitted as the shaper weighs it. tau_f from the 3 fC decay
   depended on the fit window (9.35 us), so a 1 fC event is read with the trim's own
   window (9.99 us). A rounding of the collection rectangle to 100 or 101 samples moved
   the error by 0.5 %. The model bench now agrees within 0.22 % at every corner.

Dark current's shot noise silent in .noise
   The detector's noise resistor 2kT/(q Idark) was written with temper in its value,
   which makes ngspice replace it by a behavioural source that has no noise, so the
   enc bench left out the 86 e of the 1 nA dark current. Its test compared densities
   near 1.8e-14 with pytest's default absolute tolerance of 1e-12 and passed. The
   resistor now takes its value at TNOM and tc1 = 1/300.15 per K, the test compares
   with a relative tolerance only, and the ENC at 3 pF rose from 177.7 to 196.9 e at tt
   and from 194.4 to 216.2 e at ss_hot (`signoff sim signoff/rowcharge.toml enc
   --corner tt,ss_hot`, 2026-12-23). The model bench's own .noise of the channel found
   the difference.

Offset of a mismatch sample read as a tie error
   Mismatch samples at tt started their decay with CSA_OUT up to 16 mV from VREF,
   and the tie of S, still at the nominal S when it opened, was taken for the cause.
   The trim bench now moves the tie to the S that the probe solved before its
   transient. Sample 1 then started 13.35 mV from VREF against 13.22 mV at the nominal
   tie, and the 30-sample sigma of the untrimmed tau_f stayed at 4.83 % (`signoff sim
   signoff/rowcharge.toml decay --corner tt`, 2026-12-23). The offset is the reset
   pair's own input offset from mismatch, which a part on silicon has too, so the
   decay is read at the sample's real balance.

Channel plan
------------

Burst saturates the CSA
   At Ik = 0.7 nA the pair can return at most Ik/2, 7 fC in 20 us, while every event of
   the burst brings 15 fC, so CSA_OUT would climb by about 8 fC an event. Cf was raised
   to 100 fF and Ik to about 1.4 nA, with Cd = 1 pF and the replica scaled alike.

Supply rejection
----------------

VDD is the signal ground of the channel. The input device's source is VDD, so IN
follows VDD, and every reference, filter capacitor, wire load and threshold that the
signal meets must follow VDD as well. The supply bench steps VDD by 10 mV with a 20 ns
edge through the package (2 nH into 1 nF with 1 Ohm), first with the detector
capacitance returned to VSS and then with it returned to VDD, and then steps the
channel's VSS by 10 mV through a package of its own, with the detector returned to
VDD. It reads SHAPER_OUT against VTH, as the discriminator does, and turns the largest
excursion within 10 us into charge with the gain of a 2 fC pulse in the same run. A
positive figure reads like a photon. Once everything follows VDD, the VDD step with the
detector on VDD and the VSS step give the same magnitude with opposite signs, because
both only change VDD minus VSS.

The paths were found one at a time at tt, each with one run of the supply bench in a
copy of the deck in which only the named capacitance or bias was moved to VDD. VREF
and VREF_SH were made to follow VDD there by returning their rppd string and filter
capacitors to VDD. The figure is the change of the VDD step with the detector on VDD.

.. list-table::
   :header-rows: 1

   * - Path
     - Run
     - e/mV at tt
   * - VREF and VREF_SH made towards VSS, so that the reset reads Cf dV as charge
     - references follow VDD
     - 485
   * - Shaper C2 (mid2) and C4 (SHAPER_OUT) returned to VSS
     - both to VDD, references following
     - 129
   * - CSA HIGHZ capacitor returned to VSS
     - to VDD
     - under 10
   * - IN's wiring to VSS in the reset leaf, 15.3 fF drawn between VSS shields
     - VDD shields, Metal2 VDD plane, capacitor dummies on VDD (5.5 fF left)
     - 58
   * - IN's remaining wiring to VSS, 8.0 fF in the CSA leaf and 5.5 fF in the reset leaf
     - both moved to VDD in the extracted netlists
     - 53
   * - VREF divided by the pair and replica gates (about 0.3 pF to the substrate against
       the 6.9 pF filter), so VREF moves 5 % less than VDD
     - VREF and VREF_SH filters ten times larger
     - 5
   * - Estimated wire loads of the channel top
     - all but HIT returned to VDD
     - under 5
   * - Shaper stage 2 lagging the VDD edge (SHAPER_OUT spikes for about 50 ns)
     - read in every run above
     - -79

The resistor bodies of the shaper (R1, R2A, R2B, R3), the CSA's cascode bias capacitor
on NC, the reference string's bodies and the detector capacitance itself were each
moved in one run as well, and none changed the figure by more than 4 e/mV. The
Krummenacher tail settles for several us after a step, because its source junctions
and the tail sink's drain face the substrate, but tying the pair's bulks to the tail in
one run changed the figure by under 3 e/mV.

The estimated wire loads of the channel top return to VDD, because the routes of the
top cell run over a VDD-tied plane, and every analog node that they load (CSA_OUT,
PZ_OUT, S1, SHAPER_OUT, VREF, VREF_SH, VTH and the PMOS gate IK) follows VDD. HIT's load
stays on VSS, because its route must stay off that plane to keep its edges out of the
signal ground.

In the reset leaf IN runs between VDD shields over a Metal2 plane tied to VDD, the
capacitor array's dummies are tied to VDD, the dummy beside M1 is on VDD, and Metal5 on
VDD lies under IN's route above the array. IN's wiring to VSS fell from 15.3 fF to
4.6 fF and its wiring to VDD rose from 1.2 fF to 15.7 fF. MK and M4_4, the PMOS devices
whose drains are on IN, sit in the VDD well already. M1, the pair device whose drain is
IN, is an NMOS in the substrate and cannot be moved to a VDD well in this PDK.

Supply step read against ground
   The first figures read SHAPER_OUT against ground. Once the references followed VDD,
   the shaper's baseline moved with VDD as it must, and that move alone read as
   about 160 e/mV (10 mV at 39 mV/fC). The bench now reads SHAPER_OUT against VTH,
   which is driven from a source referenced to VDD, as the application requires.

Detector returned to VSS
   With the detector's capacitance returned to VSS a VDD step puts Cdet dV into IN and
   reads as about 19,500 e/mV at tt. Nothing in the channel can separate that charge
   from a photon, so the detector's bias filter and guard must return to VDD.
