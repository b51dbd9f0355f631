"""Figures of the channel benches, read from the files that each deck writes.

Run as `python3 -m rowcharge.benches BENCH [FOLDER]` after the deck (FOLDER defaults to
$SIGNOFF_DIR, else the current folder); it prints
"name = value" lines and exits non-zero when a figure cannot be taken.
"""

import os
import sys
from pathlib import Path

import numpy as np

from rowcharge import measure
from rowcharge.measure import ELECTRON, MeasureError
from rowcharge.simulate import operating_point_error
from rowcharge.waveform import WaveformError, read_trace, read_traces

LINEARITY_CHARGES = {"1f": 1.0, "2f": 2.0, "4f": 4.0, "8f": 8.0, "15f": 15.0}

# The channel deck's events: start (us), charge (fC), and whether HIT must fire at 0.8 fC
CHANNEL_EVENTS = [(5, 3.0), (30, 0.3), (60, 1.5), (90, 3.0), (120, 8.0)]
CHANNEL_EVENTS += [(150 + 20 * k, 15.0) for k in range(10)] + [(350, 1.5)]
CHANNEL_THRESHOLD_FC = 0.8
HIT_WINDOW = 3e-6

# Quiet stretches of the train: from 10 us after each event to the next event. The train is
# run a second time with the shot noise off, and the noise is read in the difference of the
# two, so that the tails and the baseline's slow moves after the burst, which both runs
# carry, do not count as noise
CHANNEL_QUIET_WINDOWS = [(15e-6, 30e-6), (40e-6, 60e-6), (70e-6, 90e-6), (100e-6, 120e-6),
                         (130e-6, 150e-6)] + [((160 + 20 * k) * 1e-6, (170 + 20 * k) * 1e-6)
                                              for k in range(10)] + [(360e-6, 380e-6)]

# Largest relative difference between the train's noise and the figure from .noise
NOISE_AGREEMENT = 0.30

# The supply bench's step and its runs (file label, figure name)
SUPPLY_STEP_MV = 10.0
SUPPLY_RUNS = {"vss": "vss_return", "vdd": "vdd_return", "vss_step": "vss_step"}


def check_operating_point(folder):
    """Refuse a run whose operating point is off balance or came from ngspice's transient
    fallback (rowcharge.simulate.operating_point_error says which are allowed)."""
    log = folder / "run.log"
    if not log.is_file():
        raise WaveformError(f"{log}: no simulator log to check")
    problem = operating_point_error(log.read_text(errors="replace"))
    if problem:
        raise MeasureError(problem)


def complex_run(path):
    """Load-side voltage and series-source current of one injection run."""
    frequency, (v_real, v_imag, i_real, i_imag) = read_traces(path, 4)
    return frequency, (v_real + 1j * v_imag, i_real + 1j * i_imag)


def loop_margin(folder, name):
    """Phase margin and crossover of one break from its two runs."""
    frequency, voltage_run = complex_run(folder / f"{name}_voltage.txt")
    other, current_run = complex_run(folder / f"{name}_current.txt")
    if not np.array_equal(frequency, other):
        raise MeasureError(f"{name}: the two injections use different sweeps")
    return measure.phase_margin(frequency, measure.tian_loop_gain(voltage_run, current_run))


def enc(folder):
    frequency, density = read_trace(folder / "enc_noise.txt")
    t, v = read_trace(folder / "enc_pulse.txt")
    height, peak_t, _ = measure.pulse_peak(t, v, 8e-6, 10e-6, 17e-6)
    per_electron = height / (2e-15 / ELECTRON)
    value, rms = measure.enc_electrons(frequency, density, per_electron)
    return {"enc_e": value, "noise_rms_uv": rms * 1e6, "gain_mv_per_fc": height / 2 * 1e3,
            "peaking_ns": (peak_t - 10e-6) * 1e9}


def linearity(folder):
    charges, peaks = [], []
    for label, charge in LINEARITY_CHARGES.items():
        t, v = read_trace(folder / f"linearity_{label}")
        peaks.append(measure.pulse_peak(t, v, 8e-6, 10e-6, 17e-6)[0])
        charges.append(charge)
    error, gain = measure.gain_error_pct(charges, peaks)
    return {"error_pct": error, "gain_mv_per_fc": gain * 1e3}


def csa_loop(folder):
    margin, crossover = loop_margin(folder, "csa_loop")
    return {"pm_deg": margin, "crossover_mhz": crossover / 1e6}


def shaper_loop(folder):
    first, first_crossover = loop_margin(folder, "stage1")
    second, second_crossover = loop_margin(folder, "stage2")
    return {"pm_min_deg": min(first, second), "stage1_pm_deg": first, "stage2_pm_deg": second,
            "stage1_crossover_mhz": first_crossover / 1e6, "stage2_crossover_mhz": second_crossover / 1e6}


def reset_loop(folder):
    t, v = read_trace(folder / "reset_loop.txt")
    value, height = measure.undershoot_pct(t, v, 1e-6, 10e-6, 310e-6)
    return {"undershoot_pct": value, "csa_step_mv": height * 1e3}


def channel(folder):
    t, v = read_trace(folder / "channel_calibration.txt")
    height, peak_t, _ = measure.pulse_peak(t, v, 1e-6, 5e-6, 15e-6)
    t, (hit, shaper) = read_traces(folder / "channel_train.txt", 2)
    if hit.max() - hit.min() < 1.0:
        raise MeasureError("HIT never swings, so the train cannot be counted")
    edges = measure.rising_edges(t, hit, (hit.max() + hit.min()) / 2)
    events = [(start * 1e-6, charge > CHANNEL_THRESHOLD_FC) for start, charge in CHANNEL_EVENTS]
    missed, extra = measure.hit_errors(events, edges, HIT_WINDOW)
    t_still, still = read_trace(folder / "channel_train_still.txt")
    noise = train_noise(t, shaper, t_still, still, *read_trace(folder / "channel_shot_noise.txt"))
    return {"peaking_ns": (peak_t - 5e-6) * 1e9, "gain_mv_per_fc": height / 3 * 1e3,
            "hit_errors": missed + extra, "missed": missed, "extra": extra, **noise}


def train_noise(t, shaper, t_still, still, frequency, density):
    """The train's SHAPER_OUT noise in its quiet windows against the rms that .noise gives
    for the injected shot noise alone; refuses a train whose noise is not the one injected.

    t_still, still: the same train with the shot noise off. The noise is read in the
    difference of the two trains, which leaves only what the injected noise did."""
    t = np.asarray(t, float)
    t_still = np.asarray(t_still, float)
    if t_still.size < 2 or np.any(np.diff(t_still) <= 0):
        raise MeasureError("the train without noise has no increasing time axis")
    if t_still[0] > t[0] + 1e-9 or t_still[-1] < t[-1] - 1e-9:
        raise MeasureError("the train without noise does not span the train")
    live = measure.window_rms(t, np.asarray(shaper, float) - np.interp(t, t_still, still), CHANNEL_QUIET_WINDOWS)
    expected = measure.spectrum_rms(frequency, density)
    if not expected > 0:
        raise MeasureError("the shot noise's density from .noise is zero")
    ratio = live / expected
    if abs(ratio - 1) > NOISE_AGREEMENT:
        raise MeasureError(f"the train's quiet SHAPER_OUT has {live * 1e3:.3f} mV rms against "
                           f"{expected * 1e3:.3f} mV from .noise (ratio {ratio:.2f})")
    return {"train_noise_mv": live * 1e3, "shot_noise_mv": expected * 1e3, "noise_ratio": ratio}


def supply(folder):
    """Charge read at SHAPER_OUT per mV of each supply step, signed so that a step that
    reads as a photon's charge is positive; each run's gain comes from its own 2 fC
    pulse before the step."""
    figures = {}
    for label, name in SUPPLY_RUNS.items():
        t, v = read_trace(folder / f"supply_{label}.txt")
        height, _, _ = measure.pulse_peak(t, v, 2e-6, 5e-6, 12e-6)
        excursion = measure.largest_excursion(t, v, 17e-6, 20e-6, 30e-6)
        charge = excursion / (height / 2e-15)
        figures[f"{name}_e_per_mv"] = charge / ELECTRON / SUPPLY_STEP_MV
        figures[f"{name}_shaper_mv"] = excursion * 1e3
    return figures


def power(folder):
    """The deck prints power_mw itself; only its operating point is checked here."""
    return {}


BENCHES = {"power": power, "linearity": linearity, "csa_loop": csa_loop, "core_loop": csa_loop,
           "shaper_loop": shaper_loop, "reset_loop": reset_loop, "channel": channel,
           "supply": supply}


def run_post(program, table, argv, unchecked=()):
    """Print the figures of the bench argv[1] from its folder (argv[2], else $SIGNOFF_DIR,
    else the current folder); the benches in unchecked solve no operating point."""
    if len(argv) not in (2, 3) or argv[1] not in table:
        print(f"usage: python3 -m {program} {{{'|'.join(table)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv[1] not in unchecked:
            check_operating_point(folder)
        figures = table[argv[1]](folder)
    except (MeasureError, WaveformError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    return run_post("rowcharge.benches", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
