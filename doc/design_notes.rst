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

Benches
-------

Operating point from the transient fallback
   When Newton, gmin and source stepping fail, ngspice runs 10 us of transient and goes
   on from there, which left VREF at 0.38 V and S at VDD while the log said the
   operating point was found. Every bench post now refuses a run whose op leaves the
   reset pair off balance or whose analysis shows the fallback.

Channel plan
------------

Burst saturates the CSA
   At Ik = 0.7 nA the pair can return at most Ik/2, 7 fC in 20 us, while every event of
   the burst brings 15 fC, so CSA_OUT would climb by about 8 fC an event. Cf was raised
   to 100 fF and Ik to about 1.4 nA, with Cd = 1 pF and the replica scaled alike.
