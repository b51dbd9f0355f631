# rowcharge

rowcharge is a one-channel photon-counting readout macro for a CdZnTe X-ray imaging
sensor, designed on IHP SG13G2 with the 3.3 V sg13_hv devices. Each photon collected
on the pixel anode (IN) is integrated by a charge-sensitive amplifier (CSA), shaped by
a CR-RC² shaper that peaks, at tt, about 1 us after the charge arrives, and compared with a
threshold pin (VTH) by a discriminator that drives HIT. A Krummenacher reset
discharges the CSA with a trimmable time constant tau_f of 10 us and supplies up to
5 nA of detector dark current through an asymmetric integrating servo. A
single-ended replica of the reset pair feeds the shaper N = 10 times the detector
current, so the pole-zero cancellation tracks the trimmed tau_f and no dark-current
term reaches the shaper.

```
            TEST
             |Cinj
 detector -- IN --[ CSA + source follower ]-- CSA_OUT --+-- Cd = N*Cf --+                 MON_EN
             |  \_______ Cf ________________/      |    |               |                    |
             |                                     |    | replica       +-- PZ_OUT --[ shaper ]-- SHAPER_OUT --[ discriminator ]-- HIT
             +-------[ Krummenacher reset ]--------+----+ (N x the      |   stage 1 inverts, R1||C1            ^
                          ^ Ik                              feedback) --+   stage 2 inverts, two poles, gain   VTH
 IREF --[ bias ]--[ 5-bit DAC ]<-- TRIM[4:0]                 CSA_OUT --[ monitor buffer ]-- MON (pad, on in trim mode)
```

## Results

The CSA and reset are drawn and extracted (capacitance only); the other leaves are
schematics with estimated wire loads. `doc/datasheet.rst` is the user guide, with every
figure at every corner, the application rules, the trim procedure, the noise
contributions, the line spectrum, the count rate and the model. The table below is its
summary. The figures are extracted and come from `.ci/run` on a clean clone of commit
a12b18a (2026-12-24, 1146 s on 8 cores), whose `signoff run` ended SIGNOFF PASS on both
`signoff/core.toml` and `signoff/rowcharge.toml`; the model's rows come from its model
bench in that run. The ENC is taken at the code that the trim gives at each corner
(in brackets), and is an estimate from .noise; its contributions by group are in
`doc/noise_table.rst` (`make noise-table`, 2026-12-24, on commit 0b8ab7d, the same
circuit), and every group is within the architecture's noise budget at ss_hot.
Corners: tt (3.3 V, 27 C), ss_hot (3.0 V, 70 C), ss_cold (3.0 V, 0 C), ff_cold (3.6 V,
0 C), with the kit's worst and best passives at ss and ff.

| Row | Specification's limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| ENC at 3 pF, own peaking, 1 nA, trimmed code (e rms) | at most 300 (stretch 220) | 171.8 (11) | 199.7 (19) | 196.6 (12) | 148.8 (6) | enc |
| ENC at exactly 1 us, model (e rms) | reported | 178.2 | 182.4 | 175.3 | 175.8 | model |
| Discharge time constant after trim (us) | 9.4 to 10.6 | 10.15 (code 11) | 10.04 (code 19) | 9.89 (code 12) | 9.98 (code 6) | trim |
| Time constant at code 12, untrimmed (us) | reported | 9.81 | 12.36 | 9.89 | 8.00 | trim |
| Baseline shift, 0 to 5 nA (mV) | at most 10 | 0.29 | 0.50 | 0.26 | 0.31 | baseline |
| Linearity, 1 to 15 fC (%) | at most 1 | 0.28 | 0.32 | 0.59 | 0.11 | linearity |
| CSA phase margin at 0 / 5 / 10 pF (deg) | at least 50 | 65.2 / 81.9 / 85.4 | 64.8 / 81.8 / 85.3 | 64.6 / 81.5 / 85.1 | 65.6 / 82.2 / 85.7 | csa_loop |
| Core phase margin at 0 / 5 / 10 pF (deg) | at least 50 | 65.5 / 82.0 / 85.5 | 65.1 / 81.9 / 85.3 | 64.9 / 81.6 / 85.1 | 65.9 / 82.3 / 85.7 | core_loop |
| Shaper phase margin, smaller stage (deg) | at least 50 | 78.5 | 78.9 | 79.0 | 78.0 | shaper_loop |
| Reset undershoot after 15 fC (%) | at most 10 | 1.09 | 0.75 | 0.90 | 1.54 | reset_loop |
| Power, MON_EN low (mW) | at most 1.6 (tt) | 1.374 | | | | power |
| Peaking time (ns) | 900 to 1100 (tt) | 993 | 1220 | 1382 | 742 | channel |
| Gain at SHAPER_OUT (mV/fC) | reported | 40.6 | 36.9 | 37.2 | 44.8 | channel |
| Hit errors over the event train, noise on | 0 | 0 | 0 | 0 | 0 | channel |
| Train noise against .noise (ratio) | within 30 % (bench) | 0.99 | 0.99 | 0.99 | 0.98 | channel |
| DAC step from code 15 to 16 (units) | at least 0 | 1.006 | 1.004 | 1.008 | 1.007 | dac_step |
| VDD step, detector to VDD (e/mV) | reported (aim under 100) | 589 | 622 | 622 | 557 | supply |
| VDD step, detector to VSS (e/mV) | reported | 19,121 | 19,374 | 19,372 | 18,510 | supply |
| VSS step, detector to VDD (e/mV) | reported (aim under 100) | -592 | -626 | -626 | -558 | supply |
| Model shaper peak against transistors (%) | within 3 | -0.15 | -0.10 | -0.05 | -0.16 | model |

The ENC's aim of 195 e at ss_hot and the supply aim of 100 e/mV are not met and stand
in `signoff/pending` with their best figures (the design notes give the attempts).
Against the landing of 2026-12-23 (CI of e7a76be, ENC at code 12), the ENC at ss_hot
fell from 216.2 e at code 12 (225.7 e at its trimmed code 20) to 199.7 e at code 19,
and the VDD step with the detector on VDD from 822 to 943 e/mV to 557 to 622 e/mV; the
power rose from 0.970 to 1.374 mW (within its 1.6 mW; where the extra 122 uA flows
was not broken down).

Mismatch samples at tt (fixed seeds, extracted core): time constant after trim 9.85 to
10.16 us (ten), baseline shift 0.03 to 3.98 mV (ten), linearity 0.19 to 0.36 % (ten),
DAC step 0.76 to 1.27 units with a sigma of 0.127 units (30, so 0.43 units of margin at
4.5 sigma), and the untrimmed time constant at code 12 has a sigma of 4.57 % of its mean
(30 samples).

The records too long for CI are in `doc/crossings.rst` (every block's bench at the
crossings of process, supply, temperature and passives, and M4's headroom in the whole
channel), `doc/trim_records.rst` (the trim with mismatch at ss_hot and ff_cold, a live
code change, and the trim with live code changes) and `doc/channel_records.rst` (the
noise contributions, the channel above its count-rate limit, the power-up, and the runs
behind the plots). Except the noise contributions (2026-12-24), those records and the
plots were made on 2026-12-23, before the CSA and bias changes of 2026-12-24, and have
not been run again.

## Commands

You need the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice, Python 3 with the
packages of `requirements.txt`, and `signoff`, the project's sign-off command. Only a
run of `signoff` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failing item stands in `signoff/pending`.

Run the whole channel at tt and print its figures (peaking time, hit errors, gain):

    make channel

Run the tests (unit tests, then `signoff run` on every configuration in `signoff/`):

    make test

Both commands install the Python packages of `requirements.txt` first. The records too
long for CI have their own targets: `make model-records` (the model fitted at every
corner and its records), `make plots`, `make noise-table`, `make rate-limit`, `make
power-up`, `make trim-mismatch`, `make code-change`, `make live-trim` and `make
crossings`.

## Blocks

| Block | Schematic | Function |
|---|---|---|
| CSA | `xschem/csa.sch` | PMOS input, folded NMOS cascode, PMOS load, NMOS follower inside the loop |
| Reset | `xschem/reset.sch` | Krummenacher pair, asymmetric dark-current servo, compensation source M4 with its mirror copy MK of 0.9 Ik/2, replica with tail N Ik, and one array of 50 fF cap_cmim units for Cf (100 fF), Cinj (50 fF) and Cd (1 pF) |
| DAC | `xschem/dac.sch` | 5-bit binary-weighted current DAC, Ik = Iu (18 + code) |
| Shaper | `xschem/shaper.sch` | stage 1 R1 ‖ C1 on a virtual ground, stage 2 two real poles and a gain of 2.25, both inverting |
| Discriminator | `xschem/discriminator.sch` | two-stage open-loop comparator with internal hysteresis and an output inverter |
| Monitor | `xschem/monitor.sch` | PMOS follower from CSA_OUT to the MON pad, on only with MON_EN |
| Bias | `xschem/bias.sch` | IREF mirrors to every block, each unit degenerated by 0.3 V of rppd for low noise, VREF and VREF_SH from a degenerated PMOS copy through a kit resistor string, filtered by cap_cmim |
| Channel | `spice/rowcharge.spice` | the leaves with estimated wire loads of the routes to blocks not drawn yet; `rowcharge_open` brings the loops out for the loop-gain benches |

`make netlists` builds `build/netlist/*.spice` from the schematics with xschem in
batch mode.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | one supply |
| IN | analog input | about VDD minus 0.6 V | detector anode, electron collection; the detector's bias filter and guard must return to VDD |
| TEST | analog input | DC level with steps of 20 to 300 mV | test charge through Cinj (20 mV is 1 fC); drive it from a source referenced to VDD |
| IREF | current input | 5 uA into the macro | reference for every bias and the DAC |
| TRIM[4:0] | digital input | 3.3 V CMOS | DAC code, TRIM[4] is the MSB |
| VTH | analog input | baseline plus 30 to 700 mV | discriminator threshold; drive it from a source referenced to VDD, the signal ground (the baseline is VREF_SH, which is still made towards VSS, so a supply step still moves it against VTH; see Results) |
| HIT | digital output | 3.3 V CMOS | high while SHAPER_OUT is above VTH |
| MON_EN | digital input | 3.3 V CMOS | turns the monitor buffer on for trim and test |
| MON | analog output | 10 pF pad load | buffered CSA_OUT |

The input device's source is VDD, so IN follows VDD, and a supply step moves the charge
Cdet times the step into IN unless the detector's capacitance returns to VDD as well.
The application rule is therefore that the detector's bias filter and guard return to
VDD, and that the tester drives TEST from a source referenced to VDD. The supply bench
gives the residual charge for both returns (see Results).

## Trim

The trim is Python product code (`rowcharge/trim.py`). With MON_EN high, the tester
steps TEST down by 20 mV (1 fC), averages the MON records that follow a set number of
steps, fits ln(MON minus baseline) between 2 mV and 20 mV (below 0.3 of 2nUT) with the
baseline averaged over 30 us, and searches TRIM[4:0] MSB first, then takes the final
code or the next one, whichever is nearer. A channel whose target lies
beyond either end of the DAC raises `OutOfRange` (with every code measured), so that it
can be binned. On silicon, wait 75 ms after every code change for the MON baseline to
settle and average 100 decays a code (the datasheet's section "Trim" says why). The
code holds tau_f within 6 % only near the temperature at which the trim ran, so run the
trim at the temperature of use (same section). The CI
bench (`benches/trim.py`) starts each code from its settled operating point and takes
one noise-free decay.

## Operating point

ngspice cannot find the channel's DC operating point from its own start: the servo
node S integrates pA currents with no DC conductance of its own, and the CSA's DC gain
of about 4000 leaves IN a window of a few mV in which Newton converges. Two things
make every bench converge at every corner:

- `benches/hold.spice` ties S through a noiseless 1 Tohm resistor to the corner's
  settled S. This gives the servo a finite DC loop gain (about 130), carries below
  1 pA, and opens at 0.5 us in a transient, after which the servo runs free.
- `make` solves the channel at each corner of the specification from its committed
  seed (`benches/seeds/`, the corner's solution when the seeds were last written) and
  writes `build/nodeset/channel.spice` (and `channel_open.spice` for the loop
  benches, `core_open.spice` for the core bench), solved on the netlists that the
  benches simulate (the merged extraction of the drawn leaves), whose .nodeset values are those of the corner nearest in supply and
  temperature. Each deck sets the card's temperature to its own and solves the op;
  while CSA_OUT is more than 0.1 V from VREF it moves the tie by 20 or 50 mV and
  solves again, and prints op_balance_mv. Every bench refuses a run whose op is off
  balance or whose analysis took its op from ngspice's transient fallback.

After a change of the circuits, `make seeds` writes the latest solutions back as the
seeds (`rowcharge/nodeset.py` says how the seeds were first found).

## Layout

The CSA and reset leaves are drawn by `layout/csa.tcl` and `layout/reset.tcl`, which
place the kit's device generators in Magic and wire them by coordinates. `make layout`
writes `build/layout/csa.gds` and `build/layout/reset.gds` (Magic leaves the rhigh
resistors without their EXTBlock and nSD layers, which `layout/fix_layers.py` adds).
The input device is one block of 120 fingers with a dummy at each end, and IN runs
between VDD shields away from the follower output. The reset leaf holds the one array
of unit cap_cmim (two for Cf, one for Cinj, twenty for Cd) in a 7 by 7 common-centroid
block with a ring of dummies, and C_LC and the NREF filter C_N sit beside it. The
Krummenacher pair and replica are interdigitated from one 2 um by 10 um unit with
dummies at the row ends.

| Leaf | Area | Plot |
|---|---|---|
| CSA | 45,775 um² | `doc/layout_csa.png` |
| Reset | 62,266 um² | `doc/layout_reset.png` |

`signoff/core.toml` signs off the drawn core: DRC, LVS, extraction with capacitance
only, and the CSA loop's phase margin on the extraction. In `signoff/rowcharge.toml`
both leaves have their layouts, so every row simulates the extracted core. Magic
extracts every finger as its own device, which made the benches ten times slower, so
the rows simulate `build/merged/CELL.spice`, the extraction with its parallel fingers
merged into one instance each by `rowcharge/merge.py`; signoff checks that netlist
against the schematic and against Magic's capacitance.

`$PYTHON_EXE layout/render.py GDS PNG` draws a leaf's plot from its GDS.

## Benches

Every bench drives IN from the detector model in `benches/detector.spice` (detector
capacitance, 100 ns collection, dark current, seeded shot noise in transient and a
2kT/(q Idark) resistor in .noise, placed only when Idark is above zero). Each deck's
title line says what it drives, what it measures and which noise is on.

| Bench | Deck | Figures |
|---|---|---|
| enc | `benches/enc.py` | code and tau_us from one decay at code 12 and the neighbouring codes that bracket 10 us, then enc_e from .noise over the peak per electron of a 2 fC transient at that code (an estimate), peaking_ns, and every noise group |
| trim | `benches/trim.py` | tau_us after the search, tau_untrimmed_us at code 12 |
| baseline | `benches/baseline.py` | shift_mv of SHAPER_OUT for 1 to 5 nA against 0 nA |
| linearity | `benches/linearity.spice` | error_pct from 1 to 15 fC |
| csa_loop | `benches/csa_loop.spice` | pm_deg by Tian's method at the follower output |
| shaper_loop | `benches/shaper_loop.spice` | pm_min_deg over both stages |
| reset_loop | `benches/reset_loop.spice` | undershoot_pct within 300 us of 15 fC |
| power | `benches/power.spice` | power_mw from VDD with IREF, from a transient |
| channel | `benches/channel.spice` | peaking_ns from a 3 fC event without noise, hit_errors over the event train with noise on, and train_noise_mv beside shot_noise_mv: the rms of the train less the same train without noise in its quiet windows, against .noise of the shot noise alone (the bench fails beyond 30 %) |
| decay | `benches/trim.py --code 12` | tau_untrimmed_us at code 12 alone, for the 30-sample spread |
| dac_step | `benches/dac_step.spice` | msb_step_units, the DAC's step from code 15 to 16 in unit currents |
| supply | `benches/supply.spice` | vss_return_e_per_mv and vdd_return_e_per_mv after a 10 mV VDD step through the package with the detector returned to VSS and to VDD, and vss_step_e_per_mv after a 10 mV step of VSS, read at SHAPER_OUT against VTH |
| core_loop | `benches/core_loop.spice` | pm_deg of the drawn CSA and reset with the shaper and monitor schematics as load (`signoff/core.toml`) |
| model | `benches/model.py` | peak_error_pct of the model against the channel at 3 and 15 fC, enc_1us_e, and the model's parameters in model_parameters.json |

Block benches for design work are in `benches/blocks/` (`make block-csa`, for
example). The review of the plan is in `doc/design_review.rst` and the design
failures met so far in `doc/design_notes.rst`.
