"""Starting values for the channel's operating point at each corner.

The servo node S of the reset integrates pA currents and the CSA has a DC gain of
about 4000, so Newton converges only when it starts within a few mV of the solution
(IN within a few mV); from ngspice's own start it falls back to a transient op that
ends on a rail. The benches therefore start Newton from a .nodeset card that this
module writes from solved operating points, one per corner of the specification.

`python3 -m rowcharge.nodeset solve FOLDER OUTPUT` solves the channel (code 12, 1 nA
dark current, 3 pF) at each corner from its committed seed (benches/seeds/CORNER.spice,
the corner's solution when the seeds were written). Should a seed fail after a change
of the circuits, the corner is tried from a solved neighbour: at the neighbour's
temperature followed by a DC sweep of temperature to its own, else directly at its own.
The seeds were found so: tt with the holds of an earlier bench (IN and S held and
bisected), ss_hot from tt with gmin stepping, ss_cold from ss_hot by the temperature
sweep, ff_cold from tt. `make seeds` writes the latest solutions back as seeds.
Each step is checked: no transient-op fallback, and the reset pair balanced (CSA_OUT
within rowcharge.simulate.BALANCE_LIMIT_MV of VREF). OUTPUT is a card whose
values are chosen, by parameters, for the corner nearest in supply and temperature.

The solve also writes OUTPUT with _open before its suffix, for the benches that open
the channel's loops. `python3 -m rowcharge.nodeset LISTING OUTPUT` writes a plain card
from one `print all` listing.
"""

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from rowcharge.simulate import BALANCE_LIMIT_MV, FALLBACK_NOTE

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rowcharge.limits.toml"
CONFIG = ROOT / "signoff" / "rowcharge.toml"
CELLS = ["bias", "csa", "reset", "dac", "monitor", "shaper", "discriminator"]

PREFIX = "xdut."
REFERENCES = ["xdut.xchannel.vref", "xdut.xchannel.vref_sh"]

# What the core bench (benches/core_loop.spice) keeps of the opened channel: these leaves
# and nets, fed there from bench sources
CORE_LEAVES = ("xcsa", "xreset", "xmonitor", "xshaper")
CORE_NETS = ("pz_out", "vref", "vref_sh", "ik", "ib_csa", "ib_sh", "ib_mon")


def in_core(alias):
    """Whether the core bench has this node of the opened channel."""
    parts = alias.split(".")
    if parts[:2] != ["xdut", "xchannel"]:
        return True
    return len(parts) == 3 and parts[2] in CORE_NETS or len(parts) > 3 and parts[2] in CORE_LEAVES
S_NODE = "xdut.xchannel.xreset.s"

# The channel's own nets become bench nets when a loop bench opens the channel. Each
# opened loop is closed or driven by a voltage source, so only one of its two nets takes
# a starting value: AMP_OUT, S1A and S2A follow CSA_OUT, S1 and SHAPER_OUT through it.
# A value on both ends of a 0 V source stopped Newton at ss_cold (design notes, "Loop
# benches on ngspice's transient fallback").
OPEN_ALIASES = {"csa_out": ["csa_out"], "s1": ["s1"], "shaper_out": ["shaper_out"]}

# For the same reason the closed channel's AMP_OUT, which the 0 V probe ties to CSA_OUT
# (spice/rowcharge.spice), takes no starting value of its own
FOLLOWERS = {PREFIX + "amp_out"}

# Nodes that follow the trim code rather than the analog state; a start at code 12's
# logic levels sends Newton astray at other codes, so they get no starting value
CODE_NODES = re.compile(r"xdac\.bit\d$")

# The order of solves: (corner, solved neighbour to start from if its own seed fails)
CHAIN = [("tt", None), ("ss_hot", "tt"), ("ss_cold", "ss_hot"), ("ff_cold", "tt")]

# The seeds: each corner's solution, committed, because ngspice alone finds none of them
SEEDS = ROOT / "benches" / "seeds"

# Scales of the distance that picks a corner's starting values: volts and kelvin
VDD_SCALE = 0.3
TEMP_SCALE = 35.0
SWEEP_STEP = 5.0

RES = {"wcs": "res_wcs", "bcs": "res_bcs", None: "res_typ", "typ": "res_typ"}
CAP = {"wcs": "cap_wcs", "bcs": "cap_bcs", None: "cap_typ", "typ": "cap_typ"}


class NodesetError(RuntimeError):
    """A solve that failed, or a listing that holds no channel."""


def cell_netlists(config=CONFIG):
    """{cell: netlist} that the benches simulate: the extracted netlist that the
    configuration names for a drawn leaf, else the schematic netlist."""
    data = tomllib.loads(Path(config).read_text())
    drawn = {entry["name"]: entry.get("extracted") for entry in data.get("cell", []) if entry.get("layout")}
    if not all(drawn.values()):
        raise NodesetError(f"a drawn cell of {config} names no extracted netlist")
    return {cell: ROOT / drawn[cell] if cell in drawn else ROOT / "build" / "netlist" / f"{cell}.spice"
            for cell in CELLS}


def netlist_nets(text):
    """The lower-case names that a netlist's element lines use, a superset of its nets."""
    nets = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0].lower() in "xmcrdq":
            nets.update(field.lower() for field in fields[1:] if "=" not in field)
    return nets


def known_nodes(values, nets):
    """The entries of {node: volts} that a deck built from these cells has.

    nets: {cell: names of its netlist}. A node inside a leaf (xdut.xchannel.xCELL.NODE)
    is kept when that leaf's netlist names it, because a drawn leaf's inner nets differ
    from the schematic's and ngspice stops on a .nodeset of a node that a deck lacks."""
    kept = {}
    for name, value in values.items():
        parts = name.split(".")
        if len(parts) > 3 and parts[:2] == ["xdut", "xchannel"]:
            cell = parts[2][1:]
            if cell in nets and (len(parts) != 4 or parts[3] not in nets[cell]):
                continue
        kept[name] = value
    return kept


def node_values(listing):
    """Node voltages of the channel from a `print all` listing, as {name: volts}."""
    values = {}
    for line in listing.splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        try:
            values[name] = float(value)
        except ValueError:
            continue
    return values


def last_point(raw_text):
    """Node voltages at the last point of an ngspice ASCII rawfile, as {name: volts}."""
    lines = raw_text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise NodesetError("not an ngspice ASCII rawfile") from error
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise NodesetError(f"garbled variable line in rawfile: {line!r}")
        name = fields[1]
        match = re.fullmatch(r"v\((.*)\)", name)
        names.append(match[1] if match else name)
    numbers = " ".join(lines[values_at:]).split()
    # Each point is its index followed by one value a variable
    width = count + 1
    if len(numbers) < width or len(numbers) % width:
        raise NodesetError("rawfile values are incomplete")
    try:
        point = [float(text) for text in numbers[-width:][1:]]
    except ValueError as error:
        raise NodesetError("rawfile holds a value that is not a number") from error
    return dict(zip(names, point))


def channel_nodes(values, opened=False):
    """The channel's nodes that take a starting value, as (name in the deck, solved name).

    opened: the deck opens the channel's loops (benches/csa_loop.spice), so that the
    nets of OPEN_ALIASES are bench nets under other names."""
    entries = []
    for name, value in values.items():
        if "#" in name or not (name == "in" or name.startswith(PREFIX)) or name in FOLLOWERS:
            continue
        # Skip the kit models' inner nodes (x1.xc1.1, x1.xr1.dt), which ngspice refuses in .nodeset
        last = name.rsplit(".", 1)[-1]
        if last == "dt" or last[:1].isdigit() or CODE_NODES.search(name):
            continue
        if not math.isfinite(value):
            raise NodesetError(f"node {name} is not finite")
        inner = name[len(PREFIX):] if name.startswith(PREFIX) else None
        aliases = OPEN_ALIASES[inner] if opened and inner in OPEN_ALIASES else [name]
        entries += [(alias, name) for alias in aliases]
    if not any(name.startswith(PREFIX + "xchannel.") for name, _ in entries):
        raise NodesetError("the listing holds no node of the channel")
    return entries


def plain_card(values):
    """The lines of a plain .nodeset card for every channel node of {node: volts}."""
    return ".nodeset\n" + "\n".join(f"+ v({alias})={values[name]:.6g}" for alias, name in channel_nodes(values)) + "\n"


def card_values(text):
    """{node: volts} of a plain .nodeset card."""
    return {name: float(value) for name, value in re.findall(r"(?m)^\+ v\((\S+?)\)=(\S+)$", text)}


def nodeset_card(listing):
    """A plain .nodeset card for every channel node of one `print all` listing."""
    try:
        card = plain_card(node_values(listing))
    except NodesetError as error:
        raise ValueError(str(error)) from error
    return "* Starting values of the channel's operating point, written by rowcharge.nodeset\n" + card


def corner_card(solutions, corners, opened=False, core=False):
    """A .nodeset card whose values are those of the corner nearest in supply and temperature.

    solutions: {corner: {node: volts}}; corners: {corner: (vdd, temp)}. The deck sets
    nodeset_temp to its temperature ($temp) and resets; vdd is the deck's own parameter.
    Each node gets a card of its own, and only nodes that the deck has: a card with a
    parameter on a node that the deck lacks is an error in ngspice.
    """
    names = list(solutions)
    if not names:
        raise NodesetError("no corner solved")
    common = None
    for name in names:
        keys = {alias: node for alias, node in channel_nodes(solutions[name], opened)}
        common = keys if common is None else {alias: node for alias, node in common.items() if alias in keys}
    if core:
        common = {alias: node for alias, node in common.items() if in_core(alias)}
    if S_NODE not in common:
        raise NodesetError("the servo node S is missing from a solution")
    lines = ["* Starting values of the channel's operating point at the corners of the specification,",
             "* written by rowcharge.nodeset from the solves in build/nodeset; not to be edited",
             "* Corners: " + ", ".join(f"{name} ({corners[name][0]} V, {corners[name][1]} C)" for name in names),
             ".param nodeset_temp=27"]
    for index, name in enumerate(names):
        vdd, temp = corners[name]
        lines.append(f".param nodeset_d{index}={{((vdd-{vdd})/{VDD_SCALE})**2+((nodeset_temp-{temp})/{TEMP_SCALE})**2}}")
    choice = str(len(names) - 1)
    for index in range(len(names) - 2, -1, -1):
        others = [f"nodeset_d{k}" for k in range(index + 1, len(names))]
        smallest = others[0]
        for other in others[1:]:
            smallest = f"min({smallest},{other})"
        choice = f"(nodeset_d{index}<={smallest} ? {index} : {choice})"
    lines.append(f".param nodeset_corner={{{choice}}}")
    nodes = sorted(set(common.values()))
    number = {node: k for k, node in enumerate(nodes)}
    for node in nodes:
        pick = f"{solutions[names[-1]][node]:.6g}"
        for index in range(len(names) - 2, -1, -1):
            pick = f"(nodeset_corner=={index} ? {solutions[names[index]][node]:.6g} : {pick})"
        lines.append(f".param nodeset_v{number[node]}={{{pick}}}")
    # The references by name, for benches that feed the core from sources of their own
    for node in REFERENCES:
        if node in number:
            lines.append(f".param nodeset_{node.rsplit('.', 1)[-1]}={{nodeset_v{number[node]}}}")
    # The tie of S: the corner's S plus an offset that the decks move when Newton misses,
    # or a level of the deck's own (nodeset_s_level above zero)
    lines.append(".param nodeset_s_offset=0 nodeset_s_level=0")
    lines.append(f".param nodeset_s={{nodeset_s_level > 0 ? nodeset_s_level : nodeset_v{number[S_NODE]}+nodeset_s_offset}}")
    # One card a node: ngspice loses its place in a card after a node that the deck lacks
    lines += [f".nodeset v({alias})={{nodeset_v{number[node]}}}" for alias, node in sorted(common.items())]
    return "\n".join(lines) + "\n"


def read_corners():
    """The specification's corners: {name: dict of process, res, cap, vdd, temp}."""
    data = tomllib.loads(LIMITS.read_text())
    corners = {entry["name"]: entry for entry in data.get("corner", [])}
    if not corners:
        raise NodesetError(f"{LIMITS} names no corner")
    return corners


DECK = """nodeset solve {step}: channel at {corner}, code 12, 1 nA dark current, S tied through 1 Tohm
.lib {models}/cornerMOShv.lib mos_{process}
.lib {models}/cornerRES.lib {res}
.lib {models}/cornerCAP.lib {cap}
{cells}
.param vdd={vdd}
.param cdet=3p idark=1n tcoll=100n shot_noise=0 noise_current=1n noise_step=10n noise_resistor=0
.param code=12 vth=2.5 mon_en=0
.param nodeset_s={s_level}
.include {root}/benches/detector.spice
.include {root}/spice/rowcharge.spice
.include {root}/benches/board.spice
vevent event 0 0
vtest test_drive vdd {{1.65-vdd}}
xdut vdd 0 in test iref trim4 trim3 trim2 trim1 trim0 vth hit mon_en mon rowcharge
{start}
.include {root}/benches/hold.spice
.temp {first}
.options method=gear reltol=1e-4 itl1=1000 itl2=1000
.control
set num_threads=1
{analysis}
set filetype=ascii
write {raw}
.endc
.end
"""


def solve_step(folder, corner, spec, start, first, netlists, nets):
    """Solve one corner, from start ({node: volts} or None) at temperature first, then by a
    temperature sweep to the corner's own; return its node voltages.

    netlists: {cell: netlist} to include; nets: {cell: names of its netlist}."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    last = float(spec["temp"])
    first = last if first is None else float(first)
    step_c = SWEEP_STEP if last >= first else -SWEEP_STEP
    analysis = "op" if first == last else f"dc temp {first} {last} {step_c}"
    start_file = folder / f"{corner}_start.spice"
    s_level = start[S_NODE]
    start_file.write_text(plain_card(known_nodes(start, nets)))
    start_line = f".include {start_file}"
    name = f"{corner}_from_{first:g}"
    raw = folder / f"{name}.raw"
    deck = folder / f"{name}.spice"
    deck.write_text(DECK.format(
        step=corner, corner=corner, models=models, process=spec.get("process", "tt"),
        res=RES[spec.get("res")], cap=CAP[spec.get("cap")], vdd=spec["vdd"], s_level=f"{s_level:.6g}", analysis=analysis,
        cells="\n".join(f".include {path}" for path in netlists.values()),
        root=ROOT, start=start_line, first=first, raw=raw))
    log = folder / f"{name}.log"
    if raw.exists():
        raw.unlink()
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT,
                                cwd=folder, timeout=900)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or not raw.exists():
        raise NodesetError(f"ngspice failed on the {corner} solve, see {log}")
    if FALLBACK_NOTE in text:
        raise NodesetError(f"the {corner} solve fell back to ngspice's transient op, see {log}")
    values = last_point(raw.read_text())
    for node in ("xdut.csa_out", "xdut.xchannel.vref", S_NODE):
        if node not in values:
            raise NodesetError(f"the {corner} solve has no node {node}")
    balance = values["xdut.csa_out"] - values["xdut.xchannel.vref"]
    if abs(balance) * 1e3 > BALANCE_LIMIT_MV:
        raise NodesetError(f"the {corner} solve left the reset pair off balance by {balance:.3f} V, see {log}")
    print(f"nodeset: {corner} solved, S {values[S_NODE]:.4f} V, IN {values['in']:.4f} V, "
          f"CSA_OUT - VREF {balance * 1e3:.2f} mV", flush=True)
    return values


def read_seed(corner):
    """The committed seed of a corner, as {node: volts}."""
    path = SEEDS / f"{corner}.spice"
    if not path.is_file():
        raise NodesetError(f"{path} is missing")
    values = card_values(path.read_text())
    if S_NODE not in values:
        raise NodesetError(f"{path} holds no value for S")
    return values


def solve(folder, output):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corners = read_corners()
    planned = [step[0] for step in CHAIN]
    unplanned = sorted(set(corners) - set(planned))
    if unplanned:
        raise NodesetError(f"no solve is planned for corner(s) {', '.join(unplanned)}")
    netlists = cell_netlists()
    missing = [str(path) for path in netlists.values() if not path.is_file()]
    if missing:
        raise NodesetError(f"netlist missing: {', '.join(missing)}")
    nets = {cell: netlist_nets(path.read_text()) for cell, path in netlists.items()}
    solutions = {}
    for corner, neighbour in CHAIN:
        # From the corner's own seed; else from the solved neighbour, by a sweep of
        # temperature from the neighbour's, else directly at the corner's own
        attempts = [(read_seed(corner), None)]
        if neighbour in solutions:
            here, there = float(corners[corner]["temp"]), float(corners[neighbour]["temp"])
            attempts += [(solutions[neighbour], there)] if there != here else []
            attempts += [(solutions[neighbour], None)]
        failures = []
        for start, first in attempts:
            try:
                solutions[corner] = solve_step(folder, corner, corners[corner], start, first, netlists, nets)
                break
            except NodesetError as error:
                failures.append(str(error))
        else:
            raise NodesetError(f"{corner} did not solve (after a change of the circuits, solve it by hand "
                               f"and run make seeds): " + "; ".join(failures))
        (folder / f"{corner}_solution.spice").write_text(seed_card(corner, solutions[corner]))
    ordered = {name: solutions[name] for name in corners}
    places = {name: (float(corners[name]["vdd"]), float(corners[name]["temp"])) for name in corners}
    Path(output).write_text(corner_card(ordered, places))
    opened = Path(output).with_name(Path(output).stem + "_open.spice")
    opened.write_text(corner_card(ordered, places, opened=True))
    Path(output).with_name("core_open.spice").write_text(corner_card(ordered, places, opened=True, core=True))
    print(f"nodeset: {len(ordered)} corners written to {output}")


def seed_card(corner, values):
    """A committed seed: one corner's solution as a plain card."""
    return (f"* Seed of the operating-point solve at {corner} (code 12, 1 nA dark current),\n"
            "* generated by `make seeds` (python3 -m rowcharge.nodeset seeds) from build/nodeset; not to be edited\n"
            + plain_card(values))


def main(argv):
    if len(argv) == 3 and argv[1] == "seeds":
        for corner in read_corners():
            source = Path(argv[2]) / f"{corner}_solution.spice"
            if not source.is_file():
                print(f"nodeset: {source} is missing; run the solve first", file=sys.stderr)
                return 1
            (SEEDS / f"{corner}.spice").write_text(source.read_text())
        print(f"nodeset: seeds written to {SEEDS}")
        return 0
    if len(argv) == 4 and argv[1] == "solve":
        try:
            solve(argv[2], argv[3])
        except (NodesetError, subprocess.TimeoutExpired) as error:
            print(f"nodeset: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 3:
        print("usage: python3 -m rowcharge.nodeset solve FOLDER OUTPUT | LISTING OUTPUT", file=sys.stderr)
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
