# rowcharge

rowcharge is a one-channel photon-counting readout macro for a CdZnTe X-ray imaging
sensor, designed on IHP SG13G2 with the 3.3 V sg13_hv devices. Each photon collected
on the pixel anode (IN) is integrated by a charge-sensitive amplifier (CSA), shaped by
a CR-RC² shaper that peaks 1 us after the charge arrives, and compared with a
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

Every figure below is on the schematic (leaf netlists from xschem, kit models, estimated
wire loads) at tt (3.3 V, 27 C), from `signoff sim signoff/rowcharge.toml BENCH --corner tt
--samples 0` on 2026-12-23. The other corners and the mismatch samples have not been run
whole yet. The ENC is an estimate from .noise.

| Row | Specification's limit | Figure at tt | Bench |
|---|---|---|---|
| ENC at 3 pF, 1 us, 1 nA | at most 300 e rms (stretch 220) | 186.9 e rms | enc |
| Discharge time constant after trim | 9.4 to 10.6 us | 9.94 us at code 12 (codes 8, 10, 11, 12, 16 read 10.99, 10.39, 10.16, 9.94, 9.11 us) | trim |
| Baseline shift, 0 to 5 nA | at most 10 mV | below 0.01 mV (SHAPER_OUT 1.39897 V at every level) | baseline |
| Linearity, 1 to 15 fC | at most 1 % | 0.13 % (39.06 mV/fC) | linearity |
| CSA phase margin, 0 / 5 / 10 pF | at least 50 deg | 74.2 / 87.5 / 89.5 deg | csa_loop |
| Shaper phase margin | at least 50 deg | 76.5 deg (stage 1), 105.1 deg (stage 2) | shaper_loop |
| Reset undershoot after 15 fC | at most 10 % | 0.04 % | reset_loop |
| Power, MON_EN low | at most 1.6 mW | 0.970 mW (294 uA) | power |
| Peaking time | 900 to 1100 ns | 1003 ns (39.5 mV/fC) | channel |
| Hit errors over the event train, noise on | 0 | 0 | channel |
| Model shaper peak against transistors | within 3 % | not built yet | model |

The channel sits at CSA_OUT = 0.999 V, IN = 2.687 V and S = 2.581 V at 1 nA, and the
holds carry 1.0 pA and 0.1 pA there.

## Commands

You need the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice, Python 3 with the
packages of `requirements.txt`, and `signoff`, the project's sign-off command. Only a
run of `signoff` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failing item stands in `signoff/pending`.

Run the whole channel at tt and print its figures (peaking time, hit errors, gain):

    make channel

Run the tests (unit tests, then `signoff run` on every configuration in `signoff/`):

    make test

## Blocks

| Block | Schematic | Function |
|---|---|---|
| CSA | `xschem/csa.sch` | PMOS input, folded NMOS cascode, PMOS load, NMOS follower inside the loop; Cf = 100 fF, Cinj = 50 fF |
| Reset | `xschem/reset.sch` | Krummenacher pair, asymmetric dark-current servo, compensation source, replica with tail N Ik, Cd = 1 pF |
| DAC | `xschem/dac.sch` | 5-bit binary-weighted current DAC, Ik = Iu (32 + code) |
| Shaper | `xschem/shaper.sch` | stage 1 R1 ‖ C1 on a virtual ground, stage 2 two real poles and a gain of 2.25, both inverting |
| Discriminator | `xschem/discriminator.sch` | two-stage open-loop comparator with internal hysteresis and an output inverter |
| Monitor | `xschem/monitor.sch` | PMOS follower from CSA_OUT to the MON pad, on only with MON_EN |
| Bias | `xschem/bias.sch` | IREF mirrors to every block, VREF and VREF_SH from kit resistors, filtered by cap_cmim |
| Channel | `spice/rowcharge.spice` | the leaves with estimated wire loads; `rowcharge_open` brings the loops out for the loop-gain benches |

`make netlists` builds `build/netlist/*.spice` from the schematics with xschem in
batch mode.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | one supply |
| IN | analog input | about VDD minus 0.6 V | detector anode, electron collection |
| TEST | analog input | DC level with steps of 20 to 300 mV | test charge through Cinj (20 mV is 1 fC) |
| IREF | current input | 5 uA into the macro | reference for every bias and the DAC |
| TRIM[4:0] | digital input | 3.3 V CMOS | DAC code, TRIM[4] is the MSB |
| VTH | analog input | baseline plus 30 to 700 mV | discriminator threshold |
| HIT | digital output | 3.3 V CMOS | high while SHAPER_OUT is above VTH |
| MON_EN | digital input | 3.3 V CMOS | turns the monitor buffer on for trim and test |
| MON | analog output | 10 pF pad load | buffered CSA_OUT |

## Trim

The trim is Python product code (`rowcharge/trim.py`). With MON_EN high, the tester
steps TEST down by 20 mV (1 fC), averages the MON records that follow a set number of
steps, fits ln(MON minus baseline) between 2 mV and 20 mV (below 0.3 of 2nUT) with the
baseline averaged over 30 us, and searches TRIM[4:0] MSB first, then takes the better
of the last two codes. On silicon, wait for the MON baseline to settle after every
code change and average 100 decays a code. The CI bench (`benches/trim.py`) starts
each code from its operating point and takes one noise-free decay.

## Operating point

The DC operating point of the channel cannot be found by ngspice alone, because the
servo node integrates pA currents with no DC conductance. Every bench therefore
includes `benches/hold.spice`, which holds IN and the servo node through switches and
moves the holds until they carry almost no current, then releases them (transient)
or keeps them behind 1 MH inductors (.ac and .noise). `make` solves the channel once
at tt and writes `build/nodeset/channel.spice`, which starts Newton next to the
solution in every bench.

## Benches

Every bench drives IN from the detector model in `benches/detector.spice` (detector
capacitance, 100 ns collection, dark current, seeded shot noise in transient and a
2kT/(q Idark) resistor in .noise, placed only when Idark is above zero). Each deck's
title line says what it drives, what it measures and which noise is on.

| Bench | Deck | Figures |
|---|---|---|
| enc | `benches/enc.spice` | enc_e from .noise over the peak per electron of a 2 fC transient (an estimate) |
| trim | `benches/trim.py` | tau_us after the search, tau_untrimmed_us at code 12 |
| baseline | `benches/baseline.spice` | shift_mv of SHAPER_OUT for 1 to 5 nA against 0 nA |
| linearity | `benches/linearity.spice` | error_pct from 1 to 15 fC |
| csa_loop | `benches/csa_loop.spice` | pm_deg by Tian's method at the follower output |
| shaper_loop | `benches/shaper_loop.spice` | pm_min_deg over both stages |
| reset_loop | `benches/reset_loop.spice` | undershoot_pct within 300 us of 15 fC |
| power | `benches/power.spice` | power_mw from VDD with IREF, from a transient |
| channel | `benches/channel.spice` | peaking_ns and hit_errors over the event train with noise on |

Block benches for design work are in `benches/blocks/` (`make block-csa`, for
example). The review of the plan is in `doc/design_review.rst` and the design
failures met so far in `doc/design_notes.rst`.
