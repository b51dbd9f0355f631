"""Crossing decks and their figures"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

DECK = """small bench
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/cell.spice
.param vdd=3.3 cdet=3p
.temp 27
vdd vdd 0 {vdd}
.control
set num_threads=1
op
.endc
.end
"""

FAST_HOT = next(c for c in crossings.CROSSINGS if c.name == "fast_hot")


@pytest.fixture
def netlists(tmp_path):
    folder = tmp_path / "netlist"
    folder.mkdir()
    (folder / "cell.spice").write_text(".subckt cell a b\n.ends\n")
    return folder


def test_deck_takes_the_crossing(tmp_path, netlists):
    print("deck at fast_hot: libraries, supply, temperature, includes")
    deck = crossings.crossing_deck(DECK, FAST_HOT, tmp_path / "models", netlists)
    lines = deck.splitlines()
    assert lines[0] == "small bench"
    assert lines[1] == ".temp 70"
    assert f".lib {tmp_path / 'models' / 'cornerMOShv.lib'} mos_ff" in lines
    assert f".lib {tmp_path / 'models' / 'cornerRES.lib'} res_bcs" in lines
    assert f".lib {tmp_path / 'models' / 'cornerCAP.lib'} cap_bcs" in lines
    assert f".include {netlists / 'cell.spice'}" in lines
    assert ".param vdd=3 cdet=3p" in lines
    assert ".temp 27" not in lines
    assert "mos_tt" not in deck


@pytest.mark.parametrize("change, message", [
    (lambda deck: deck.replace(".lib cornerCAP.lib cap_typ\n", ""), "cornerCAP"),
    (lambda deck: deck.replace("set num_threads=1\n", ""), "num_threads"),
    (lambda deck: deck.replace(".param vdd=3.3 cdet=3p\n", ".param cdet=3p\n"), "vdd"),
    (lambda deck: deck.replace("cell.spice", "other.spice"), "missing"),
    (lambda deck: deck.replace("cornerRES.lib", "cornerXYZ.lib"), "unknown library"),
    (lambda deck: "* comment first\n" + deck, "title"),
])
def test_deck_refuses_what_it_cannot_set(tmp_path, netlists, change, message):
    print(f"deck refused: {message}")
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.crossing_deck(change(DECK), FAST_HOT, tmp_path / "models", netlists)


def test_figures_are_read_by_name():
    print("figures read by exact name")
    text = "pm_deg_cdet0 = 69.59\npm_deg_cdet10 = 88.7\nfc                  =  1.6e+07\n"
    values, problems = crossings.read_figures(text, ["pm_deg_cdet0", "pm_deg_cdet10"])
    assert values == {"pm_deg_cdet0": pytest.approx(69.59), "pm_deg_cdet10": pytest.approx(88.7)}
    assert problems == []


@pytest.mark.parametrize("text, problem", [
    ("tau_us_code12 = 9.8\n", "tau_us_code0 was not printed"),
    ("tau_us_code0 = \ntau_us_code12 = 9.8\n", "not a number"),
    ("tau_us_code0 = nan\ntau_us_code12 = 9.8\n", "not finite"),
    ("tau_us_code0 = 15\ntau_us_code0 = 16\ntau_us_code12 = 9.8\n", "printed 2 times"),
])
def test_missing_or_garbled_figures_fail(text, problem):
    print(f"garbled figures: {problem}")
    values, problems = crossings.read_figures(text, ["tau_us_code0", "tau_us_code12"])
    assert any(problem in entry for entry in problems)
    assert "tau_us_code0" not in values


def test_fallback_counts_only_outside_the_search():
    print("transient fallback and failed measures inside and outside the op search")
    inside = "op_search_begin\nNote: Transient op started\n meas dc s_zero when v(x)=1 cross=2 failed!\nop_search_end\n"
    assert crossings.run_problems(inside, 0) == []
    outside = inside + "Note: Transient op started\n"
    assert any("fallback" in problem for problem in crossings.run_problems(outside, 0))
    assert any("did not finish" in problem for problem in crossings.run_problems("op_search_begin\n", 0))


@pytest.mark.parametrize("line", [
    "Error: RHS \"-1e6 / slope\" invalid",
    " meas tran t_decay when v(out)=0.5 fall=1 failed!",
    "Error: (transient): timestep too small; initial timepoint",
    "shaper: operating point FAILED",
])
def test_errors_fail_the_run(line):
    print(f"run problem: {line}")
    assert crossings.run_problems(f"x = 1\n{line}\n", 0)
    assert crossings.run_problems("x = 1\n", 1) == ["ngspice exited with 1"]


def test_checks_judge_both_sides_and_rows():
    print("checks: a working run, a missed row, a broken run")
    block = crossings.Block("reset", ["tau_us_code0", "tau_us_code31", "offset_mv_code12"], [],
                            [crossings.Check("offset_mv_code12", -100, 100, "balanced"),
                             crossings.Check("tau_us_code0", 9.4, None, "reaches", row=True),
                             crossings.Check("tau_us_code31", None, 10.6, "reaches", row=True)])
    good = "tau_us_code0 = 15.2\ntau_us_code31 = 6.1\noffset_mv_code12 = -9.2\n"
    assert crossings.judge(block, good, 0)[1:3] == (True, True)

    # Swapped ends: code 0 short and code 31 long, so both rows miss
    swapped = "tau_us_code0 = 6.1\ntau_us_code31 = 15.2\noffset_mv_code12 = -9.2\n"
    figures, works, meets, reasons = crossings.judge(block, swapped, 0)
    assert works and not meets
    assert len([reason for reason in reasons if reason.startswith("row:")]) == 2

    # Off balance by twice the limit, of either sign
    for offset in (200, -200):
        broken = f"tau_us_code0 = 15.2\ntau_us_code31 = 6.1\noffset_mv_code12 = {offset}\n"
        assert crossings.judge(block, broken, 0)[1] is False
