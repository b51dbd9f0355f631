#!/usr/bin/env python3
"""Live trim bench: the trim search replayed with live code changes in one transient.

The channel starts settled at code 0 and the codes of a search are then put on the pins
in turn, each held for a wait before its 1 fC test step, with MON_EN high, 10 pF on MON,
1 nA dark current DC and noise off. The search runs on the live time constants. Where it
asks for a code that the transient did not hold in that order, the codes it asked for so
far are kept, the rest of the search is planned on a 1/(18 + code) law fitted to the
readings, and the transient is run again.
"""

import argparse
import importlib.util
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rowcharge.simulate import PRELUDE, ROOT, SimulationError, environment, operating_point_error  # noqa: E402
from rowcharge.trim import DecayWindow, OutOfRange, TrimError, decay_tau, search  # noqa: E402
from rowcharge.waveform import WaveformError, read_trace  # noqa: E402

START_CODE = 0
BITS = 5
BASE_UNITS = 18
ROUNDS = 4

# The longest return of CSA_OUT to within 1 mV of VREF after a change between codes 0
# and 16 (code_change bench at tt) was 71.9 ms
WAIT = 75e-3

# The first change waits for the tie of S to open at 0.5 us
FIRST_CHANGE = 200e-6
PIN_EDGE = 10e-9
TEST_HIGH = 1.65
TEST_STEP = 0.020
TEST_EDGE = 20e-9
GRID = 50e-9
WINDOW = DecayWindow()
MARGIN = 1e-6
GAP = 10e-6


@dataclass
class Replay:
    """Outcome of a replayed search: the result, the live time constants and the sequence held."""

    code: int
    tau: float
    taus: dict
    sequence: list
    rounds: int
    out_of_range: str = ""


class Unmeasured(LookupError):
    """A code that the search asked for out of the order that the transient held."""

    def __init__(self, code):
        super().__init__(f"code {code} was not held in this order")
        self.code = code


def check_sequence(sequence):
    """Refuse an empty sequence, a repeated code or one outside the DAC."""
    codes = [int(code) for code in sequence]
    if not codes:
        raise TrimError("the code sequence is empty")
    if len(set(codes)) != len(codes):
        raise TrimError(f"the code sequence {codes} repeats a code")
    for code in codes:
        if not 0 <= code < 1 << BITS:
            raise TrimError(f"code {code} is outside 0 to {(1 << BITS) - 1}")
    return codes


def schedule(sequence, wait, first=FIRST_CHANGE):
    """Change and test-step times of each code, and the stop time of the transient."""
    if not wait > WINDOW.baseline + MARGIN:
        raise TrimError(f"wait of {wait:g} s leaves no baseline before the test step")
    times = []
    change = first
    for code in check_sequence(sequence):
        step = change + wait
        times.append((code, change, step))
        change = step + WINDOW.length + MARGIN + GAP
    return times, times[-1][2] + WINDOW.length + 2 * MARGIN


def bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def pin_sources(times, start=START_CODE):
    """Norton current sources that move each trim pin from the start code through the sequence.

    A current of vdd/1 kOhm into a pin moves it by vdd behind the board's 1 kOhm, so the
    operating point is solved at the start code on the board's own pin sources.
    """
    lines = [".param pin_current={vdd/1e3}"]
    base = bits(start)
    for bit in range(BITS):
        points = ["0 0"]
        level = 0
        for code, change, _ in times:
            new = bits(code)[bit] - base[bit]
            if new != level:
                points.append(f"{ns(change)}n {current(level)} {ns(change + PIN_EDGE)}n {current(new)}")
                level = new
        lines.append(f"istep{bit} 0 trim{bit} pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def current(level):
    return {0: "0", 1: "{pin_current}", -1: "{-pin_current}"}[level]


def ns(time):
    return int(round(time * 1e9))


def test_drive(times):
    """TEST as a staircase that falls 20 mV (1 fC) at each step, with points every 50 ns
    across each read.

    The points force the solver onto the 50 ns steps of the fresh-op trim bench while
    MON is read, and leave it free during the waits. TEST keeps falling rather than
    returning between codes, because a return would pull CSA_OUT down and start the
    servo's fast path.
    """
    points = [(0, TEST_HIGH)]
    for index, (_, _, step) in enumerate(times):
        high = TEST_HIGH - TEST_STEP * index
        low = high - TEST_STEP
        step_ns, edge_ns, grid_ns = ns(step), ns(TEST_EDGE), ns(GRID)
        start_ns = ns(step - WINDOW.baseline - MARGIN)
        stop_ns = ns(step + WINDOW.length + MARGIN)
        points += [(time, high) for time in range(start_ns, step_ns + 1, grid_ns)]
        if points[-1][0] != step_ns:
            points.append((step_ns, high))
        points += [(time, low) for time in range(step_ns + edge_ns, stop_ns + 1, grid_ns)]
    rows = [" ".join(f"{time}n {level:.4f}" for time, level in points[at:at + 8]) for at in range(0, len(points), 8)]
    return "pwl(\n+ " + "\n+ ".join(rows) + ")"


def decay_times(t, v, times):
    """Time constant of each code's decay, read from its own slice of MON."""
    taus = {}
    for code, _, step in times:
        keep = (t >= step - WINDOW.baseline - MARGIN) & (t <= step + WINDOW.length + MARGIN)
        if np.count_nonzero(keep) < 4:
            raise TrimError(f"code {code}: MON holds no read around the step at {step:g} s")
        taus[code] = decay_tau(t[keep], v[keep], [step], WINDOW)
    return taus


def planned_sequence(order, taus):
    """Codes that a search would ask for, in order.

    The search reads taus for the codes of order where it asks for them in that order,
    and elsewhere a tau proportional to 1/(18 + code) (Ik of the DAC) scaled to the mean
    of every reading in taus.
    """
    if not taus:
        raise TrimError("no reading to plan the search from")
    scale = float(np.mean([tau * (BASE_UNITS + code) for code, tau in taus.items()]))
    asked = []

    def measure(code):
        asked.append(code)
        position = len(asked) - 1
        if position < len(order) and order[position] == code:
            return taus[code]
        return scale / (BASE_UNITS + code)

    try:
        search(measure, bits=BITS)
    except OutOfRange:
        pass
    return asked


def replay(sequence, measure_live, rounds=ROUNDS, report=print):
    """Run the search on live time constants, simulating again where it leaves the sequence.

    measure_live(sequence) returns {code: tau} for one transient that holds the codes in
    that order. A code counts as measured only where it stands at its place in the order
    that the search asks for codes, because each code's reading depends on the codes before it.
    """
    sequence = check_sequence(sequence)
    for round_number in range(1, rounds + 1):
        report(f"round {round_number}: codes {' '.join(str(code) for code in sequence)}")
        taus = measure_live(sequence)
        asked = []

        def measure(code):
            asked.append(code)
            if len(asked) > len(sequence) or sequence[len(asked) - 1] != code:
                raise Unmeasured(code)
            return taus[code]

        try:
            result = search(measure, bits=BITS)
        except Unmeasured as missing:
            report(f"round {round_number}: the search asked for code {missing.code} after {asked[:-1]}")
            sequence = planned_sequence(asked[:-1], taus)
            continue
        except OutOfRange as error:
            return Replay(error.result.code, error.result.tau, taus, sequence, round_number, str(error))
        return Replay(result.code, result.tau, taus, sequence, round_number)
    raise TrimError(f"the search still left the held codes after {rounds} rounds")


# Move the tie of S to the solved S, so that it carries no current when it opens and the
# pair is settled at the start code; where Newton misses there, the probe's op stands
SETTLE_TIE = """op
let s_now = v(xdut.xchannel.xreset.s)
alterparam nodeset_s_level = $&s_now
reset
op
let balance = abs(v(xdut.csa_out) - v(xdut.xchannel.vref))
if balance > 0.1
  alterparam nodeset_s_level = 0
  reset
end
let settled_mv = balance * 1000
echo "settled_mv = $&settled_mv"
destroy all
"""


def run_deck(name, title, extra, control, test):
    """Run the channel deck with extra netlist lines; return the log text."""
    header, netlist, folder = environment()
    deck = folder / f"{name}.sp"
    deck.write_text(PRELUDE.format(title=title, header=header, netlist=netlist, idark="1n", code=START_CODE,
                                   mon_en=1, test=test, root=ROOT, noise_resistor=0, event="0")
                    + extra + ".control\nset num_threads=1\nset probe_node = xdut.csa_out\n"
                    + f".include {ROOT}/benches/op_probe.control\n" + SETTLE_TIE + control.strip() + "\n.endc\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    problem = operating_point_error(text)
    if problem:
        raise SimulationError(f"{name}: {problem}, see {log}")

    # Errors of the probe's failed attempts stand before its last balance line
    analyses = text[list(re.finditer(r"(?m)^op_balance_mv", text))[-1].end():]
    if result.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)", analyses):
        raise SimulationError(f"ngspice failed on {name}, see {log}")
    return text


class LiveChannel:
    """One transient a round, each on its own files."""

    def __init__(self, wait):
        self.wait = wait
        self.rounds = 0

    def __call__(self, sequence):
        self.rounds += 1
        times, stop = schedule(sequence, self.wait)
        wave = environment()[2] / f"live_mon_{self.rounds}.txt"
        control = f"save mon\ntran 50n {stop:.9g} 0 20u\nwrdata {wave} v(mon)\n"
        print(f"simulating {stop * 1e3:.1f} ms with codes {sequence}", flush=True)
        run_deck(f"live_{self.rounds}",
                 f"live trim round {self.rounds}: codes {' '.join(map(str, sequence))} from code {START_CODE}, "
                 f"{self.wait * 1e3:g} ms a code, 1 fC test step and MON decay each, 1 nA dark current DC, noise off",
                 pin_sources(times), control, test_drive(times))
        taus = decay_times(*read_trace(wave), times)
        for code in sequence:
            print(f"live code {code:2d}: tau {taus[code] * 1e6:.3f} us", flush=True)
        return taus


def fresh_bench():
    """The fresh-op trim bench, whose simulate(code) settles a new operating point a code."""
    spec = importlib.util.spec_from_file_location("trim_bench", Path(__file__).resolve().parent / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--wait-ms", type=float, default=WAIT * 1e3, help="time each code is held before its test step")
    options = parser.parse_args()
    failures = []

    # Fresh-op search for the sequence and the comparison
    print("fresh-op search", flush=True)
    bench = fresh_bench()
    readings = {}

    def fresh_measure(code):
        readings[code] = bench.simulate(code)
        return readings[code]

    fresh = None
    try:
        fresh = search(fresh_measure, bits=BITS)
        sequence = list(fresh.measured)
    except OutOfRange as error:
        fresh = error.result
        sequence = list(fresh.measured)
        failures.append(f"fresh-op search out of range: {error}")
    except (SimulationError, TrimError, WaveformError) as error:
        failures.append(f"fresh-op search failed: {error}")
        sequence = planned_sequence(list(readings), readings) if readings else []
        print(f"fresh-op search failed after codes {list(readings)}; planned codes {sequence}", flush=True)

    # Live replay
    live = None
    try:
        print(f"live replay, {options.wait_ms:g} ms a code", flush=True)
        live = replay(sequence, LiveChannel(options.wait_ms * 1e-3))
        if live.out_of_range:
            failures.append(f"live search out of range: {live.out_of_range}")
    except (SimulationError, TrimError, WaveformError) as error:
        failures.append(f"live replay failed: {error}")

    # Both searches side by side
    if live:
        print("code  live tau (us)  fresh tau (us)")
        for code in live.sequence:
            fresh_tau = f"{readings[code] * 1e6:14.3f}" if code in readings else f"{'-':>14}"
            print(f"{code:4d}  {live.taus[code] * 1e6:13.3f}  {fresh_tau}")
        print(f"live_rounds = {live.rounds}")
        print(f"live_code = {live.code}")
        print(f"live_tau_us = {live.tau * 1e6:.4f}")
    if fresh:
        print(f"fresh_code = {fresh.code}")
        print(f"fresh_tau_us = {fresh.tau * 1e6:.4f}")
    for failure in failures:
        print(f"live_trim: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
