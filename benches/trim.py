#!/usr/bin/env python3
"""Trim bench: the product trim search on the simulated channel.

Each code is simulated from its own operating point, which stands for a tester that
waits for the dark-current servo to settle after every code change. TEST steps down
by 20 mV (1 fC through Cinj) and MON is read with MON_EN high and a 10 pF pad load.
The detector carries 1 nA DC with its shot noise off, and one decay is taken a code.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rowcharge.trim import TrimError, decay_tau, search  # noqa: E402
from rowcharge.waveform import WaveformError, read_trace  # noqa: E402

NOMINAL_CODE = 12
STEP_TIME = 40e-6

DECK = """trim code {code}: 1 fC test step on TEST, MON decay with MON_EN high and 10 pF, 1 nA dark current DC, noise off
.include {header}
.include {netlist}
.param cdet=3p idark=1n tcoll=100n shot_noise=0 noise_current=1n noise_step=10n noise_resistor=0
.param code={code} vth=2.5 mon_en=1
.include {root}/benches/detector.spice
.include {root}/spice/rowcharge.spice
.include {root}/benches/board.spice
vevent event 0 0
vtest test_drive 0 pwl(0 1.65 40u 1.65 40.02u 1.63)
xdut vdd 0 in test iref trim4 trim3 trim2 trim1 trim0 vth hit mon_en mon rowcharge
.control
set num_threads=1
save mon
tran 50n 105u
wrdata {wave} v(mon)
.endc
.end
"""


def simulate(folder, code):
    """Run one code and return the time constant of its MON decay."""
    wave = folder / f"trim_mon_{code}.txt"
    deck = folder / f"trim_{code}.sp"
    deck.write_text(DECK.format(code=code, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                root=ROOT, wave=wave))
    log = folder / f"trim_{code}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT,
                                cwd=folder, timeout=1800)
    if result.returncode != 0:
        raise TrimError(f"ngspice failed on code {code}, see {log}")
    t, v = read_trace(wave)
    tau = decay_tau(t, v, [STEP_TIME])
    print(f"code {code:2d}: tau {tau * 1e6:.3f} us", flush=True)
    return tau


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if name not in os.environ:
            print(f"trim: {name} is not set", file=sys.stderr)
            return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    print(f"trim search at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    try:
        result = search(lambda code: simulate(folder, code))
        untrimmed = result.measured.get(NOMINAL_CODE) or simulate(folder, NOMINAL_CODE)
    except (TrimError, WaveformError, subprocess.TimeoutExpired) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    print(f"tau_us = {result.tau * 1e6:.4f}")
    print(f"tau_untrimmed_us = {untrimmed * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
