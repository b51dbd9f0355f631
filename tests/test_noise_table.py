"""Tests of the noise contributions by block and role."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from rowcharge import noise_table
from rowcharge.measure import ELECTRON
from rowcharge.noise_table import NoiseTableError
from rowcharge.waveform import WaveformError

CASE = Path(__file__).resolve().parent / "cases" / "noise_table"

# 1e-5 V per electron from the 2 fC pulse
PER_ELECTRON = 1e-5


def crrc2(t, start, tau, height):
    x = np.clip(t - start, 0, None) / tau
    return height * (x / 2) ** 2 * np.exp(2 - x)


@pytest.fixture
def run(tmp_path):
    """The case's run folder with a 2 fC pulse of 1e-5 V per electron."""
    for name in ("noise_table.raw", "cells.spice"):
        shutil.copy(CASE / name, tmp_path / name)
    t = np.arange(0, 17e-6, 10e-9)
    height = PER_ELECTRON * 2e-15 / ELECTRON
    np.savetxt(tmp_path / "enc_pulse.txt", np.column_stack([t, 1.4 + crrc2(t, 10e-6, 0.5e-6, height)]))
    return tmp_path


def figures(folder):
    return noise_table.run_figures(folder, CASE / "netlist")


def test_known_case(run):
    result = figures(run)

    # Flat densities over 1 MHz: 3, 4, 1.2 and 1 (1e-7 V/rtHz) for 300, 400, 120 and 100 uV
    assert result["detector"] == pytest.approx(30.0, rel=1e-3)
    assert result["input"] == pytest.approx(40.0, rel=1e-3)
    assert result["pair"] == pytest.approx(12.0, rel=1e-3)
    assert result["shaper_r1"] == pytest.approx(10.0, rel=1e-3)
    assert result["total"] == pytest.approx(np.sqrt(30 ** 2 + 40 ** 2 + 12 ** 2 + 10 ** 2), rel=1e-3)
    assert result["capacitors"] == 0
    assert result["board"] == 0
    assert result["peaking_ns"] == pytest.approx(1000, abs=15)


def test_parts_of_a_device_are_left_out():
    vectors = noise_table.read_raw(CASE / "noise_table.raw")
    devices = noise_table.device_densities(vectors)
    assert "r.xdetector.rshot" in devices
    assert "r.xdetector.rshot_thermal" not in devices
    assert "n.xdut.xchannel.xshaper.xr1.nr1_body thermal noise" not in devices
    assert len(devices) == 6


def test_binary_rawfile_reads_as_ascii(tmp_path):
    vectors = noise_table.read_raw(CASE / "noise_table.raw")
    text = (CASE / "noise_table.raw").read_text()
    header = text[:text.index("Values:")]
    table = np.column_stack(list(vectors.values())).astype("<f8")
    (tmp_path / "binary.raw").write_bytes((header + "Binary:\n").encode() + table.tobytes())
    binary = noise_table.read_raw(tmp_path / "binary.raw")
    assert list(binary) == list(vectors)
    for name in vectors:
        assert np.array_equal(binary[name], vectors[name])


def test_reset_roles_from_the_schematic():
    schematic = noise_table.read_netlist((CASE / "netlist" / "reset.spice").read_text())["reset"]
    assert noise_table.reset_role("xa", ["in", "ik", "vdd", "vdd"], schematic) == "m4"
    assert noise_table.reset_role("xb", ["vdd", "ik", "pz_out", "vdd"], schematic) == "replica"
    assert noise_table.reset_role("xc", ["tail", "csa_out", "xd", "vss"], schematic) == "pair"
    assert noise_table.reset_role("xd", ["vss", "vss", "vss", "vss"], schematic) == "dummy"
    assert noise_table.reset_role("xd", ["vdd", "vdd", "vdd", "vss"], schematic) == "dummy"


def test_reset_device_without_a_schematic_twin_fails(run):
    cells = run / "cells.spice"
    cells.write_text(cells.read_text().replace("Xmerged28 IN VREF tail", "Xmerged28 IN VREF other"))
    with pytest.raises(NoiseTableError, match="roles"):
        figures(run)


def test_densities_that_miss_the_total_fail(run):
    raw = run / "noise_table.raw"
    lines = raw.read_text().splitlines()
    lines[-1] = "\t1.0000000000e-06"
    raw.write_text("\n".join(lines) + "\n")
    with pytest.raises(NoiseTableError, match="add up"):
        figures(run)


def test_source_outside_the_channel_fails(run):
    raw = run / "noise_table.raw"
    raw.write_text(raw.read_text().replace("onoise_rtest", "onoise_n.xother.nsg13_hv_nmos"))
    with pytest.raises(NoiseTableError, match="outside"):
        figures(run)


@pytest.mark.parametrize("garble", [
    lambda text: text[:text.rindex("\t")],  # cut short
    lambda text: text.replace("4.0000000000e-07", "4.0e-07x", 1),  # not a number
    lambda text: text.replace("Flags: real", "Flags: complex"),
    lambda text: text.replace("No. Points: 5", "No. Points: six"),
    lambda text: text.replace("No. Variables: 11", "No. Variables: many"),
    lambda text: text[:text.index("Values:") - 40],  # variables cut short
    lambda text: "",
])
def test_garbled_rawfile_fails(run, garble):
    raw = run / "noise_table.raw"
    raw.write_text(garble(raw.read_text()))
    with pytest.raises(NoiseTableError):
        figures(run)


def test_missing_pulse_fails(run):
    (run / "enc_pulse.txt").unlink()
    with pytest.raises(WaveformError):
        figures(run)


def test_missing_netlist_fails(run):
    (run / "cells.spice").unlink()
    with pytest.raises(NoiseTableError):
        figures(run)


def test_trimmed_code_read_from_the_enc_output(run):
    (run / "command.log").write_text("enc: code 20, tau 9.898 us\ncode = 20\ntau_us = 9.8980\n")
    assert noise_table.trimmed_code(run) == 20


@pytest.mark.parametrize("text", ["", "code = \n", "code = twenty\n", "enc: code 20\n"])
def test_trimmed_code_garbled_or_missing_fails(run, text):
    (run / "command.log").write_text(text)
    with pytest.raises(NoiseTableError):
        noise_table.trimmed_code(run)
    (run / "command.log").unlink()
    with pytest.raises(NoiseTableError):
        noise_table.trimmed_code(run)
