#!/usr/bin/env python3
"""Trim bench: the product trim search on the simulated channel.

Each code is simulated from its own operating point (the settled servo), which stands
for a tester that waits for the dark-current servo to settle after every code change.
The first code finds it from the corner's starting values with S tied as
benches/hold.spice says, and every code starts with the tie at the S of the code
before. TEST steps down by 20 mV (1 fC through Cinj) and MON is read with MON_EN high
and a 10 pF pad load. The detector carries 1 nA DC with its shot noise off, and one
decay is taken a code.
"""

import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rowcharge.simulate import BALANCE_LIMIT_MV, SimulationError, environment, printed, run  # noqa: E402
from rowcharge.trim import TrimError, decay_tau, search  # noqa: E402
from rowcharge.waveform import WaveformError, read_trace  # noqa: E402

NOMINAL_CODE = 12
STEP_TIME = 40e-6

# The transient keeps the probe's own tie and starting values, so that its op is the
# problem that the probe has just solved. (Moving the tie to the S that the probe solved
# made a different problem, and at one mismatch sample at tt Newton, gmin and source
# stepping all failed on it; the tie opens at 0.5 us, long before the test step, and
# carries femtoamps at the op either way.)
CONTROL = """
reset
save mon xdut.csa_out xdut.xchannel.vref xdut.xchannel.xreset.s
tran 50n 105u
let tie_balance = abs(v(xdut.csa_out)[0] - v(xdut.xchannel.vref)[0])
{report}
"""

# After the first code the probe is left out: the transient's own op starts with the
# tie at the S of the code before. M4 carries the dark current and only a tenth of Ik/2,
# so S moves by about 1 mV between codes and the tie carries about 1 fA.
DIRECT = """
alterparam nodeset_s_level = {s_level}
reset
save mon xdut.csa_out xdut.xchannel.vref xdut.xchannel.xreset.s
tran 50n 105u
let tie_balance = abs(v(xdut.csa_out)[0] - v(xdut.xchannel.vref)[0])
let op_balance_mv = tie_balance * 1000
echo "op_balance_mv = $&op_balance_mv"
{report}
"""

REPORT = """let tie_balance_mv = tie_balance * 1000
echo "tie_balance_mv = $&tie_balance_mv"
let s_start = v(xdut.xchannel.xreset.s)[0]
echo "s_start_v = $&s_start"
wrdata {wave} v(mon)"""

TEST_STEP = "pwl(0 1.65 40u 1.65 40.02u 1.63)"
solved = {}


def simulate(code):
    """Run one code and return the time constant of its MON decay."""
    folder = environment()[2]
    wave = folder / f"trim_mon_{code}.txt"
    title = f"trim code {code}: 1 fC test step on TEST, MON decay with MON_EN high and 10 pF, 1 nA dark current DC, noise off"
    report = REPORT.format(wave=wave)
    text = None
    if "s" in solved:
        try:
            text = run(f"trim_{code}", title, DIRECT.format(s_level=solved["s"], report=report), code=code,
                       mon_en=1, test=TEST_STEP, probe=False)
        except SimulationError as error:
            print(f"code {code:2d}: {error}; solving it again from the probe", flush=True)
    if text is None:
        text = run(f"trim_{code}_probe", title, CONTROL.format(report=report), code=code, mon_en=1, test=TEST_STEP)
    balance = printed(text, "tie_balance_mv")
    if not balance <= BALANCE_LIMIT_MV:
        raise SimulationError(f"code {code}: CSA_OUT starts {balance:.1f} mV from VREF")
    solved["s"] = printed(text, "s_start_v")
    tau = decay_tau(*read_trace(wave), [STEP_TIME])
    print(f"code {code:2d}: tau {tau * 1e6:.3f} us, CSA_OUT {balance:.2f} mV from VREF at the start", flush=True)
    return tau


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--code", type=int, help="measure this code alone, untrimmed, instead of searching")
    options = parser.parse_args()
    try:
        if options.code is not None:
            if not 0 <= options.code < 32:
                raise TrimError(f"code {options.code} is outside 0 to 31")
            print(f"tau_untrimmed_us = {simulate(options.code) * 1e6:.4f}")
            return 0
        result = search(simulate)
        untrimmed = result.measured.get(NOMINAL_CODE) or simulate(NOMINAL_CODE)
    except (SimulationError, TrimError, WaveformError, subprocess.TimeoutExpired) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    print(f"tau_us = {result.tau * 1e6:.4f}")
    print(f"tau_untrimmed_us = {untrimmed * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
