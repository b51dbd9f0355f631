"""Noise contributions by block and role."""

import math
import os
import re
import sys
from datetime import date
from pathlib import Path

import numpy as np

from rowcharge import benches, measure
from rowcharge.measure import ELECTRON, MeasureError
from rowcharge.waveform import WaveformError, read_trace

ROOT = Path(__file__).resolve().parent.parent

# Rows of the table, in order: key, block, role
GROUPS = [
    ("detector", "Detector", "Dark current, 1 nA shot noise"),
    ("input", "CSA", "Input device M1"),
    ("csa_other", "CSA", "Other devices (cascode, load, follower, bias)"),
    ("pair", "Reset", "Krummenacher pair M1, M2 and tail M3, MR4, MR5"),
    ("m4", "Reset", "Compensation source M4 and mirror copy MK"),
    ("servo", "Reset", "Servo (MX, MS, MA, MB, MD, MF, MG, MH)"),
    ("replica", "Reset", "Replica (MP, MQ, MT, MZ, MC)"),
    ("dummy", "CSA and reset", "Dummy devices, every terminal on one net"),
    ("shaper_r1", "Shaper", "R1"),
    ("shaper_rc", "Shaper", "R2A, R2B and R3"),
    ("shaper_amp", "Shaper", "Op-amps with their compensation and bias"),
    ("bias", "Bias", "References and bias currents"),
    ("dac", "DAC", "DAC and the reset's Ik mirrors MR1 to MR3"),
    ("discriminator", "Discriminator", "Comparator"),
    ("monitor", "Monitor", "Buffer, off with MON_EN low"),
    ("capacitors", "Every block", "Series resistance of the cap_cmim units"),
    ("board", "Test board", "Pin resistors and the switch of the tie of S"),
]
GROUP_KEYS = [key for key, _, _ in GROUPS]

# Reset devices by schematic name
RESET_ROLES = [
    (r"m[12]|m3|mr[45]", "pair"),
    (r"m4_\d+|mk", "m4"),
    (r"mx\d|ms\d|ma\d|mb\d|md\d(_\d+)?|mf\d|mg\d(_\d+)?|mh\d(_\d+)?", "servo"),
    (r"mp\d+|mq\d+|mt\d+|mz\d+|mc\d", "replica"),
    (r"mr[123]", "dac"),
]

BLOCK_GROUPS = {"xbias": "bias", "xdac": "dac", "xdiscriminator": "discriminator", "xmonitor": "monitor"}
SHAPER_ROLES = {"xr1": "shaper_r1", "xr2a": "shaper_rc", "xr2b": "shaper_rc", "xr3": "shaper_rc"}

# The per-device densities must add up to the total within this, in power
TOTAL_TOLERANCE = 1e-3

# Charge of the bench's calibration pulse
PULSE_CHARGE = 2e-15


class NoiseTableError(ValueError):
    """Noise data that cannot be split into the table's groups."""


def read_raw(path):
    """Vectors of an ngspice rawfile of one real plot, ascii or binary, by name."""
    path = Path(path)
    if not path.is_file():
        raise NoiseTableError(f"{path}: no such rawfile")
    blob = path.read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise NoiseTableError(f"{path}: the header never reaches its data")
        line = blob[position:end].decode(errors="replace")
        position = end + 1
        if line.startswith("Variables:"):
            try:
                count = int(header["No. Variables"])
            except (KeyError, ValueError):
                raise NoiseTableError(f"{path}: no variable count before the variables") from None
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise NoiseTableError(f"{path}: the variables are cut short")
                fields = blob[position:end].decode(errors="replace").split("\t")
                position = end + 1
                if len(fields) < 4:
                    raise NoiseTableError(f"{path}: garbled variable line {fields!r}")
                names.append(fields[2])
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    if "real" not in header.get("Flags", ""):
        raise NoiseTableError(f"{path}: not a real plot (flags {header.get('Flags')!r})")
    try:
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseTableError(f"{path}: no point count in the header") from None
    if not names or points < 2:
        raise NoiseTableError(f"{path}: no vectors or fewer than two points")
    if line.startswith("Binary:"):
        values = np.frombuffer(blob, dtype="<f8", count=points * len(names), offset=position) \
            if len(blob) - position >= 8 * points * len(names) else None
        if values is None:
            raise NoiseTableError(f"{path}: binary data shorter than {points} points of {len(names)} vectors")
    else:
        words = blob[position:].decode(errors="replace").split()
        numbers = [word for index, word in enumerate(words) if index % (len(names) + 1) != 0]
        if len(numbers) != points * len(names):
            raise NoiseTableError(f"{path}: {len(numbers)} values, expected {points * len(names)}")
        try:
            values = np.array([float(word) for word in numbers])
        except ValueError:
            raise NoiseTableError(f"{path}: a value that is not a number") from None
    table = values.reshape(points, len(names))
    if not np.all(np.isfinite(table)):
        raise NoiseTableError(f"{path}: a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def device_densities(vectors):
    """Each device's own output density, leaving out the parts that ngspice also lists
    (a part is named as its device followed by an underscore)."""
    names = [name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    if not names:
        raise NoiseTableError("the plot holds no per-device densities (noise needs pts_per_summary)")
    known = set(names)
    devices = {}
    for name in names:
        parts = name.split("_")
        if any("_".join(parts[:cut]) in known for cut in range(1, len(parts))):
            continue
        devices[name] = vectors["onoise_" + name]
    return devices


def read_netlist(text):
    """Instances of every subcircuit: {subcircuit: {instance: (nets, model)}}, all in lower case."""
    lines = []
    for line in text.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = cells.setdefault(words[1], {})
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] in "xmrc":
            plain = [word for word in words if "=" not in word]
            current[words[0]] = (plain[1:-1], plain[-1])
    return cells


def schematic_match(nets, schematic):
    """Schematic MOS devices with the same gate and the same channel nets."""
    drain, gate, source = nets[:3]
    return [name for name, (other, _) in schematic.items()
            if len(other) == 4 and other[1] == gate and {other[0], other[2]} == {drain, source}]


def reset_role(instance, nets, schematic):
    # A dummy has its drain, gate and source on one net, whatever its body
    if len(set(nets[:3])) == 1:
        return "dummy"
    if len(nets) != 4:
        raise NoiseTableError(f"reset {instance}: a noisy device that is not a transistor ({nets})")
    roles = set()
    for name in schematic_match(nets, schematic):
        stem = name[1:] if name.startswith("x") else name
        role = next((role for pattern, role in RESET_ROLES if re.fullmatch(pattern, stem)), None)
        if role is None:
            raise NoiseTableError(f"reset {instance}: schematic device {name} has no role")
        roles.add(role)
    if len(roles) != 1:
        raise NoiseTableError(f"reset {instance} ({' '.join(nets)}): matches {len(roles)} roles in the schematic")
    return roles.pop()


def csa_role(instance, nets, schematic):
    if len(set(nets[:3])) == 1:
        return "dummy"
    if len(nets) == 4 and "xm1" in schematic_match(nets, schematic):
        return "input"
    return "csa_other"


def device_group(device, simulated, schematic):
    """Group of one ngspice device name, such as n.xdut.xchannel.xreset.xmerged17.nsg13_hv_nmos."""
    path = device.split(".")[1:] if "." in device else [device]
    if path == ["xdetector", "rshot"]:
        return "detector"
    if len(path) == 1 and path[0].startswith(("r", "sw")):
        return "board"
    if path[:2] != ["xdut", "xchannel"] or len(path) < 4:
        raise NoiseTableError(f"{device}: a noise source outside the channel's blocks")
    block, instance = path[2], path[3]
    cell = block[1:]
    found = simulated.get(cell, {}).get(instance)
    if found is None:
        raise NoiseTableError(f"{device}: {instance} is not in the simulated {cell}")
    nets, model = found
    if model == "cap_cmim":
        return "capacitors"
    if block in BLOCK_GROUPS:
        return BLOCK_GROUPS[block]
    if block == "xshaper":
        return SHAPER_ROLES.get(instance, "shaper_amp")
    if block not in ("xcsa", "xreset"):
        raise NoiseTableError(f"{device}: unknown block {block}")
    role = csa_role if cell == "csa" else reset_role
    return role(instance, nets, schematic.get(cell, {}))


def group_powers(frequency, densities, total, simulated, schematic):
    """Integrated output noise power (V^2) of every group, checked against the total."""
    powers = dict.fromkeys(GROUP_KEYS, 0.0)
    summed = np.zeros_like(frequency)
    for device, density in densities.items():
        if density.shape != frequency.shape or np.any(density < 0):
            raise NoiseTableError(f"{device}: density of another length or negative")
        powers[device_group(device, simulated, schematic)] += float(np.trapezoid(density ** 2, frequency))
        summed += density ** 2
    whole = float(np.trapezoid(total ** 2, frequency))
    if not whole > 0:
        raise NoiseTableError("the total spectrum is empty")
    if abs(float(np.trapezoid(summed, frequency)) - whole) > TOTAL_TOLERANCE * whole:
        raise NoiseTableError("the devices' densities do not add up to the total spectrum")
    return powers, whole


def run_figures(folder, netlists=ROOT / "build" / "netlist"):
    """ENC of every group and in total for one run folder of the noise_table bench."""
    folder = Path(folder)
    vectors = read_raw(folder / "noise_table.raw")
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise NoiseTableError(f"{folder}: the rawfile has no frequency or onoise_spectrum")
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise NoiseTableError(f"{netlist}: the simulated cells are missing")
    simulated = read_netlist(netlist.read_text())
    schematic = {cell: read_netlist((Path(netlists) / f"{cell}.spice").read_text()).get(cell, {})
                 for cell in ("csa", "reset")}
    if not all(schematic.values()):
        raise NoiseTableError("the schematic netlists of csa and reset are missing")
    frequency = vectors["frequency"]
    powers, whole = group_powers(frequency, device_densities(vectors), vectors["onoise_spectrum"],
                                 simulated, schematic)
    t, v = read_trace(folder / "enc_pulse.txt")
    height, peak_t, _ = measure.pulse_peak(t, v, 8e-6, 10e-6, 17e-6)
    per_electron = height / (PULSE_CHARGE / ELECTRON)
    figures = {key: math.sqrt(power) / per_electron for key, power in powers.items()}
    figures["total"] = math.sqrt(whole) / per_electron
    figures["peaking_ns"] = (peak_t - 10e-6) * 1e9
    return figures


def trimmed_code(folder):
    """The code that the enc bench trimmed to, from its printed figures."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise NoiseTableError(f"{log}: the enc bench's output is missing")
    match = re.search(r"(?m)^code\s*=\s*(\d+)\s*$", log.read_text(errors="replace"))
    if not match:
        raise NoiseTableError(f"{log}: no trimmed code printed")
    return int(match[1])


def write_table(target, runs, command, when=None):
    """The generated page from run folders of the enc bench (spec/enc/CORNER), one column
    each, named by the folder."""
    columns = {}
    for folder in runs:
        print(f"noise_table: reading {folder}", flush=True)
        figures = run_figures(folder)
        figures["enc_e"] = benches.enc(Path(folder))["enc_e"]
        figures["code"] = trimmed_code(folder)
        columns[Path(folder).name] = figures
    if not columns:
        raise NoiseTableError("no runs to tabulate")
    corners = list(columns)
    when = when or date.today().isoformat()

    def row(label, devices, key, digits=1):
        return [f"   * - {label}", f"     - {devices}"] + [f"     - {columns[corner][key]:.{digits}f}" for corner in corners]

    lines = [
        ".. Generated by python3 -m rowcharge.noise_table; do not edit.",
        f".. Made with: {command}",
        "",
        "Noise contributions",
        "===================",
        "",
        "Each figure below is the ENC that one group of devices would give alone, from",
        "ngspice's .noise at SHAPER_OUT (3 pF, 1 nA of dark current, the CSA and reset",
        "extracted) integrated from 100 Hz to 100 MHz and divided by the peak per electron",
        "of a 2 fC pulse in the same run. Each column is one run of the enc bench, at the",
        "code that the trim gives at its corner. The groups add in quadrature to the total,",
        "which is the enc bench's figure.",
        f"The table was made on {when} with ``{command}``.",
        "",
        ".. list-table:: ENC contributions (e rms)",
        "   :header-rows: 1",
        "",
        "   * - Block",
        "     - Devices",
    ]
    lines += [f"     - {corner}" for corner in corners]
    lines += row("Trim", "Code", "code", 0)
    for key, block, devices in GROUPS:
        lines += row(block, devices, key)
    lines += row("Total", "Sum in quadrature", "total")
    lines += row("enc bench", "enc_e", "enc_e")
    lines += row("Peaking time (ns)", "2 fC pulse", "peaking_ns", 0)
    Path(target).write_text("\n".join(lines) + "\n")
    print(f"noise_table: wrote {target}", flush=True)
    return columns


def main(argv):
    """`run [FOLDER]` prints one run's figures; `write PAGE ENC_RUN [ENC_RUN]...` writes the
    generated page from runs of the enc bench."""
    try:
        if len(argv) >= 2 and argv[1] == "run":
            folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
            for name, value in run_figures(folder).items():
                print(f"{name} = {value:.6g}")
            return 0
        if len(argv) >= 4 and argv[1] == "write":
            write_table(argv[2], argv[3:], "make noise-table")
            return 0
    except (NoiseTableError, MeasureError, WaveformError, OSError) as error:
        print(f"noise_table: {error}", file=sys.stderr)
        return 1
    print("usage: python3 -m rowcharge.noise_table run [FOLDER] | write PAGE ENC_RUN [ENC_RUN]...",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
