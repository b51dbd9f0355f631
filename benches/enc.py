#!/usr/bin/env python3
"""ENC bench at the trimmed code.

The code is the one that the trim gives at the corner: one decay at code 12 predicts it,
and neighbouring codes are measured until two of them bracket 10 us, exactly as the trim
bench takes each decay (benches/trim.py). At that code, .noise at SHAPER_OUT with the
device noise and the 1 nA dark current's shot noise (2kT/(q Idark)) is divided by the
peak per electron of a 2 fC transient in the same deck, with 3 pF on IN; an estimate.
The per-device densities are kept for the table of noise contributions.
"""

import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from rowcharge import benches, noise_table  # noqa: E402
from rowcharge.measure import MeasureError  # noqa: E402
from rowcharge.noise_table import NoiseTableError  # noqa: E402
from rowcharge.simulate import SimulationError, environment, run  # noqa: E402
from rowcharge.trim import TrimError, trim_from_nominal  # noqa: E402
from rowcharge.waveform import WaveformError  # noqa: E402
from trim import simulate as decay  # noqa: E402

NOISE = """
reset
echo "enc: noise analysis"
noise v(xdut.shaper_out) vevent dec 40 100 100meg 1
setplot noise1
set filetype=binary
write noise_table.raw
wrdata enc_noise.txt onoise_spectrum
setplot const

echo "enc: 2 fC pulse"
alterparam noise_resistor = 0
reset
save xdut.shaper_out
tran 5n 17u
wrdata enc_pulse.txt v(xdut.shaper_out)
"""

PULSE = "dc 0 ac 1 pwl(0 0 10u 0 10.001u {2f/tcoll*1e6} {10u+tcoll} {2f/tcoll*1e6} {10.001u+tcoll} 0)"


def main():
    try:
        print("enc: trim from one decay at code 12", flush=True)
        result = trim_from_nominal(decay)
        print(f"enc: code {result.code}, tau {result.tau * 1e6:.3f} us, after codes {sorted(result.measured)}",
              flush=True)
        folder = environment()[2]
        title = (f"enc at code {result.code}: .noise at SHAPER_OUT with 1 nA shot noise through 2kT/(q Idark), "
                 "over the peak per electron of a 2 fC transient, 3 pF; an estimate")
        run("enc", title, NOISE, code=result.code, noise_resistor=1, event=PULSE)
        figures = benches.enc(folder)
        cells = Path(environment()[1])
        if cells.resolve() != (folder / "cells.spice").resolve():
            shutil.copyfile(cells, folder / "cells.spice")
        groups = noise_table.run_figures(folder)
    except (SimulationError, TrimError, MeasureError, WaveformError, NoiseTableError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"enc: {error}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    print(f"tau_us = {result.tau * 1e6:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name in noise_table.GROUP_KEYS:
        print(f"noise_{name}_e = {groups[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
