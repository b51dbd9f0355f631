"""Tests of the nodeset card written from a solved operating point."""

import pytest

from rowcharge.nodeset import nodeset_card

LISTING = """in = 2.68664
vdd = 3.3
xdut.csa_out = 0.999239
xdut.xchannel.xreset.s = 2.58066
xdut.xchannel.xcsa.xc2.1 = 2.68664
xdut.xchannel.xbias.xr1.dt = 0
vhold_in#branch = 1e-12
"""


def test_card_keeps_channel_nodes_and_aliases():
    card = nodeset_card(LISTING)
    assert "+ v(in)=2.68664" in card
    assert "+ v(xdut.xchannel.xreset.s)=2.58066" in card
    assert "+ v(amp_out)=0.999239" in card
    assert "vdd" not in card
    assert "xc2.1" not in card and ".dt" not in card and "#" not in card


@pytest.mark.parametrize("text", ["", "garbage\n", "vdd = 3.3\n"])
def test_card_refuses_listing_without_channel(text):
    with pytest.raises(ValueError):
        nodeset_card(text)
