"""Tests of the bench figures read from deck outputs."""

import numpy as np
import pytest

from rowcharge import benches
from rowcharge.measure import MeasureError
from rowcharge.waveform import WaveformError


def write_log(folder, text="op_balance_mv = 0.29\nNote: Simulation executed from .control section\n"):
    (folder / "run.log").write_text(text)


def test_balanced_operating_point_passes(tmp_path):
    write_log(tmp_path)
    benches.check_operating_point(tmp_path)


def test_fallback_in_a_retried_probe_passes(tmp_path):
    write_log(tmp_path, "Note: Transient op started\nop_balance_mv = 0.3\n")
    benches.check_operating_point(tmp_path)


@pytest.mark.parametrize("text", [
    "op_balance_mv = 0.3\nWarning: source stepping failed\nNote: Transient op started\n",  # in the analysis
    "Note: Transient op started\nop_balance_mv = 1519.7\n",  # CSA_OUT on a rail
    "op_balance_mv = nan\n",
    "op_balance_mv = many\n",
    "Note: Simulation executed from .control section\n",  # no balance printed
    "op_balance_mv = \nDoing analysis at TEMP = 0.000000\n",  # every op failed, nothing to print
])
def test_unusable_operating_point_fails(tmp_path, text):
    write_log(tmp_path, text)
    with pytest.raises(MeasureError):
        benches.check_operating_point(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(WaveformError):
        benches.check_operating_point(tmp_path)


def test_channel_counts_a_missed_burst_event(tmp_path):
    t = np.arange(0, 380e-6, 10e-9)
    shaper = 1.4 + 0.12 * np.exp(-((t - 6e-6) / 0.6e-6) ** 2)
    np.savetxt(tmp_path / "channel_calibration.txt", np.column_stack([t, shaper]))
    hit = np.zeros(t.size)
    for start, charge in benches.CHANNEL_EVENTS:
        if charge > benches.CHANNEL_THRESHOLD_FC and start != 250:
            hit[(t > start * 1e-6 + 0.8e-6) & (t < start * 1e-6 + 1.5e-6)] = 3.3
    quiet = 1.4 + 0.5e-3 * np.random.default_rng(3).standard_normal(t.size)
    np.savetxt(tmp_path / "channel_train.txt", np.column_stack([t, hit, t, quiet]))
    np.savetxt(tmp_path / "channel_train_still.txt", np.column_stack([t, np.full(t.size, 1.4)]))
    np.savetxt(tmp_path / "channel_shot_noise.txt", np.column_stack(flat_density(0.5e-3)))
    figures = benches.channel(tmp_path)
    assert figures["missed"] == 1
    assert figures["extra"] == 0
    assert figures["noise_ratio"] == pytest.approx(1.0, abs=0.05)
    assert figures["peaking_ns"] == pytest.approx(1000, abs=15)


def test_channel_refuses_flat_hit(tmp_path):
    t = np.arange(0, 380e-6, 10e-9)
    np.savetxt(tmp_path / "channel_calibration.txt", np.column_stack([t, 1.4 + 0.1 * np.exp(-((t - 6e-6) / 1e-6) ** 2)]))
    np.savetxt(tmp_path / "channel_train.txt", np.column_stack([t, np.zeros(t.size), t, np.full(t.size, 1.4)]))
    with pytest.raises(MeasureError):
        benches.channel(tmp_path)


def quiet_train(rms, seed=7):
    """A train's SHAPER_OUT with white noise of the given rms, a slow pulse tail and a
    9 mV dip after the burst, and the same train without the noise."""
    generator = np.random.default_rng(seed)
    t = np.arange(0, 380e-6, 20e-9)
    still = 1.4 + 0.002 * np.exp(-t / 50e-6) - 0.009 * np.exp(-((t - 375e-6) / 4e-6) ** 2)
    return t, still + rms * generator.standard_normal(t.size), still


def flat_density(rms):
    frequency = np.linspace(100, 1e6, 400)
    return frequency, np.full(frequency.size, rms / np.sqrt(frequency[-1] - frequency[0]))


def test_train_noise_agrees_with_its_density():
    print("0.54 mV of noise on a train with tails and a 9 mV dip, against 0.54 mV from .noise")
    t, shaper, still = quiet_train(0.54e-3)
    figures = benches.train_noise(t, shaper, t, still, *flat_density(0.54e-3))
    assert figures["noise_ratio"] == pytest.approx(1.0, abs=0.03)
    assert figures["train_noise_mv"] == pytest.approx(0.54, rel=0.03)


def test_train_noise_takes_the_still_train_on_its_own_time_axis():
    t, shaper, still = quiet_train(0.54e-3)
    coarse = t[::3]
    figures = benches.train_noise(t, shaper, coarse, still[::3], *flat_density(0.54e-3))
    assert figures["noise_ratio"] == pytest.approx(1.0, abs=0.05)


def test_train_noise_counts_the_dip_when_the_still_train_lacks_it():
    print("a still train without the dip leaves it in the difference, which reads as excess noise")
    t, shaper, still = quiet_train(0.54e-3)
    flat = 1.4 + 0.002 * np.exp(-t / 50e-6)
    with pytest.raises(MeasureError):
        benches.train_noise(t, shaper, t, flat, *flat_density(0.54e-3))


@pytest.mark.parametrize("live, expected", [(0.15e-3, 0.54e-3), (0.54e-3, 0.15e-3), (1.08e-3, 0.54e-3),
                                            (0.54e-3, 1.08e-3)])
def test_train_noise_refuses_frozen_or_doubled_noise(live, expected):
    t, shaper, still = quiet_train(live)
    with pytest.raises(MeasureError):
        benches.train_noise(t, shaper, t, still, *flat_density(expected))


def test_train_noise_refuses_a_still_train_equal_to_the_noisy_one():
    t, shaper, _ = quiet_train(0.54e-3)
    with pytest.raises(MeasureError):
        benches.train_noise(t, shaper, t, shaper, *flat_density(0.54e-3))


@pytest.mark.parametrize("cut", [slice(0, 1), slice(0, 9000), slice(None, None, -1)])
def test_train_noise_refuses_a_short_or_garbled_still_train(cut):
    t, shaper, still = quiet_train(0.54e-3)
    with pytest.raises(MeasureError):
        benches.train_noise(t, shaper, t[cut], still[cut], *flat_density(0.54e-3))


def test_train_noise_refuses_silent_density():
    t, shaper, still = quiet_train(0.54e-3)
    frequency = np.linspace(100, 1e6, 400)
    with pytest.raises(MeasureError):
        benches.train_noise(t, shaper, t, still, frequency, np.zeros(frequency.size))


def test_channel_refuses_missing_still_train(tmp_path):
    t = np.arange(0, 380e-6, 10e-9)
    np.savetxt(tmp_path / "channel_calibration.txt", np.column_stack([t, 1.4 + 0.1 * np.exp(-((t - 6e-6) / 1e-6) ** 2)]))
    hit = np.where((t % 30e-6) < 1e-6, 3.3, 0.0)
    np.savetxt(tmp_path / "channel_train.txt", np.column_stack([t, hit, t, np.full(t.size, 1.4)]))
    np.savetxt(tmp_path / "channel_shot_noise.txt", np.column_stack(flat_density(0.5e-3)))
    with pytest.raises(WaveformError):
        benches.channel(tmp_path)


def test_channel_refuses_missing_shot_noise_file(tmp_path):
    t = np.arange(0, 380e-6, 10e-9)
    np.savetxt(tmp_path / "channel_calibration.txt", np.column_stack([t, 1.4 + 0.1 * np.exp(-((t - 6e-6) / 1e-6) ** 2)]))
    hit = np.where((t % 30e-6) < 1e-6, 3.3, 0.0)
    np.savetxt(tmp_path / "channel_train.txt", np.column_stack([t, hit, t, np.full(t.size, 1.4)]))
    with pytest.raises(WaveformError):
        benches.channel(tmp_path)


def write_supply_run(folder, label, gain_mv_per_fc, step_lobes):
    """A 2 fC pulse at 5 us and, from 20 us, the given (time, height in V) lobes."""
    t = np.arange(0, 30e-6, 10e-9)
    v = 1.4 + 2 * gain_mv_per_fc * 1e-3 * np.exp(-((t - 6e-6) / 0.6e-6) ** 2)
    for centre, height in step_lobes:
        v += height * np.exp(-((t - centre) / 0.5e-6) ** 2)
    np.savetxt(folder / f"supply_{label}.txt", np.column_stack([t, v]))


def write_supply_folder(folder, vss=((21e-6, 0.04),), vdd=((21e-6, 2e-3),), vss_step=((21e-6, -1e-3),)):
    for label, lobes in (("vss", vss), ("vdd", vdd), ("vss_step", vss_step)):
        write_supply_run(folder, label, 40.0, lobes)


def test_supply_reads_known_charge(tmp_path):
    # 2 mV at 40 mV/fC is 0.05 fC, 312.1 e, over the 10 mV step
    write_supply_folder(tmp_path)
    figures = benches.supply(tmp_path)
    assert figures["vdd_return_e_per_mv"] == pytest.approx(31.21, rel=0.01)
    assert figures["vss_return_e_per_mv"] == pytest.approx(624.2, rel=0.01)
    assert figures["vss_step_e_per_mv"] == pytest.approx(-15.60, rel=0.01)
    assert figures["vdd_return_shaper_mv"] == pytest.approx(2.0, rel=0.01)


def test_supply_takes_each_run_gain(tmp_path):
    write_supply_folder(tmp_path)
    write_supply_run(tmp_path, "vdd", 20.0, ((21e-6, 2e-3),))
    assert benches.supply(tmp_path)["vdd_return_e_per_mv"] == pytest.approx(62.42, rel=0.01)


@pytest.mark.parametrize("lobes, expected", [
    (((21e-6, 2e-3), (24e-6, -3e-3)), -46.82),
    (((21e-6, -3e-3), (24e-6, 2e-3)), -46.82),
    (((21e-6, 3e-3), (24e-6, -2e-3)), 46.82),
    (((21e-6, -2e-3), (24e-6, 3e-3)), 46.82),
])
def test_supply_keeps_the_larger_lobe_with_its_sign(tmp_path, lobes, expected):
    write_supply_folder(tmp_path, vdd=lobes)
    assert benches.supply(tmp_path)["vdd_return_e_per_mv"] == pytest.approx(expected, rel=0.01)


def test_supply_refuses_a_missing_run(tmp_path):
    write_supply_folder(tmp_path)
    (tmp_path / "supply_vss_step.txt").unlink()
    with pytest.raises(WaveformError):
        benches.supply(tmp_path)


@pytest.mark.parametrize("text", ["", "0 1.4\n", "0 1.4\n1e-8 nan\n", "0 1.4\n1e-8 volts\n", "0 1.4 2\n1e-8 1.4 2\n"])
def test_supply_refuses_a_garbled_run(tmp_path, text):
    write_supply_folder(tmp_path)
    (tmp_path / "supply_vdd.txt").write_text(text)
    with pytest.raises(WaveformError):
        benches.supply(tmp_path)


def test_supply_refuses_a_run_without_its_pulse(tmp_path):
    write_supply_folder(tmp_path)
    t = np.arange(0, 30e-6, 10e-9)
    np.savetxt(tmp_path / "supply_vss_step.txt", np.column_stack([t, np.full(t.size, 1.4)]))
    with pytest.raises(MeasureError):
        benches.supply(tmp_path)


def test_supply_refuses_a_run_that_stops_before_the_step(tmp_path):
    write_supply_folder(tmp_path)
    t = np.arange(0, 19e-6, 10e-9)
    v = 1.4 + 0.08 * np.exp(-((t - 6e-6) / 0.6e-6) ** 2)
    np.savetxt(tmp_path / "supply_vdd.txt", np.column_stack([t, v]))
    with pytest.raises(MeasureError):
        benches.supply(tmp_path)
