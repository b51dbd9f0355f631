"""Tests of the finger merge of extracted netlists."""

import pytest

from rowcharge.merge import MergeError, merge

NETLIST = """* test cell
.subckt cell A B VDD VSS
X0 A B VSS VSS sg13_hv_nmos ad=0.2p pd=2u as=0.4p ps=4u w=1u l=10u
X1 VSS B A VSS sg13_hv_nmos ad=0.6p pd=6u as=0.2p ps=2u w=1u l=10u
X2 A B VSS VSS sg13_hv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=2u l=10u
X3 A B VDD VDD sg13_hv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=10u
C0 A VSS 1.5f
.ends
"""


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_become_one_instance():
    print("merging two fingers drawn either way round")
    merged = instances(merge(NETLIST))
    assert len(merged) == 3
    pair = next(fields for fields in merged if "m=2" in fields)
    # the swapped finger joins with its areas swapped: drain A gets (0.2p + 0.2p) / 2
    assert pair[1:5] == ["A", "B", "VSS", "VSS"]
    assert "ad=2e-13" in pair and "as=5e-13" in pair


def test_other_width_and_type_stay_apart():
    merged = instances(merge(NETLIST))
    assert sum("m=1" in fields for fields in merged) == 2
    assert any("sg13_hv_pmos" in fields for fields in merged)


def test_capacitors_pass_unchanged():
    assert "C0 A VSS 1.5f" in merge(NETLIST)


@pytest.mark.parametrize("line", [
    "X9 A B VSS VSS sg13_hv_nmos w=1u",
    "X9 A B VSS VSS sg13_hv_nmos w=1u l=10u m=4",
    "X9 A B VSS VSS sg13_hv_nmos w=1u l=ten",
    "X9 A B VSS VSS sg13_hv_nmos stray w=1u l=10u",
])
def test_garbled_device_fails(line):
    with pytest.raises(MergeError):
        merge(NETLIST.replace(".ends", line + "\n.ends"))
