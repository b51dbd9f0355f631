"""Tests of the trim fit and search."""

import numpy as np
import pytest

from rowcharge.model.noisy_trim import low_passed_noise
from rowcharge.trim import (DecayWindow, OutOfRange, TrimError, decay_tau, fit_tau, predicted_code, search,
                            trim_from_nominal)
from rowcharge.waveform import WaveformError

STEP_PERIOD = 100e-6
# Base of the DAC: Ik = Iu (BASE + code)
BASE = 18

SAMPLE = 50e-9


def decay_train(tau, count, amplitude=0.010, noise_rms=0.0, seed=1):
    """MON with count test steps, each decaying with tau, plus noise low-passed by tau."""
    t = np.arange(round((count * STEP_PERIOD + 40e-6) / SAMPLE)) * SAMPLE
    starts = [round((40e-6 + k * STEP_PERIOD) / SAMPLE) for k in range(count)]
    v = np.full(t.size, 1.2)
    for start in starts:
        v[start:] += amplitude * np.exp(-(t[start:] - t[start]) / tau)
    if noise_rms:
        v += low_passed_noise(t.size, noise_rms, tau, np.random.default_rng(seed))
    return t, v, [t[start] for start in starts]


def test_clean_decay_gives_its_tau():
    print("fitting a clean 9.3 us decay")
    t, v, steps = decay_train(9.3e-6, 1)
    assert decay_tau(t, v, steps) == pytest.approx(9.3e-6, rel=0.005)


def test_clean_decay_tells_apart_double_tau():
    t, v, steps = decay_train(20e-6, 1)
    assert decay_tau(t, v, steps) == pytest.approx(20e-6, rel=0.005)


# Shot noise of 1 nA on 100 fF with a 10 us decay leaves 0.28 mV rms on CSA_OUT, and
# all current noise at IN (about 2.8 nA) 0.47 mV; a 1 fC step is 10 mV.
SEEDS = range(1, 9)


@pytest.mark.xfail(strict=True, reason="listed miss: 25 decays leave up to 2% error at 1 nA over eight seeds")
def test_noisy_decay_averaged_over_25():
    print("fitting 25 noisy 10 us decays, eight seeds")
    errors = [decay_tau(*decay_train(10e-6, 25, noise_rms=0.28e-3, seed=seed)) / 10e-6 - 1 for seed in SEEDS]
    assert max(abs(error) for error in errors) < 0.015


def test_noise_averages_down_with_decays():
    def spread(count):
        return np.std([decay_tau(*decay_train(10e-6, count, noise_rms=0.47e-3, seed=seed)) for seed in SEEDS])
    assert spread(100) < spread(10)


def noisy_part(best_code, decays, seed):
    """A part whose best code is best_code, measured through noisy decays."""
    rng = np.random.default_rng(seed)
    scale = 10e-6 * (BASE + best_code)

    def measure(code):
        t, v, steps = decay_train(scale / (BASE + code), decays, noise_rms=0.47e-3, seed=int(rng.integers(1 << 30)))
        return decay_tau(t, v, steps)

    return measure


def test_noisy_search_with_100_decays_stays_in_limit():
    # code 16 of this part is 10.59 us, where a noisy read below 10 us clears bit 4
    print("trimming a part whose best code is 18 with 100 noisy decays, six seeds")
    for seed in range(6):
        result = search(noisy_part(18, 100, seed))
        true_tau = 10e-6 * (BASE + 18) / (BASE + result.code)
        print(f"  seed {seed}: code {result.code}, true tau {true_tau * 1e6:.2f} us")
        assert 9.4e-6 <= true_tau <= 10.6e-6


def test_steps_are_averaged_not_taken_from_first():
    t, v, steps = decay_train(10e-6, 3)
    t2, v2, _ = decay_train(5e-6, 3)
    later = t >= steps[1] - 30e-6
    v[later] = v2[later]
    mixed = decay_tau(t, v, steps)
    assert 5e-6 < mixed < 10e-6


def test_rising_signal_fails():
    t = np.arange(0, 200e-6, SAMPLE)
    v = 1.0 + 0.01 * (1 - np.exp(-np.clip(t - 40e-6, 0, None) / 10e-6))
    with pytest.raises(TrimError):
        decay_tau(t, v, [40e-6])


@pytest.mark.parametrize("case", ["empty", "nan", "short", "no_steps", "step_late"])
def test_bad_waveform_fails(case):
    t, v, steps = decay_train(10e-6, 1)
    if case == "empty":
        t, v = np.array([]), np.array([])
    elif case == "nan":
        v[100] = np.nan
    elif case == "short":
        t, v = t[:3], v[:3]
    elif case == "no_steps":
        steps = []
    elif case == "step_late":
        steps = [t[-1] - 10e-6]
    with pytest.raises((TrimError, WaveformError)):
        decay_tau(t, v, steps)


def test_flat_record_fails():
    with pytest.raises(TrimError):
        fit_tau(np.arange(100) * 1e-7, np.zeros(100), DecayWindow())


def model_tau(best_code):
    """A part whose best code is best_code: tau falls as 1/(BASE + code), as Ik does."""
    return lambda code: 10e-6 * ((BASE + best_code) / (BASE + code))


@pytest.mark.parametrize("best", [0, 1, 12, 30, 31])
def test_search_lands_on_best_code(best):
    print(f"searching a part whose best code is {best}")
    result = search(model_tau(best))
    assert result.code == best
    assert result.tau == pytest.approx(10e-6)


def test_search_takes_better_of_last_two():
    # tau(13) is 10.1 us and tau(14) 9.79 us, so 13 is kept although 14 is below target
    scale = 10.1e-6 * (BASE + 13)
    result = search(lambda code: scale / (BASE + code))
    assert result.code == 13
    assert len(result.measured) <= 6


def test_search_refuses_bad_measure():
    with pytest.raises(TrimError):
        search(lambda code: float("nan"))
    with pytest.raises(TrimError):
        search(lambda code: -1.0)


@pytest.mark.parametrize("best, end", [(33.5, 31), (-1.5, 0)])
def test_search_reports_part_beyond_range(best, end):
    print(f"searching a part whose best code would be {best}")
    with pytest.raises(OutOfRange) as caught:
        search(model_tau(best))
    assert caught.value.result.code == end
    assert end in caught.value.result.measured


def test_search_keeps_end_code_inside_range():
    # tau(31) is 9.9 us: inside the range, so code 31 is a good trim
    result = search(model_tau(30.6))
    assert result.code == 31


def test_prediction_known_answer():
    # 12.5 us at code 12 with a base of 18 gives 10 us at code 19.5, rounded to 20
    assert predicted_code(12.5e-6) == 20
    assert predicted_code(8.0e-6) == 6
    assert predicted_code(30e-6) == 31
    assert predicted_code(3e-6) == 0


@pytest.mark.parametrize("value", [float("nan"), 0.0, -1e-6])
def test_prediction_refuses_bad_tau(value):
    with pytest.raises(TrimError):
        predicted_code(value)


@pytest.mark.parametrize("best", [0, 5, 12, 20, 31])
def test_trim_from_nominal_takes_three_decays(best):
    print(f"trimming from code 12 a part whose best code is {best}")
    result = trim_from_nominal(model_tau(best))
    assert result.code == best
    assert len(result.measured) <= 3


@pytest.mark.parametrize("scale, best", [(10.1e-6 * (BASE + 13), 13), (9.8e-6 * (BASE + 13), 12)])
def test_trim_from_nominal_takes_nearer_of_bracket(scale, best):
    result = trim_from_nominal(lambda code: scale / (BASE + code))
    assert result.code == best
    assert result.code == search(lambda code: scale / (BASE + code)).code


@pytest.mark.parametrize("true_base, best", [(5, 25), (40, 5)])
def test_trim_from_nominal_walks_when_prediction_misses(true_base, best):
    # A DAC whose base is not the assumed one: the prediction misses and the walk finds the bracket
    def part(code):
        return 10e-6 * (true_base + best) / (true_base + code)
    result = trim_from_nominal(part)
    assert result.code == best
    assert len(result.measured) > 3
    assert result.code == search(part).code


@pytest.mark.parametrize("best, end", [(33.5, 31), (-1.5, 0)])
def test_trim_from_nominal_reports_part_beyond_range(best, end):
    with pytest.raises(OutOfRange) as caught:
        trim_from_nominal(model_tau(best))
    assert caught.value.result.code == end


def test_trim_from_nominal_refuses_bad_measure():
    with pytest.raises(TrimError):
        trim_from_nominal(lambda code: float("nan"))
    with pytest.raises(TrimError):
        trim_from_nominal(lambda code: 1e-6 * code - 5e-6 if code != 12 else 10e-6)
