"""Starting values for the channel's operating point.

Reads the `print all` listing of a solved operating point and writes a .nodeset card
for every node inside the channel, so that Newton starts next to the solution.
Run as `python3 -m rowcharge.nodeset LISTING OUTPUT`.
"""

import re
import sys
from pathlib import Path

PREFIX = "xdut."

# The channel's own nets become bench nets when a loop bench opens the channel
OPEN_ALIASES = {"csa_out": ["csa_out", "amp_out"], "s1": ["s1", "s1a"], "shaper_out": ["shaper_out", "s2a"]}


def nodeset_card(listing):
    """The .nodeset card for every node voltage in a `print all` listing.

    Nodes that a deck does not have are ignored by ngspice, so one card serves the
    closed channel and the benches that open its loops.
    """
    entries = []
    for line in listing.splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        if "#" in name or not (name == "in" or name.startswith(PREFIX)):
            continue
        # Skip the kit models' inner nodes (x1.xc1.1, x1.xr1.dt), which ngspice refuses in .nodeset
        last = name.rsplit(".", 1)[-1]
        if last == "dt" or last[:1].isdigit():
            continue
        value = float(value)
        names = [name]
        inner = name[len(PREFIX):] if name.startswith(PREFIX) else None
        if inner in OPEN_ALIASES:
            names += OPEN_ALIASES[inner]
        entries += [f"+ v({each})={value:.6g}" for each in names]
    if not any(entry.startswith(f"+ v({PREFIX}xchannel.") for entry in entries):
        raise ValueError("the listing holds no node of the channel")
    return "* Starting values of the channel's operating point, written by rowcharge.nodeset\n.nodeset\n" + "\n".join(entries) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m rowcharge.nodeset LISTING OUTPUT", file=sys.stderr)
        return 2
    source = Path(argv[1])
    if not source.is_file():
        print(f"nodeset: {source}: no such listing", file=sys.stderr)
        return 1
    try:
        card = nodeset_card(source.read_text())
    except ValueError as error:
        print(f"nodeset: {source}: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(card)
    print(f"nodeset: {card.count('+ v(')} nodes written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
