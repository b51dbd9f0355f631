#!/usr/bin/env python3
"""Block benches at the crossings"""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rowcharge.simulate import FALLBACK_NOTE  # noqa: E402

BLOCKS = ROOT / "benches" / "blocks"
NETLISTS = ROOT / "build" / "netlist"
PARALLEL = 2

# A hung ngspice is recorded as not working; the longest bench (reset) takes about 5 minutes
HANG_SECONDS = 3600

PRINTING = threading.Lock()


def report(message):
    with PRINTING:
        print(f"crossings: {message}", flush=True)


class CrossingError(RuntimeError):
    """A deck that cannot be written for a crossing."""


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str
    about: str


CROSSINGS = [
    Crossing("tt", "tt", 3.3, 27, "typ", "typical, the reference"),
    Crossing("slow_cold", "ss", 3.0, 0, "wcs", "slow and cold at low supply"),
    Crossing("fast_hot", "ff", 3.0, 70, "bcs", "fast and hot at low supply"),
    Crossing("slow_bcs", "ss", 3.0, 70, "bcs", "slow transistors against best-case passives"),
    Crossing("fast_wcs", "ff", 3.6, 0, "wcs", "fast transistors against worst-case passives"),
]


@dataclass(frozen=True)
class Check:
    figure: str
    low: float | None
    high: float | None
    text: str
    row: bool = False

    def problem(self, value):
        """Why value fails this check, or None."""
        if (self.low is not None and value < self.low) or (self.high is not None and value > self.high):
            return f"{self.figure} = {value:.4g} ({self.text})"
        return None


@dataclass(frozen=True)
class Block:
    name: str
    figures: list
    shown: list
    checks: list = field(default_factory=list)


def within(figure, nominal, share, text):
    return Check(figure, nominal * (1 - share), nominal * (1 + share), text)


# Figures of each bench, the few shown in the summary, and the conditions for working
# (row=True: a condition taken from a row of the specification)
BLOCK_LIST = [
    Block("bias",
          ["own_ua", "vref_v", "vref_sh_v", "iref_pin_v", "ib_csa_ua", "ib_sh_ua", "ib_disc_ua", "ib_dac_ua",
           "ib_mon_ua", "ib_sh_compliance", "rc_vref_us", "rc_vref_sh_us"],
          ["ib_csa_ua", "vref_v", "vref_sh_v"],
          [within("ib_csa_ua", 10, 0.1, "IB_CSA within 10% of 10 uA"),
           within("ib_sh_ua", 5, 0.1, "IB_SH within 10% of 5 uA"),
           within("ib_disc_ua", 2, 0.1, "IB_DISC within 10% of 2 uA"),
           within("ib_dac_ua", 1, 0.1, "IB_DAC within 10% of 1 uA"),
           within("ib_mon_ua", 5, 0.1, "IB_MON within 10% of 5 uA"),
           within("ib_sh_compliance", 1, 0.05, "IB_SH moves under 5% from 2.5 V to 1.0 V")]),
    Block("csa",
          ["in_v", "out_offset_mv", "pm_deg_cdet0", "pm_deg_cdet5", "pm_deg_cdet10", "crossover_hz_cdet0",
           "loop_dc_db_cdet0", "follower_pole_hz", "open_loop_db_at_1.0", "open_loop_db_at_1.5",
           "open_loop_db_at_1.9", "step_mv_1u", "step_mv_51u", "step_mv_101u", "rise_ns_1u", "charge_error_pct",
           "decay_tau_us"],
          ["pm_deg_cdet0", "step_mv_1u", "open_loop_db_at_1.5"],
          [Check("out_offset_mv", -10, 10, "CSA_OUT within 10 mV of VREF"),
           Check("open_loop_db_at_1.5", 60, None, "open-loop gain at least 60 dB with CSA_OUT at 1.5 V and VDD at 3.0 V"),
           Check("pm_deg_cdet0", 50, None, "phase margin at least 50 deg", row=True),
           Check("pm_deg_cdet5", 50, None, "phase margin at least 50 deg", row=True),
           Check("pm_deg_cdet10", 50, None, "phase margin at least 50 deg", row=True),
           Check("charge_error_pct", -1, 1, "15 fC step within 1% of 15 times the 1 fC step", row=True)]),
    Block("discriminator",
          ["hysteresis_mv_1.43", "centre_mv_1.43", "rise_ns_1.43", "fall_ns_1.43", "idle_ua_1.43", "active_ua_1.43",
           "hysteresis_mv_2.1", "centre_mv_2.1", "rise_ns_2.1", "fall_ns_2.1"],
          ["hysteresis_mv_1.43", "rise_ns_1.43", "fall_ns_1.43"],
          [Check("hysteresis_mv_1.43", 0, None, "hysteresis positive"),
           Check("hysteresis_mv_2.1", 0, None, "hysteresis positive"),
           Check("rise_ns_1.43", 0, 500, "HIT within 500 ns at 10 mV overdrive"),
           Check("fall_ns_1.43", 0, 500, "HIT within 500 ns at 10 mV overdrive"),
           Check("rise_ns_2.1", 0, 500, "HIT within 500 ns at 10 mV overdrive"),
           Check("fall_ns_2.1", 0, 500, "HIT within 500 ns at 10 mV overdrive")]),
    Block("monitor",
          ["gain", "bandwidth_hz", "input_ff", "step_gain", "decay_tau_us", "leak_pa_at_0.5", "leak_pa_at_2.5"],
          ["gain", "decay_tau_us"],
          [within("gain", 1, 0.1, "gain within 10% of 1"),
           within("decay_tau_us", 10, 0.01, "a 10 us decay read on MON within 1%, because the trim reads tau_f there")]),
    Block("shaper",
          ["s1_offset_mv", "out_offset_mv", "stage1_pm_deg", "stage2_pm_deg", "stage1_crossover_mhz",
           "stage2_crossover_mhz", "gain_mv_per_fc", "linearity_pct", "peaking_ns", "stage1_low_mv",
           "undershoot_mv", "supply_ua"],
          ["stage1_pm_deg", "stage2_pm_deg", "linearity_pct", "peaking_ns"],
          [Check("s1_offset_mv", -50, 50, "stage 1 output within 50 mV of VREF_SH"),
           Check("out_offset_mv", -50, 50, "SHAPER_OUT within 50 mV of VREF_SH"),
           Check("stage1_pm_deg", 50, None, "phase margin at least 50 deg", row=True),
           Check("stage2_pm_deg", 50, None, "phase margin at least 50 deg", row=True),
           Check("linearity_pct", None, 1, "peak linear within 1% from 1 to 15 fC", row=True)]),
    Block("dac",
          ["ik_na_code0", "ik_na_code12", "ik_na_code31", "tau_ratio_code0", "tau_ratio_code31",
           "largest_step_pct", "smallest_step_pct", "supply_ua_code0", "supply_ua_code31"],
          ["ik_na_code12", "tau_ratio_code0", "tau_ratio_code31", "largest_step_pct"],
          [Check("smallest_step_pct", 0, None, "monotonic"),
           Check("largest_step_pct", None, 12, "steps under 12%, the width of the 9.4 to 10.6 us window", row=True)]),
    Block("reset",
          [f"{name}_code{code}" for code in (12, 0, 31)
           for name in ("s_v", "offset_mv", "drift_mv", "pz_dc_pa", "step_mv_1fc", "step_mv_15fc", "pz_ratio_1fc",
                        "pz_ratio_15fc", "tau_us")],
          ["tau_us_code0", "tau_us_code12", "tau_us_code31", "offset_mv_code12"],
          [Check(f"offset_mv_code{code}", -1, 1, "reset pair balanced within 1 mV with S held")
           for code in (12, 0, 31)]
          + [Check(f"drift_mv_code{code}", -10, 10,
                 "baseline held within 10 mV over 280 us with the servo free") for code in (12, 0, 31)]
          + [Check(f"step_mv_1fc_code{code}", 5, 20, "1 fC step of 5 to 20 mV on CSA_OUT") for code in (12, 0, 31)]
          + [Check("tau_us_code0", 9.4, None, "trim range reaches 9.4 to 10.6 us at code 0", row=True),
             Check("tau_us_code31", None, 10.6, "trim range reaches 9.4 to 10.6 us at code 31", row=True)]),
]
BLOCK_NAMES = [block.name for block in BLOCK_LIST]


def models_folder():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CrossingError("PDK_ROOT is not set")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    for name in ("cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib"):
        if not (folder / name).is_file():
            raise CrossingError(f"{folder / name} is missing")
    return folder


def crossing_deck(text, crossing, models, netlists):
    """The deck text with the crossing's libraries, supply and temperature and absolute includes."""
    lines = text.splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise CrossingError("the deck has no title line")
    if not re.search(r"(?m)^\s*set\s+num_threads\s*=\s*1\s*$", text):
        raise CrossingError("the deck does not set num_threads=1")
    libraries = {"cornerMOShv.lib": f"mos_{crossing.process}", "cornerRES.lib": f"res_{crossing.passives}",
                 "cornerCAP.lib": f"cap_{crossing.passives}"}
    found = set()
    supply = 0
    output = [lines[0], f".temp {crossing.temp:g}"]
    for line in lines[1:]:
        library = re.fullmatch(r"\s*\.lib\s+(\S+)\s+\S+\s*", line, re.IGNORECASE)
        include = re.fullmatch(r"\s*\.include\s+\S*/build/netlist/(\w+\.spice)\s*", line, re.IGNORECASE)
        if library:
            name = Path(library[1]).name
            if name not in libraries:
                raise CrossingError(f"unknown library {library[1]}")
            found.add(name)
            line = f".lib {models / name} {libraries[name]}"
        elif include:
            cell = netlists / include[1]
            if not cell.is_file():
                raise CrossingError(f"{cell} is missing; run make netlists")
            line = f".include {cell}"
        elif re.match(r"\s*\.temp\b", line, re.IGNORECASE):
            continue
        elif re.match(r"\s*\.param\b.*\bvdd\s*=", line, re.IGNORECASE):
            line, count = re.subn(r"\bvdd\s*=\s*[^\s{}]+", f"vdd={crossing.vdd:g}", line, count=1)
            supply += count
        output.append(line)
    missing = sorted(set(libraries) - found)
    if missing:
        raise CrossingError(f"the deck loads no {', '.join(missing)}")
    if supply != 1:
        raise CrossingError("the deck has no single .param vdd to set")
    return "\n".join(output) + "\n"


def run_problems(log_text, returncode):
    """Why a run cannot be trusted: ngspice errors, a failed measure, the transient fallback
    or the bench's own failure note. Lines inside the deck's op search (between
    op_search_begin and op_search_end) are left out, because a search tries points that may
    fail; the deck prints the figures that judge the op it found."""
    problems = []
    if returncode != 0:
        problems.append(f"ngspice exited with {returncode}")
    searching = False
    for line in log_text.splitlines():
        text = line.strip()
        if text == "op_search_begin":
            searching = True
        elif text == "op_search_end":
            searching = False
        elif searching:
            continue
        elif re.match(r"(Error|error:)", text):
            problems.append(f"ngspice: {text}")
        elif text.startswith("meas") and text.endswith("failed!"):
            problems.append(f"failed measure: {text}")
        elif "timestep too small" in text.lower():
            problems.append(f"ngspice: {text}")
        elif FALLBACK_NOTE in text:
            problems.append("an analysis took its operating point from ngspice's transient fallback")
        elif "FAILED" in text:
            problems.append(f"bench: {text}")
    if searching:
        problems.append("the op search did not finish")
    unique = []
    for problem in problems:
        if problem not in unique:
            unique.append(problem)
    return unique


def read_figures(log_text, names):
    """{name: value} for each name printed as 'name = number'; a missing, repeated or
    garbled figure is a problem."""
    values, problems = {}, []
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=(.*)$", log_text)
        if not found:
            problems.append(f"{name} was not printed")
            continue
        if len(found) > 1:
            problems.append(f"{name} was printed {len(found)} times")
            continue
        try:
            value = float(found[0].strip())
        except ValueError:
            problems.append(f"{name} is not a number: {found[0].strip()!r}")
            continue
        if not math.isfinite(value):
            problems.append(f"{name} is not finite")
            continue
        values[name] = value
    return values, problems


def judge(block, log_text, returncode):
    """(figures, works, meets, reasons) of one run."""
    problems = run_problems(log_text, returncode)
    figures, missing = read_figures(log_text, block.figures)
    problems += missing
    works = not problems
    misses = []
    for check in block.checks:
        if check.figure not in figures:
            continue
        problem = check.problem(figures[check.figure])
        if problem:
            (misses if check.row else problems).append(problem)
    works = works and not problems
    return figures, works, works and not misses, problems + [f"row: {miss}" for miss in misses]


def run_one(block, crossing, folder, models, netlists, environment):
    """Write, run and judge one deck, and report its verdict; returns a result row."""
    result = run_deck(block, crossing, folder, models, netlists, environment)
    target = folder / f"{block.name}_{crossing.name}"
    target.mkdir(parents=True, exist_ok=True)
    (target / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    reason = "" if result["works"] and result["meets"] else ": " + "; ".join(result["reasons"])
    report(f"{block.name} at {crossing.name}: {verdict(result)}{reason}")
    return result


def run_deck(block, crossing, folder, models, netlists, environment):
    target = folder / f"{block.name}_{crossing.name}"
    target.mkdir(parents=True, exist_ok=True)
    netlist = netlists / f"{block.name}.spice"
    stamp = time.strftime("%Y-%m-%d %H:%M:%S", time.gmtime(netlist.stat().st_mtime)) if netlist.is_file() else "missing"
    result = {"block": block.name, "crossing": crossing.name, "netlist_utc": stamp, "figures": {}}
    report(f"{block.name} at {crossing.name} ({crossing.about}) started")
    try:
        deck = crossing_deck((BLOCKS / f"{block.name}.spice").read_text(), crossing, models, netlists)
    except (CrossingError, OSError) as error:
        result.update(works=False, meets=False, reasons=[f"deck: {error}"])
        return result
    (target / "deck.spice").write_text(deck)
    log = target / "run.log"
    if log.exists():
        log.unlink()
    started = time.time()
    try:
        completed = subprocess.run(["ngspice", "-b", "-o", str(log), "deck.spice"], cwd=target, env=environment,
                                   stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT, timeout=HANG_SECONDS)
        returncode = completed.returncode
    except subprocess.TimeoutExpired:
        result.update(works=False, meets=False, reasons=[f"ngspice still running after {HANG_SECONDS} s"])
        return result
    except OSError as error:
        result.update(works=False, meets=False, reasons=[f"ngspice: {error}"])
        return result
    text = log.read_text(errors="replace") if log.exists() else ""
    if not text:
        result.update(works=False, meets=False, reasons=["ngspice wrote no log"])
        return result
    figures, works, meets, reasons = judge(block, text, returncode)
    result.update(figures=figures, works=works, meets=meets, reasons=reasons, seconds=time.time() - started)
    return result


def saved_results(folder):
    """Every saved result in the folder, in the order of the blocks and crossings."""
    results = []
    for block in BLOCK_LIST:
        for crossing in CROSSINGS:
            path = folder / f"{block.name}_{crossing.name}" / "result.json"
            if path.is_file():
                results.append(json.loads(path.read_text()))
    return results


def verdict(result):
    if not result["works"]:
        return "does not work"
    return "works" if result["meets"] else "works, misses a row"


def status(result):
    if not result["works"]:
        return "no"
    return "yes" if result["meets"] else "yes, misses a row"


def write_tables(folder, results):
    by_name = {block.name: block for block in BLOCK_LIST}
    with open(folder / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "crossing", "figure", "value"])
        for result in results:
            for name, value in result["figures"].items():
                writer.writerow([result["block"], result["crossing"], name, f"{value:.6g}"])
    lines = ["| Block | Crossing | Figures | Works | Reason |", "|---|---|---|---|---|"]
    for result in results:
        shown = ", ".join(f"{name} {result['figures'][name]:.4g}" for name in by_name[result["block"]].shown
                          if name in result["figures"])
        lines.append(f"| {result['block']} | {result['crossing']} | {shown} | {status(result)} | "
                     f"{'; '.join(result['reasons'])} |")
    netlists = sorted({(result["block"], result["netlist_utc"]) for result in results})
    lines += ["", "Netlists (UTC): " + ", ".join(f"{block} {stamp}" for block, stamp in netlists)]
    (folder / "table.md").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block bench at the crossings")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--block", action="append", choices=BLOCK_NAMES, help="only this block (repeatable)")
    parser.add_argument("--crossing", action="append", choices=[c.name for c in CROSSINGS],
                        help="only this crossing (repeatable)")
    options = parser.parse_args(argv)
    try:
        models = models_folder()
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    environment = dict(os.environ, PDK="ihp-sg13g2",
                       SPICE_USERINIT_DIR=str(models.parent))
    blocks = [block for block in BLOCK_LIST if not options.block or block.name in options.block]
    crossings = [c for c in CROSSINGS if not options.crossing or c.name in options.crossing]
    folder = options.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Run two at a time, the reset and DAC last (their order in BLOCK_LIST)
    jobs = [(block, crossing) for block in blocks for crossing in crossings]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        results = list(pool.map(lambda job: run_one(*job, folder, models, NETLISTS, environment), jobs))

    # The table holds every saved run in the folder, so a rerun of one block updates it
    write_tables(folder, saved_results(folder))
    failed = [f"{r['block']} at {r['crossing']}" for r in results if not r["works"]]
    missed = [f"{r['block']} at {r['crossing']}" for r in results if r["works"] and not r["meets"]]
    print(f"crossings: {len(results)} runs, table in {folder / 'table.md'}")
    print(f"crossings: not working: {', '.join(failed) or 'none'}")
    print(f"crossings: missing a row: {', '.join(missed) or 'none'}")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
