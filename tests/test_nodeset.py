"""Tests of the nodeset cards written from solved operating points."""

import re
import subprocess

import pytest

from rowcharge.nodeset import NodesetError, corner_card, last_point, nodeset_card

LISTING = """in = 2.68664
vdd = 3.3
xdut.csa_out = 0.999239
xdut.xchannel.xreset.s = 2.58066
xdut.xchannel.xdac.bit3 = 0.631511
xdut.xchannel.xcsa.xc2.1 = 2.68664
xdut.xchannel.xbias.xr1.dt = 0
vhold_s#branch = 1e-12
"""

RAW = """Title: sweep
Date: today
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttemp-sweep\ttemperature
\t1\tv(in)\tvoltage
\t2\tv(xdut.xchannel.xreset.s)\tvoltage
Values:
 0\t7.0e+01
\t2.38
\t2.27
 1\t0.0e+00
\t2.29
\t2.20
"""


def test_card_keeps_channel_nodes_only():
    card = nodeset_card(LISTING)
    assert "+ v(in)=2.68664" in card
    assert "+ v(xdut.xchannel.xreset.s)=2.58066" in card
    assert "vdd" not in card
    assert "xc2.1" not in card and ".dt" not in card and "#" not in card
    # The trim code sets the DAC's bit nodes, so they get no starting value
    assert "bit3" not in card


@pytest.mark.parametrize("text", ["", "garbage\n", "vdd = 3.3\n"])
def test_card_refuses_listing_without_channel(text):
    with pytest.raises(ValueError):
        nodeset_card(text)


def test_last_point_of_a_sweep():
    values = last_point(RAW)
    assert values["in"] == pytest.approx(2.29)
    assert values["xdut.xchannel.xreset.s"] == pytest.approx(2.20)


@pytest.mark.parametrize("text", ["", "Title: x\n", RAW.replace("\t2.20\n", ""), RAW.replace("2.20", "2.2x")])
def test_last_point_refuses_garbled_rawfile(text):
    with pytest.raises(NodesetError):
        last_point(text)


def solutions():
    cold = {"in": 2.29, "xdut.csa_out": 1.10, "xdut.xchannel.xreset.s": 2.20}
    hot = {"in": 2.38, "xdut.csa_out": 1.11, "xdut.xchannel.xreset.s": 2.27}
    typical = {"in": 2.69, "xdut.csa_out": 1.00, "xdut.xchannel.xreset.s": 2.58}
    return {"tt": typical, "ss_hot": hot, "ss_cold": cold}, {"tt": (3.3, 27), "ss_hot": (3.0, 70), "ss_cold": (3.0, 0)}


def pick(card, vdd, temp, tmp_path):
    """The corner that ngspice chooses from the card's parameters, for a deck at vdd and temp."""
    params = [line for line in card.splitlines() if line.startswith(".param")]
    deck = tmp_path / "pick.spice"
    deck.write_text("\n".join(["pick", f".param vdd={vdd}", *params, ".csparam chosen={nodeset_corner}",
                               "v1 a 0 1", "r1 a 0 1k", ".control", f"alterparam nodeset_temp = {temp}",
                               "reset", "echo \"chosen = $&chosen\"", ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    match = re.search(r"(?m)^chosen = (\S+)", result.stdout)
    assert match, result.stdout + result.stderr
    return int(float(match[1]))


@pytest.mark.parametrize("vdd, temp, corner", [(3.3, 27, 0), (3.0, 70, 1), (3.0, 0, 2), (3.0, 60, 1), (3.0, 10, 2)])
def test_corner_card_picks_the_nearest_corner(vdd, temp, corner, tmp_path):
    card = corner_card(*solutions())
    assert pick(card, vdd, temp, tmp_path) == corner


def test_corner_card_gives_each_node_its_own_card():
    card = corner_card(*solutions())
    lines = [line for line in card.splitlines() if line.startswith(".nodeset")]
    assert len(lines) == 3
    assert all(line.count("v(") == 1 for line in lines)
    assert "nodeset_s_offset" in card


def test_open_card_renames_the_loop_nets():
    card = corner_card(*solutions(), opened=True)
    assert ".nodeset v(csa_out)=" in card
    assert "v(xdut.csa_out)" not in card


def test_open_card_starts_one_end_of_each_loop_source():
    sols, places = solutions()
    for values in sols.values():
        values.update({"xdut.s1": 1.5, "xdut.shaper_out": 1.5})
    card = corner_card(sols, places, opened=True)
    assert ".nodeset v(s1)=" in card and ".nodeset v(shaper_out)=" in card
    assert "v(s1a)" not in card and "v(s2a)" not in card


@pytest.mark.parametrize("opened", [False, True])
def test_cards_start_csa_out_but_not_the_probe_side(opened):
    sols, places = solutions()
    for values in sols.values():
        values["xdut.amp_out"] = values["xdut.csa_out"]
    card = corner_card(sols, places, opened=opened)
    assert "amp_out" not in card
    assert (".nodeset v(csa_out)=" if opened else ".nodeset v(xdut.csa_out)=") in card


def test_corner_card_refuses_solutions_without_s():
    sols, places = solutions()
    del sols["tt"]["xdut.xchannel.xreset.s"]
    with pytest.raises(NodesetError):
        corner_card(sols, places)


def test_known_nodes_keeps_only_nets_of_the_simulated_leaves():
    print("filtering starting values against a drawn leaf's nets")
    from rowcharge.nodeset import known_nodes, netlist_nets
    nets = {"csa": netlist_nets(".subckt csa IN OUT VDD VSS\nX0 OUT highz VDD VSS sg13_hv_nmos w=1u l=1u\nC0 highz VSS 1f\n.ends\n")}
    values = {"in": 2.7, "xdut.xchannel.vref": 1.0, "xdut.xchannel.xcsa.highz": 2.1,
              "xdut.xchannel.xcsa.nbmid": 1.06, "xdut.xchannel.xcsa.xm1.dt": 0.0, "xdut.xchannel.xbias.nb": 0.9}
    kept = known_nodes(values, nets)
    assert set(kept) == {"in", "xdut.xchannel.vref", "xdut.xchannel.xcsa.highz", "xdut.xchannel.xbias.nb"}
    assert kept["xdut.xchannel.xcsa.highz"] == 2.1
