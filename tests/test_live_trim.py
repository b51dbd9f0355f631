"""Tests of the live trim bench's schedule, drives and replay."""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from rowcharge.trim import TrimError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("live_trim", ROOT / "benches" / "live_trim.py")
live_trim = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(live_trim)


def pwl_points(text):
    """(time in ns, value) pairs of a pwl written by the bench."""
    body = text[text.index("pwl(") + 4:text.rindex(")")].replace("\n+", " ")
    words = body.split()
    return [(int(words[at].rstrip("n")), words[at + 1]) for at in range(0, len(words), 2)]


def tau_model(taus):
    """A channel whose live time constants are given a code, and that records each sequence."""
    sequences = []

    def measure(sequence):
        sequences.append(list(sequence))
        return {code: taus(code) for code in sequence}

    return measure, sequences


def descending(code):
    return 10e-6 * 28 / (18 + code)


# Schedule

def test_schedule_holds_each_code_for_the_wait():
    print("scheduling codes 16 and 8 with a 2 ms wait")
    times, stop = live_trim.schedule([16, 8], 2e-3)
    (first, first_change, first_step), (second, second_change, second_step) = times
    assert (first, second) == (16, 8)
    assert first_change == pytest.approx(200e-6)
    assert first_step == pytest.approx(2.2e-3)
    assert second_change == pytest.approx(2.2e-3 + 71e-6)
    assert second_step - second_change == pytest.approx(2e-3)
    assert stop == pytest.approx(second_step + 62e-6)


@pytest.mark.parametrize("sequence", [[], [16, 16], [32], [-1]])
def test_bad_sequences_fail(sequence):
    print(f"refusing sequence {sequence}")
    with pytest.raises(TrimError):
        live_trim.schedule(sequence, 2e-3)


def test_wait_shorter_than_the_baseline_fails():
    print("refusing a 20 us wait")
    with pytest.raises(TrimError):
        live_trim.schedule([16], 20e-6)


# Pin drives

def test_pins_follow_the_codes_from_code_zero():
    print("pin currents for codes 16, 8, 12 from code 0")
    times, _ = live_trim.schedule([16, 8, 12], 1e-3)
    lines = live_trim.pin_sources(times).splitlines()
    sources = {line.split()[0]: pwl_points(line) for line in lines if line.startswith("istep")}
    assert sorted(sources) == [f"istep{bit}" for bit in range(5)]
    assert sources["istep0"] == [(0, "0")]
    changes = [live_trim.ns(change) for _, change, _ in times]
    assert sources["istep4"] == [(0, "0"), (changes[0], "0"), (changes[0] + 10, "{pin_current}"),
                                 (changes[1], "{pin_current}"), (changes[1] + 10, "0")]
    assert sources["istep3"] == [(0, "0"), (changes[1], "0"), (changes[1] + 10, "{pin_current}")]
    assert sources["istep2"] == [(0, "0"), (changes[2], "0"), (changes[2] + 10, "{pin_current}")]


def test_pins_fall_below_a_nonzero_start_code():
    print("pin currents for code 0 from code 31")
    times, _ = live_trim.schedule([0], 1e-3)
    lines = [line for line in live_trim.pin_sources(times, start=31).splitlines() if line.startswith("istep")]
    assert len(lines) == 5
    for line in lines:
        assert pwl_points(line)[-1] == (live_trim.ns(times[0][1]) + 10, "{-pin_current}")


# Test drive

def test_test_drive_steps_down_one_fc_a_code_on_a_50_ns_grid():
    print("TEST staircase for three codes")
    times, _ = live_trim.schedule([16, 8, 12], 1e-3)
    points = pwl_points(live_trim.test_drive(times))
    stamps = [time for time, _ in points]
    assert stamps == sorted(set(stamps))
    assert sorted({level for _, level in points}) == ["1.5900", "1.6100", "1.6300", "1.6500"]
    for index, (_, _, step) in enumerate(times):
        step_ns = live_trim.ns(step)
        before = {float(level) for time, level in points if step_ns - 30000 <= time <= step_ns}
        after = {float(level) for time, level in points if step_ns + 20 <= time <= step_ns + 60000}
        assert [*before, *after] == pytest.approx([1.65 - 0.02 * index, 1.63 - 0.02 * index])
        inside = [time for time in stamps if step_ns + 20 <= time <= step_ns + 60000]
        assert np.max(np.diff(inside)) == 50


# Decay reading

def test_each_code_gets_its_own_decay():
    print("reading 12 us and 8 us decays from one MON record on a mixed time base")
    times, stop = live_trim.schedule([4, 20], 1e-3)
    coarse = np.arange(0, stop, 20e-6)
    fine = [np.arange(step - 40e-6, step + 70e-6, 50e-9) for _, _, step in times]
    t = np.unique(np.concatenate([coarse, *fine, [stop]]))
    v = np.full(t.size, 1.2)
    for (_, _, step), tau in zip(times, (12e-6, 8e-6)):
        after = t >= step
        v[after] += 0.010 * np.exp(-(t[after] - step) / tau)
    taus = live_trim.decay_times(t, v, times)
    assert taus[4] == pytest.approx(12e-6, rel=0.01)
    assert taus[20] == pytest.approx(8e-6, rel=0.01)


def test_a_record_without_its_read_fails():
    print("refusing a MON record that stops before the second read")
    times, _ = live_trim.schedule([4, 20], 1e-3)
    step = times[0][2]
    t = np.arange(0, step + 80e-6, 50e-9)
    v = 1.2 + np.where(t >= step, 0.010 * np.exp(-(t - step) / 10e-6), 0)
    with pytest.raises(TrimError, match="code 20"):
        live_trim.decay_times(t, v, times)


# Replay

def test_replay_of_the_fresh_sequence_takes_one_round():
    print("replaying a sequence that the live search follows")
    measure, sequences = tau_model(descending)
    fresh = live_trim.search(descending)
    result = live_trim.replay(list(fresh.measured), measure, report=print)
    assert (result.code, result.rounds) == (fresh.code, 1)
    assert result.tau == pytest.approx(fresh.tau)
    assert sequences == [list(fresh.measured)]


def test_replay_plans_the_rest_where_the_search_leaves_the_sequence():
    print("replaying a sequence whose second code reads short live")
    measure, sequences = tau_model(lambda code: 9e-6 if code == 8 else descending(code))
    fresh = live_trim.search(descending)
    assert list(fresh.measured) == [16, 8, 12, 10, 9]
    result = live_trim.replay(list(fresh.measured), measure, report=print)
    assert sequences == [[16, 8, 12, 10, 9], [16, 8, 4, 6, 7]]
    assert (result.code, result.rounds, result.sequence) == (8, 2, [16, 8, 4, 6, 7])
    assert result.tau == pytest.approx(9e-6)


def test_replay_refuses_a_code_held_out_of_order():
    print("replaying a sequence that holds the right codes in the wrong order")
    measure, sequences = tau_model(descending)
    fresh = list(live_trim.search(descending).measured)
    swapped = [fresh[1], fresh[0]] + fresh[2:]
    result = live_trim.replay(swapped, measure, report=print)
    assert sequences == [swapped, fresh]
    assert (result.sequence, result.rounds) == (fresh, 2)


def test_plan_follows_the_readings_then_the_law():
    print("planning a search from the readings of codes 16 and 8")
    taus = {16: descending(16), 8: descending(8)}
    assert live_trim.planned_sequence([16, 8], taus) == [16, 8, 12, 10, 9]


def test_plan_leaves_a_reading_held_out_of_order():
    print("planning from a short code 8 that stands out of order, where the law keeps 8")
    taus = {16: 9e-6, 8: 9.5e-6}
    assert live_trim.planned_sequence([16], taus) == [16, 8, 12, 10, 9]
    assert live_trim.planned_sequence([16, 8], taus)[:3] == [16, 8, 4]


def test_plan_needs_a_reading():
    print("refusing to plan from no readings")
    with pytest.raises(TrimError):
        live_trim.planned_sequence([], {})


def test_replay_gives_up_after_its_rounds():
    print("replaying with one round and a divergent channel")
    measure, _ = tau_model(lambda code: 20e-6 if code == 8 else descending(code))
    with pytest.raises(TrimError, match="rounds"):
        live_trim.replay([16, 8, 4, 2, 1], measure, rounds=1, report=print)


def test_replay_reports_a_target_beyond_the_dac():
    print("replaying a channel that is short at every code")
    measure, _ = tau_model(lambda code: 5e-6)
    result = live_trim.replay([16, 8, 4, 2, 1, 0], measure, report=print)
    assert result.code == 0
    assert re.search("shorter than the target", result.out_of_range)
