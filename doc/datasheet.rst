rowcharge datasheet
===================

rowcharge is a one-channel photon-counting readout for a pixel of a CdZnTe X-ray
sensor, on IHP SG13G2 with the 3.3 V devices. It integrates the electrons collected on
the pixel anode in a charge-sensitive amplifier (CSA), shapes the step with a CR-RC²
shaper that peaks, at tt, about 1 us after the charge arrives, and compares the pulse with a
threshold that you set on a pin. HIT is high while the pulse is above the threshold.

A Krummenacher reset discharges the CSA with a time constant tau_f of 10 us, which you
trim with a 5-bit code, and it supplies up to 5 nA of detector dark current through a
slow servo. A replica of the reset pair feeds the shaper's input, so the pole-zero
cancellation follows the trimmed tau_f and the dark current does not move the shaper's
baseline.

Every figure on this page says where it comes from: *extracted* figures simulate the CSA
and reset as drawn and extracted (capacitance only) with the other blocks as
schematics, *schematic* figures simulate schematics only, and *model* figures come from
the Python model whose parameters are fitted to block simulations at the same corner.
The ENC is an estimate from ngspice's .noise. The runs are named beside each table. The
plots and records dated 2026-12-23 (shaper pulses, ENC against detector capacitance,
tau_f against code, count rate, power-up, line spectrum, the model's parameters and
records) were made before the CSA and bias changes of 2026-12-24 and were not run
again; the tables of electrical characteristics and noise are of the circuit as built.

Block diagram
-------------

::

                 TEST
                  | Cinj 50 fF
   detector --- IN ---[ CSA ]--- CSA_OUT ---[ Cd 1 pF ]--- PZ_OUT ---[ shaper ]--- SHAPER_OUT ---[ discriminator ]--- HIT
                  |  \__ Cf 100 fF __/  |                     |       stage 1 R1 || C1            ^
                  |                     |                     |       stage 2 two poles, x2.25    VTH
                  +---[ Krummenacher reset ]---[ replica, N = 10 ]---+
                             ^ Ik
   IREF ---[ bias ]---[ 5-bit DAC ]<--- TRIM[4:0]          CSA_OUT ---[ monitor ]--- MON (on with MON_EN)

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
     - one supply for every block
   * - IN
     - analog input
     - about VDD minus 0.6 V
     - detector anode (electron collection)
   * - TEST
     - analog input
     - DC level with steps of 20 to 300 mV
     - test charge through Cinj (20 mV is 1 fC); drive it from a source referenced to
       VDD
   * - IREF
     - current input
     - 5 uA into the macro
     - reference for every bias and the DAC
   * - TRIM[4:0]
     - digital input
     - 3.3 V CMOS
     - DAC code, Ik = Iu (18 + code), TRIM[4] is the MSB
   * - VTH
     - analog input
     - baseline plus 30 to 700 mV
     - discriminator threshold; drive it from a source referenced to VDD, the signal
       ground (the baseline is VREF_SH, still made towards VSS, so a supply step still
       moves it against VTH; see "Detector return")
   * - HIT
     - digital output
     - 3.3 V CMOS
     - high while SHAPER_OUT is above VTH
   * - MON_EN
     - digital input
     - 3.3 V CMOS
     - turns the monitor buffer on for trim and test
   * - MON
     - analog output
     - 10 pF pad load
     - buffered CSA_OUT

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Note
   * - Supply VDD
     - 3.0 to 3.6 V
     -
   * - Temperature
     - 0 to 70 C
     -
   * - Detector capacitance
     - 0 to 10 pF
     - stability shown over this range, ENC given at 3 pF
   * - Detector dark current
     - 0 to 5 nA
     - returned by the servo through M4
   * - Signal charge
     - 1 to 15 fC
     - linear within 1 %, 15 fC is about 430 keV in CdZnTe
   * - Mean signal current
     - at most Ik/2 at the trimmed code
     - 0.69 nA at code 12, 0.55 nA at code 6; see "Count rate"
   * - VTH
     - baseline plus 30 to 700 mV
     - see "Threshold"

Electrical characteristics
--------------------------

The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 70 C), ss_cold (3.0 V, 0 C) and
ff_cold (3.6 V, 0 C), with the kit's worst-case passives at ss and best-case passives
at ff. Every figure is *extracted* unless the source column says otherwise, with 3 pF
of detector capacitance, 1 nA of dark current and code 12, except the ENC, taken at the
code that the trim gives at each corner. The runs are:

- CI: ``.ci/run`` on a clean clone of commit a12b18a, 2026-12-24, which ended SIGNOFF
  PASS on both configurations in 1146 s on 8 cores. Its ENC figures equal those of
  ``make noise-table`` on 0b8ab7d the same day (the same circuit).
- model: ``make model-records``, 2026-12-23, for the figures that the sign-off run does
  not print (discriminator, the model's parameters and records); these
  were taken before the CSA, bias and bench changes of 2026-12-24 and not run again.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Specification's limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Source
   * - ENC at 3 pF, 1 nA, own peaking, trimmed code (e rms)
     - at most 300
     - 171.8 (code 11)
     - 199.7 (code 19)
     - 196.6 (code 12)
     - 148.8 (code 6)
     - CI
   * - ENC at 3 pF, 1 nA, exactly 1 us (e rms)
     -
     - 178.2
     - 182.4
     - 175.3
     - 175.8
     - CI (model bench)
   * - Peaking time (ns)
     - 900 to 1100 at tt
     - 993
     - 1220
     - 1382
     - 742
     - CI
   * - Gain at SHAPER_OUT (mV/fC)
     -
     - 40.6
     - 36.9
     - 37.2
     - 44.8
     - CI
   * - Linearity, 1 to 15 fC (%)
     - at most 1
     - 0.28
     - 0.32
     - 0.59
     - 0.11
     - CI
   * - Baseline shift, 0 to 5 nA (mV)
     - at most 10
     - 0.29
     - 0.50
     - 0.26
     - 0.31
     - CI
   * - SHAPER_OUT baseline at 0 nA (V)
     -
     - 1.395
     - 1.545
     - 1.527
     - 1.251
     - CI (baseline bench)
   * - tau_f at code 12, untrimmed (us)
     -
     - 9.81
     - 12.36
     - 9.89
     - 8.00
     - CI
   * - tau_f after trim (us), code
     - 9.4 to 10.6
     - 10.15, 11
     - 10.04, 19
     - 9.89, 12
     - 9.98, 6
     - CI
   * - CSA phase margin at 0, 5 and 10 pF (deg)
     - at least 50
     - 65.2, 81.9, 85.4
     - 64.8, 81.8, 85.3
     - 64.6, 81.5, 85.1
     - 65.6, 82.2, 85.7
     - CI
   * - Shaper phase margin, smaller loop (deg)
     - at least 50
     - 78.5
     - 78.9
     - 79.0
     - 78.0
     - CI
   * - CSA_OUT undershoot after 15 fC (%)
     - at most 10
     - 1.09
     - 0.75
     - 0.90
     - 1.54
     - CI
   * - Hit errors over the event train, noise on
     - 0
     - 0
     - 0
     - 0
     - 0
     - CI
   * - Power, MON_EN low (mW)
     - at most 1.6 at tt
     - 1.374
     -
     -
     -
     - CI
   * - DAC step from code 15 to 16 (units)
     - at least 0
     - 1.006
     - 1.004
     - 1.008
     - 1.007
     - CI
   * - Discriminator offset, hysteresis (mV)
     -
     - 3.4, 6.9
     - 3.4, 6.8
     - 3.1, 6.1
     - 3.4, 6.7
     - model bench, 2026-12-23 (schematic discriminator, VTH on the baseline)
   * - VDD step, detector returned to VDD (e/mV)
     -
     - 589
     - 622
     - 622
     - 557
     - CI
   * - VDD step, detector returned to VSS (e/mV)
     -
     - 19,121
     - 19,374
     - 19,372
     - 18,510
     - CI
   * - VSS step, detector returned to VDD (e/mV)
     -
     - -592
     - -626
     - -626
     - -558
     - CI
   * - Model peak against transistors, worse of 3 and 15 fC (%)
     - within 3
     - -0.15
     - -0.10
     - -0.05
     - -0.16
     - CI (model bench)

With mismatch (ten fixed-seed samples at tt, CI), tau_f after trim lies between 9.85
and 10.16 us, the baseline shift between 0.03 and 3.98 mV and the linearity error
between 0.19 and 0.36 %. Over 30 samples the untrimmed tau_f at code 12 has a sigma of
4.57 % of its mean, and the DAC's step from code 15 to 16 lies between 0.76 and 1.27
units (a sigma of 0.127 units).

Shaper pulses
~~~~~~~~~~~~~

.. image:: shaper_pulses.png

SHAPER_OUT above its baseline for 1 to 15 fC at tt, ss_cold and ff_cold (*extracted*,
``make plots``, 2026-12-23). The peaking time moves with the kit's rhigh and cap_cmim,
from 745 ns at ff_cold to 1405 ns at ss_cold.

Noise
-----

.. image:: model_enc.png

The ENC rises with the detector capacitance because the input device's series noise
and that of the bias references reach IN through it. The points are the *extracted*
channel at tt at its own peaking time (``make plots``), and the lines are the *model* at
exactly 1 us at every corner (``make model-records``), both on 2026-12-23.

.. list-table:: ENC at 3 pF and 1 nA by contribution, at the code that the trim gives at each corner (e rms, *extracted*, ``make noise-table``, 2026-12-24, on commit 0b8ab7d)
   :header-rows: 1

   * - Contribution
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Trim code
     - 11
     - 19
     - 12
     - 6
   * - Compensation source M4 and its mirror copy MK
     - 98.0
     - 116.8
     - 118.2
     - 79.7
   * - Detector dark current (1 nA shot noise)
     - 83.8
     - 93.9
     - 101.7
     - 70.9
   * - Krummenacher pair and tail
     - 71.4
     - 90.9
     - 89.1
     - 54.7
   * - CSA input device (budget 70 at ss_hot)
     - 66.2
     - 68.3
     - 53.4
     - 70.2
   * - Shaper R1
     - 35.3
     - 39.5
     - 35.1
     - 32.0
   * - Replica
     - 30.6
     - 38.5
     - 37.3
     - 23.8
   * - CSA cascode, load, follower and bias (budget 30)
     - 27.4
     - 28.8
     - 21.0
     - 29.1
   * - Shaper op-amps (budget 15)
     - 12.9
     - 14.6
     - 12.0
     - 12.1
   * - References and bias currents (budget 20)
     - 12.4
     - 14.0
     - 11.9
     - 11.6
   * - Shaper R2A, R2B and R3 (budget 15)
     - 11.5
     - 12.9
     - 11.7
     - 10.4
   * - DAC and Ik mirrors (budget 8)
     - 4.7
     - 6.7
     - 7.1
     - 3.0
   * - Total
     - 171.8
     - 199.7
     - 196.6
     - 148.8

The budgets are those of the architecture's noise budget, at ss_hot at the trimmed
code; every group is within its budget there. The ENC misses the aim of 195 e at ss_hot
by 4.7 e: M4 with MK, the dark current and the Krummenacher pair, which the
architecture sets, give 175 e of it alone.

The page "Noise contributions" lists every group. The channel peaks between 742 and
1382 ns over the corners, because its shaping time constants are rhigh times cap_cmim.
The model, with the shaper's time constants scaled alike to peak at exactly 1 us, gives
175 to 182 e at every corner (CI of a12b18a).

Application rules
-----------------

Detector return
~~~~~~~~~~~~~~~

The input device's source is VDD, so IN sits at VDD minus the device's VSG and follows
VDD. Return the detector's bias filter and guard to VDD, and drive TEST from a source
referenced to VDD. A 10 mV step on VDD with a 20 ns edge then reads as 557 to 622 e per
mV at SHAPER_OUT against VTH, and a step of VSS as -558 to -626 e per mV (CI of
a12b18a), mostly because VREF and VREF_SH are still made towards VSS; the design aims
at under 100 e per mV and the figure stands open. With the detector returned to VSS a
VDD step reads as 18,500 to 19,400 e per mV and saturates the shaper, so that return
is not allowed.

Threshold
~~~~~~~~~

Set VTH between the baseline plus 30 mV and the baseline plus 700 mV. With VTH near the
baseline and SHAPER_OUT crossing it at about 2 mV/us (*model* bench, ``make
model-records``, 2026-12-23, schematic discriminator), the discriminator trips 3 to
3.4 mV above VTH and releases 6 to 7 mV below its trip point, so a threshold closer
than 30 mV to the baseline puts the release point within the comparator's offset and
the noise. Both the offset and the hysteresis fall towards the top of the VTH range (a
discriminator run with VTH at the baseline plus 700 mV, which the project does not
record, gave smaller figures at every corner), so a high threshold for an energy bin
should not count on the hysteresis above. This page gives no figure there: at VTH of
2.1 V the discriminator's block bench of the page "Crossings" checks only that the
hysteresis is positive and that HIT answers within 500 ns. The baseline moves with
temperature by about 0.24 mV/K (1.3938 V at 0 C and 1.4109 V at 70 C at tt with 0 nA,
*extracted*, ``signoff sim signoff/rowcharge.toml baseline --corner tt --samples 0 --at temp=0,70``,
2026-12-23), so set VTH from a measured baseline at the operating temperature. With the
gain of the table, 30 mV is 0.7 to 0.85 fC (about 20 to 25 keV in CdZnTe).

Count rate
~~~~~~~~~~

The Krummenacher pair returns at most Ik/2 of mean signal current, at the code that the
channel is trimmed to. Ik = Iu (18 + code), so the limit scales with 18 + code: 0.69 nA
at code 12 at every corner (*model*, ``make model-records``, 2026-12-23, Ik of 1.37 to
1.39 nA), and by that law 0.55 nA at code 6 and 0.85 nA at code 19. The servo follows a
rise of CSA_OUT at 1/20 of its fall rate only, so a mean signal current above that walks
CSA_OUT to its rail and the channel stops counting. Keep the mean signal current below
Ik/2 of the trimmed code. At code 12 that is 46 kcps of 15 fC events, 345 kcps of 2 fC
events or 332 kcps of the Am-241 line (59.54 keV); the rates below are also those of
code 12.

.. image:: model_rate_tt.png

Below that limit the dead time is the pulse's time over threshold (paralyzable, 3.5 us
for 15 fC and 1.8 us for 2 fC at tt with VTH at the baseline plus 0.8 fC), so the
counted rate is n exp(-n tau) (*model*, ``make model-records``). The dots are pulse
trains simulated through the model. Near the limit they count less than the formula
(154 against 184 kcps for 2 fC at tt), because the tails of close pulses add.

A transistor run at tt (*extracted*, ``make rate-limit``, 2026-12-23) applied forty
15 fC events at 10 us spacing at code 12 (1.5 nA of mean signal current, twice the
limit at that code).
CSA_OUT climbed by 7.6 mV/us and reached its top at about 210 us. HIT counted 18
events and then stayed high for 492 us, because SHAPER_OUT stayed above VTH while
CSA_OUT sat at its top. After the train the pair brought CSA_OUT back at about
6.2 mV/us (0.62 nA). It crossed its baseline 473 us after the train, undershot by
4.6 mV and was within 1 mV 976 us after the train. The channel recovers by itself, but
it counts nothing while it does.

Power-up
~~~~~~~~

At power-up C_LC holds S near VDD, so M4 is off and CSA_OUT sits at its top until the
servo has brought S down to where M4 carries the dark current. A transistor run at tt
with 1 nA (*extracted*, ``make power-up``, 2026-12-23, every node starting at 0 V and
VDD ramped in 10 us) lowered S at 1.05 to 1.18 mV/ms, brought CSA_OUT within 100 mV of VREF
at 613 ms, and kept it within 1 mV from 0.84 s. The model's servo
(``make model-records``) slews at 0.72 mV/ms and gives 1.20 s at tt with 1 nA, so it is
slower than the transistors by about a third. With 0 nA of dark current M4 carries
only 5 % of Ik and the model gives 8 to 10 s. Wait 1.5 s after power-up before you use
or trim a channel, and 10 s for a detector without dark current.

Trim
----

The trim sets tau_f to 10 us, and the code holds tau_f within 6 % near the temperature
at which the trim ran. At a held code tau_f rises with temperature (code 12: 9.89 us at
ss_cold, 12.36 us at ss_hot, trim bench, clean-clone CI of a12b18a), so run the trim at
the temperature of use. The trim is Python product code (``rowcharge.trim``), and a
tester runs it as follows:

1. Set MON_EN high. MON then follows CSA_OUT into the pad's 10 pF.
2. Set a code and wait 75 ms for the servo to settle. A live change from code 0 to 16
   moved CSA_OUT by -11.2 mV and brought it back within 1 mV of VREF in 61 ms, and the
   change back in 72 ms (*extracted*, ``make code-change``).
3. Step TEST down by 20 mV (1 fC) and back, 100 times, and average the MON records.
4. Fit ln(MON minus baseline) between 2 mV and 20 mV, with the baseline averaged over
   30 us before each step.
5. Search the code MSB first: a bit is kept while tau_f with it is still longer than
   10 us. Then take the final code or the next one, whichever is nearer.
6. Bin a channel whose target lies beyond either end of the DAC. The search raises
   ``OutOfRange`` for it, with every code that it measured.

.. image:: tau_codes.png

tau_f against code at every corner (*extracted*, ``make plots``, 2026-12-23). The code
spans 2.7 to 1 in Ik, and the largest step is 5.6 %, so a part trims within 3 %. At
code 12 the corners spread from 8.09 to 12.50 us, and with a mismatch sigma of 4.83 %
the range covers that spread times 1 plus or minus 4.5 sigma.

With 2.8 nA of current noise at IN and 100 decays a code, one reading scatters by 1.7 %
rms. The *model* trim (``make model-records``, eight seeds a corner, starting every code
from the offset that a live change leaves) ended every seed inside 9.4 to 10.6 us.

.. list-table:: Trim with noise, eight seeds a corner (*model*)
   :header-rows: 1

   * - Corner
     - Codes chosen
     - tau_f after trim (us)
   * - tt
     - 12 (7), 13 (1)
     - 9.67 to 9.99
   * - ss_hot
     - 20 (4), 21 (4)
     - 9.89 to 10.15
   * - ss_cold
     - 12 (4), 13 (4)
     - 9.83 to 10.16
   * - ff_cold
     - 6 (3), 7 (5)
     - 9.67 to 10.07

Spectrum of a monoenergetic line
--------------------------------

.. image:: model_spectrum_tt.png

The model predicts what a threshold scan gives for the Am-241 line at 59.54 keV. Each
photon gives 12,943 electrons (2.074 fC) at 4.6 eV a pair, from "Progress in the
development of CdTe and CdZnTe semiconductor radiation detectors for astrophysical and
medical applications" (the thesis "Design of a Programmable Low-Noise and Low-Power
Readout Channel for Solid-State Detectors", chapter 1, gives 4 to 5 eV). The Fano factor
is 0.089, from "Fano Factor Determination for CZT", which spreads the line by 34 e rms,
so the electronics set its width. The counts against VTH fall across the line, and
their derivative gives the line in energy (inset).

.. list-table:: Width of the Am-241 line (*model*, ``make model-records``, 2026-12-23)
   :header-rows: 1

   * - Corner
     - FWHM (keV)
     - FWHM (e)
   * - tt
     - 2.17
     - 471
   * - ss_hot
     - 2.38
     - 517
   * - ss_cold
     - 2.39
     - 519
   * - ff_cold
     - 1.98
     - 431

Channel model
-------------

The channel model (``rowcharge.model``) is Python. A detector current of charge Q,
collected as a rectangle of length Tc, reaches PZ_OUT and SHAPER_OUT as::

   I_pz(s) = Q n_pz (tau_f / tau_zero) (1 + s tau_zero) / ((1 + s tau_f)(1 + s tau_rise))
             (1 - exp(-s Tc)) / (s Tc)

   V(s) = I_pz(s) r1 a2 / ((1 + s tau1)(1 + s tau2)(1 + s tau3))

and the pulse is scaled by 1 - compression Q. HIT rises when SHAPER_OUT exceeds VTH
plus the offset and falls when it drops below that level minus the hysteresis. The
noise at IN is the current density::

   i^2(f) = in_white + 2 q Idark + (2 pi f)^2 (Cdet + c_in)^2 (en_white + kf / f)

weighted by the squared magnitude of the same transfer and divided by the peak per
electron. The model bench (``benches/model.py``) takes every parameter from block
simulations at the run's corner: the front end with PZ_OUT held at the shaper's virtual
ground, the shaper's AC response, the discriminator's trip points, and the channel's
.noise at 1, 3 and 6 pF. It then compares the model's shaper peak at 3 and 15 fC with
the whole channel's (row model_agreement, printed in every sign-off run).

.. list-table:: Model parameters (``make model-records``, 2026-12-23)
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Cf (fF)
     - 104.6
     - 115.2
     - 114.5
     - 94.2
   * - CSA rise (ns)
     - 22.2
     - 24.7
     - 20.7
     - 20.7
   * - tau_f at code 12 (us)
     - 9.99
     - 12.86
     - 10.16
     - 8.05
   * - tau_zero (us)
     - 9.21
     - 11.80
     - 9.34
     - 7.51
   * - n_pz
     - 9.91
     - 9.90
     - 9.89
     - 9.91
   * - R1 (MOhm)
     - 2.89
     - 3.27
     - 3.84
     - 2.31
   * - tau1 (ns)
     - 426
     - 530
     - 629
     - 304
   * - a2
     - 2.25
     - 2.25
     - 2.25
     - 2.25
   * - tau2 = tau3 (ns)
     - 451
     - 562
     - 652
     - 326
   * - Series white noise (nV/rtHz)
     - 3.19
     - 3.69
     - 2.97
     - 2.84
   * - c_in (pF)
     - 2.40
     - 2.40
     - 2.48
     - 2.39
   * - Parallel white noise (fA/rtHz)
     - 30.4
     - 30.8
     - 30.3
     - 29.9
   * - Ik (nA)
     - 1.379
     - 1.378
     - 1.369
     - 1.386

The model peaks 35 to 48 ns earlier than the transistors, because the amplifiers' lags
have no term in it, while its height agrees within 0.25 %. tau_zero comes out 7 to 8 %
below tau_f at every corner. That is a fitted figure (the tail of the PZ_OUT current
after an event is not one exponential, because the servo shortens the decay), and it
is not confirmed as a pole-zero error: the CSA_OUT undershoot and the baseline rows
show none. The 1/f term fits to zero except at ff_cold.

Layout
------

The CSA (45,775 um²) and the reset with its capacitor array (62,266 um²) are drawn by
Magic scripts from the kit's device generators and signed off with zero DRC errors, an
LVS match and capacitance-only extraction.

.. image:: layout_csa.png

.. image:: layout_reset.png
