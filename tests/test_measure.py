"""Tests of the figures taken from waveforms."""

import math

import numpy as np
import pytest

from rowcharge import measure
from rowcharge.measure import MeasureError
from rowcharge.waveform import WaveformError, read_trace, read_traces


def crrc2(t, start, tau, height):
    """CR-RC^2 pulse of a given peak height, starting at start."""
    x = np.clip(t - start, 0, None) / tau
    return height * (x / 2) ** 2 * np.exp(2 - x)


def test_pulse_peak_known_answer():
    t = np.linspace(0, 5e-6, 5001)
    v = 1.4 + crrc2(t, 1e-6, 0.45e-6, 0.3)
    height, peak_t, base = measure.pulse_peak(t, v, 0, 1e-6, 5e-6)
    assert height == pytest.approx(0.3, rel=1e-3)
    assert peak_t == pytest.approx(1.9e-6, abs=5e-9)
    assert base == pytest.approx(1.4)


def test_pulse_peak_refuses_negative_pulse():
    t = np.linspace(0, 5e-6, 501)
    with pytest.raises(MeasureError):
        measure.pulse_peak(t, 1.4 - crrc2(t, 1e-6, 0.45e-6, 0.3), 0, 1e-6, 5e-6)


def test_gain_error_known_answer():
    charges = [1, 2, 4, 8, 15]
    peaks = [0.040 * q for q in charges]
    peaks[0] *= 1.02
    error, gain = measure.gain_error_pct(charges, peaks)
    assert gain == pytest.approx(0.040, rel=1e-3)
    assert error == pytest.approx(2.0, abs=0.05)


def test_gain_error_sign_does_not_matter():
    low = measure.gain_error_pct([1, 15], [0.98 * 0.04, 15 * 0.04])[0]
    high = measure.gain_error_pct([1, 15], [1.02 * 0.04, 15 * 0.04])[0]
    assert low == pytest.approx(high, rel=0.01)
    assert low > 1.5


@pytest.mark.parametrize("charges, peaks", [([], []), ([1, 2], [0.1]), ([1, 2], [0.1, -0.2])])
def test_gain_error_bad_input(charges, peaks):
    with pytest.raises(MeasureError):
        measure.gain_error_pct(charges, peaks)


def test_largest_shift_both_orders():
    assert measure.largest_shift([1.402, 1.395], 1.400) == pytest.approx(0.005)
    assert measure.largest_shift([1.395, 1.402], 1.400) == pytest.approx(0.005)
    with pytest.raises(MeasureError):
        measure.largest_shift([], 1.4)
    with pytest.raises(MeasureError):
        measure.largest_shift([float("nan")], 1.4)


def test_enc_known_answer():
    # 1 uV/sqrt(Hz) flat to 1 MHz is 1 mV rms; at 10 uV per electron that is 100 e
    frequency = np.linspace(0, 1e6, 1001)
    enc, rms = measure.enc_electrons(frequency, np.full(frequency.size, 1e-6), 10e-6)
    assert rms == pytest.approx(1e-3, rel=1e-6)
    assert enc == pytest.approx(100, rel=1e-6)


@pytest.mark.parametrize("case", ["short", "negative", "gain"])
def test_enc_bad_input(case):
    frequency = np.linspace(1, 1e6, 100)
    density = np.full(100, 1e-6)
    gain = 1e-5
    if case == "short":
        frequency, density = frequency[:3], density[:3]
    elif case == "negative":
        density[5] = -1
    else:
        gain = 0
    with pytest.raises(MeasureError):
        measure.enc_electrons(frequency, density, gain)


def injections(frequency, forward, load, source):
    """Tian's two runs on a loop: amplifier -forward(s) * v(load node) behind source impedance,
    load impedance to ground at the load node."""
    # voltage run: va - vb = 1, va = -A vb - Zs i, vb = Zl i
    i1 = 1 / (-(forward + 1) * load - source)
    v1 = load * i1
    # current run: va = vb, vb = Zl (i + 1), va = -A vb - Zs i
    i2 = -(1 + forward) * load / ((1 + forward) * load + source)
    v2 = load * (i2 + 1)
    return (v1, i1), (v2, i2)


def test_tian_single_pole_known_margin():
    frequency = np.logspace(3, 9, 601)
    s = 2j * np.pi * frequency
    forward = 1000 / (1 + s / (2 * np.pi * 1e5))
    load = np.full(frequency.size, 20e3 + 0j)
    voltage_run, current_run = injections(frequency, forward * 0.5, load, 1e3)
    gain = measure.tian_loop_gain(voltage_run, current_run)
    expected = forward * 0.5 * load / (load + 1e3)
    assert np.allclose(gain, expected, rtol=1e-9)
    margin, crossover = measure.phase_margin(frequency, gain)
    assert margin == pytest.approx(90, abs=0.5)
    assert crossover == pytest.approx(47.6e6, rel=0.02)


def test_phase_margin_two_poles():
    frequency = np.logspace(3, 10, 2001)
    s = 2j * np.pi * frequency
    gain = 1e4 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 10e6)))
    margin, crossover = measure.phase_margin(frequency, gain)
    # unity near 7.86 MHz, where the second pole adds 38.2 degrees
    assert margin == pytest.approx(51.8, abs=0.5)
    assert crossover == pytest.approx(7.86e6, rel=0.02)


def test_positive_feedback_gives_no_margin():
    frequency = np.logspace(3, 9, 601)
    gain = -100 / (1 + 2j * np.pi * frequency / 1e5)
    margin, _ = measure.phase_margin(frequency, gain)
    assert margin < 0 or margin > 179


def test_phase_margin_bad_input():
    frequency = np.logspace(3, 9, 10)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, np.full(10, 0.5))
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, np.full(10, 5.0))
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency[::-1], np.full(10, 5.0))


def step_decay(t):
    """CSA_OUT after 15 fC: a 200 ns rise to 150 mV, then a 10 us decay."""
    rise = np.clip((t - 10e-6) / 0.2e-6, 0, 1)
    return 1.0 + 0.15 * rise * np.exp(-np.clip(t - 10.2e-6, 0, None) / 10e-6)


def test_undershoot_known_answer():
    t = np.linspace(0, 300e-6, 30001)
    v = step_decay(t)
    v = v - 0.012 * ((t > 60e-6) & (t < 100e-6))
    pct, height = measure.undershoot_pct(t, v, 0, 10e-6, 300e-6)
    assert height == pytest.approx(0.15, rel=0.01)
    assert pct == pytest.approx(8.0, rel=0.01)


def test_undershoot_none():
    t = np.linspace(0, 300e-6, 30001)
    v = step_decay(t)
    assert measure.undershoot_pct(t, v, 0, 10e-6, 300e-6)[0] == pytest.approx(0, abs=1e-6)


def test_rising_edges():
    t = np.linspace(0, 10, 1001)
    v = 3.3 * (((t > 2) & (t < 3)) | (t > 7))
    edges = measure.rising_edges(t, v, 1.65)
    assert edges == pytest.approx([2.005, 7.005], abs=0.01)


def test_hit_errors_counts_missed_and_extra():
    events = [(10, False), (20, True), (30, True), (40, True)]
    assert measure.hit_errors(events, [21, 31, 41], 3) == (0, 0)
    assert measure.hit_errors(events, [11, 21, 31, 41], 3) == (0, 1)
    assert measure.hit_errors(events, [21, 41], 3) == (1, 0)
    assert measure.hit_errors(events, [21, 22, 41], 3) == (1, 1)
    assert measure.hit_errors(events, [], 3) == (3, 0)
    with pytest.raises(MeasureError):
        measure.hit_errors(events, [], 0)


def test_read_trace(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 1.0\n 1e-6 1.5\n 2e-6 1.2\n")
    t, v = read_trace(path)
    assert list(v) == [1.0, 1.5, 1.2]


@pytest.mark.parametrize("text", ["", "0 1\n", "0 1\n1e-6 x\n", "0 1\n1e-6 2 3\n", "0 1\n0 2\n", "0 1\n1 nan\n"])
def test_read_trace_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_trace(path)


def test_read_trace_missing(tmp_path):
    with pytest.raises(WaveformError):
        read_trace(tmp_path / "none.txt")


def test_read_traces_other_scale(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1 1 2 2\n")
    with pytest.raises(WaveformError):
        read_traces(path, 2)


def test_largest_excursion_keeps_its_sign():
    print("taking the largest excursion of a dip and of a bump")
    t = np.linspace(0, 10e-6, 1001)
    base = np.full(t.size, 1.4)
    bump = base + 0.05 * np.exp(-((t - 6e-6) / 0.5e-6) ** 2) - 0.02 * np.exp(-((t - 8e-6) / 0.5e-6) ** 2)
    assert measure.largest_excursion(t, bump, 0, 4e-6, 10e-6) == pytest.approx(0.05, rel=1e-3)
    dip = base - 0.05 * np.exp(-((t - 6e-6) / 0.5e-6) ** 2) + 0.02 * np.exp(-((t - 8e-6) / 0.5e-6) ** 2)
    assert measure.largest_excursion(t, dip, 0, 4e-6, 10e-6) == pytest.approx(-0.05, rel=1e-3)


def test_largest_excursion_refuses_empty_window():
    t = np.linspace(0, 10e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.largest_excursion(t, np.ones(11), 0, 4e-6, 4.1e-6)


def test_spectrum_rms_known_answer():
    frequency = np.linspace(1e3, 1e6 + 1e3, 101)
    density = np.full(frequency.size, 20e-9)
    assert measure.spectrum_rms(frequency, density) == pytest.approx(20e-9 * 1e3, rel=1e-6)


@pytest.mark.parametrize("frequency, density", [
    (np.linspace(1, 10, 5), np.ones(5)),  # too few points
    (np.linspace(10, 1, 20), np.ones(20)),  # falling
    (np.linspace(1, 10, 20), -np.ones(20)),  # negative
    (np.linspace(1, 10, 20), np.full(20, np.nan)),
    (np.linspace(1, 10, 20), np.ones(19)),  # one density short
])
def test_spectrum_rms_refuses_garbled_input(frequency, density):
    with pytest.raises(MeasureError):
        measure.spectrum_rms(frequency, density)


def test_window_rms_known_answer():
    t = np.linspace(0, 100e-6, 100001)
    v = 0.5e-3 * math.sqrt(2) * np.sin(2 * math.pi * 1e6 * t)
    rms = measure.window_rms(t, v, [(10e-6, 30e-6), (50e-6, 90e-6)])
    assert rms == pytest.approx(0.5e-3, rel=0.01)


def test_window_rms_keeps_slow_noise_and_offset():
    print("a 20 kHz swing and a 0.3 mV offset are noise here and must stay in the figure")
    t = np.linspace(0, 100e-6, 100001)
    v = 0.3e-3 + 0.5e-3 * math.sqrt(2) * np.sin(2 * math.pi * 20e3 * t)
    rms = measure.window_rms(t, v, [(0, 50e-6), (50e-6, 100e-6)])
    assert rms == pytest.approx(math.sqrt(0.3e-3 ** 2 + 0.5e-3 ** 2), rel=0.02)


def test_window_rms_pools_windows_by_length():
    t = np.linspace(0, 40e-6, 40001)
    v = np.where(t < 10e-6, 1e-3, 2e-3) * math.sqrt(2) * np.sin(2 * math.pi * 2e6 * t)
    rms = measure.window_rms(t, v, [(0, 10e-6), (10e-6, 40e-6)])
    assert rms == pytest.approx(math.sqrt((1e-6 * 10 + 4e-6 * 30) / 40), rel=0.02)
    reverse = measure.window_rms(t, v, [(10e-6, 40e-6), (0, 10e-6)])
    assert reverse == pytest.approx(rms, rel=1e-9)


@pytest.mark.parametrize("windows", [[], [(0, 1e-9)], [(50e-6, 60e-6)]])
def test_window_rms_refuses_missing_windows(windows):
    t = np.linspace(0, 40e-6, 4001)
    with pytest.raises(MeasureError):
        measure.window_rms(t, np.zeros(t.size), windows)


def test_window_rms_refuses_garbled_waveform():
    t = np.linspace(0, 40e-6, 4001)
    v = np.zeros(t.size)
    v[100] = np.nan
    with pytest.raises(MeasureError):
        measure.window_rms(t, v, [(0, 20e-6)])
    with pytest.raises(MeasureError):
        measure.window_rms(t, v[:-1], [(0, 20e-6)])
