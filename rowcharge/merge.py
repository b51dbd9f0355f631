"""Parallel fingers of an extracted netlist merged into one instance."""

import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
JUNCTIONS = ("ad", "as", "pd", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(ValueError):
    """A netlist line that cannot be read as a device of the kit."""


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def join_lines(text):
    """The netlist's lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """(drain, gate, source, bulk, model, {parameter: text}) of a MOS instance line, or None."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0].lower() != "x" or fields[5].lower() not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise MergeError(f"MOS instance with a stray field {field!r}: {line}")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"MOS instance without {key}: {line}")
    if params.get("m", "1") not in ("1", "1.0") or params.get("ng", "1") not in ("1", "1.0"):
        raise MergeError(f"MOS instance already multiplied: {line}")
    return fields[1], fields[2], fields[3], fields[4], fields[5], params


def merge(text):
    """The netlist with every group of MOS fingers that share model, nets, W and L as one
    instance with m set to the group's size and the group's mean junction areas.

    Source and drain are taken as interchangeable (the device is symmetric), so a finger
    drawn the other way round joins its group with its areas swapped. Everything else,
    the parasitic capacitors included, passes unchanged."""
    out = []
    groups = {}
    order = []
    for line in join_lines(text):
        parsed = parse_mos(line) if line[:1].lower() == "x" else None
        if parsed is None:
            out.append(line)
            continue
        drain, gate, source, bulk, model, params = parsed
        junction = {key: number(params[key]) if key in params else 0.0 for key in JUNCTIONS}
        if source < drain:
            drain, source = source, drain
            junction["ad"], junction["as"] = junction["as"], junction["ad"]
            junction["pd"], junction["ps"] = junction["ps"], junction["pd"]
        key = (model, drain, gate, source, bulk, number(params["w"]), number(params["l"]))
        if key not in groups:
            groups[key] = {"fingers": [], "params": params}
            order.append(key)
            out.append(key)
        groups[key]["fingers"].append(junction)
    merged = []
    for index, entry in enumerate(out):
        if not isinstance(entry, tuple):
            merged.append(entry)
            continue
        model, drain, gate, source, bulk, _, _ = entry
        group = groups[entry]
        count = len(group["fingers"])
        fields = [f"Xmerged{index}", drain, gate, source, bulk, model]
        for key, value in group["params"].items():
            if key not in JUNCTIONS and key != "m":
                fields.append(f"{key}={value}")
        for key in JUNCTIONS:
            fields.append(f"{key}={sum(finger[key] for finger in group['fingers']) / count:.6g}")
        fields.append(f"m={count}")
        merged.append(" ".join(fields))
    return "\n".join(merged) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m rowcharge.merge EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    source = Path(argv[1])
    if not source.is_file():
        print(f"merge: {source}: no such netlist", file=sys.stderr)
        return 1
    text = source.read_text()
    if not re.search(r"(?mi)^\.subckt\s", text):
        print(f"merge: {source} holds no subcircuit", file=sys.stderr)
        return 1
    try:
        result = merge(text)
    except MergeError as error:
        print(f"merge: {source}: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in join_lines(text) if line[:1].lower() == "x")
    after = sum(1 for line in result.splitlines() if line[:1].lower() == "x")
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[2]).write_text(f"* {source.name} with parallel fingers merged by rowcharge.merge\n" + result)
    print(f"merge: {source} {before} instances, {after} after merging")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
