"""Channel decks run from a command bench, on the models and cells that signoff gives."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PRELUDE = """{title}
.include {header}
.include {netlist}
.param cdet=3p idark={idark} tcoll=100n shot_noise=0 noise_current=1n noise_step=10n noise_resistor=0
.param code={code} vth=2.5 mon_en={mon_en}
.include {root}/benches/detector.spice
.include {root}/spice/rowcharge.spice
.include {root}/benches/board.spice
vevent event 0 0
vtest test_drive 0 {test}
xdut vdd 0 in test iref trim4 trim3 trim2 trim1 trim0 vth hit mon_en mon rowcharge
.include {root}/build/nodeset/channel.spice
.include {root}/benches/hold.spice
"""


def fell_back(log_text):
    """True when ngspice took its operating point from the short transient it runs
    after Newton, gmin and source stepping have all failed."""
    return "Transient op started" in log_text


class SimulationError(RuntimeError):
    """A deck that ngspice could not run, or whose operating point did not converge."""


def environment():
    """Header and netlist from signoff, and the run's folder."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if name not in os.environ]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set; run this bench through signoff")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])


def run(name, title, control, code=12, idark="1n", mon_en=0, test="1.65"):
    """Run the channel with the operating-point holds, then the given control lines; return the log."""
    header, netlist, folder = environment()
    deck = folder / f"{name}.sp"
    deck.write_text(PRELUDE.format(title=title, header=header, netlist=netlist, idark=idark, code=code,
                                   mon_en=mon_en, test=test, root=ROOT)
                    + ".control\n" + control.strip() + "\n.endc\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT,
                                cwd=folder, timeout=1800)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)", text):
        raise SimulationError(f"ngspice failed on {name}, see {log}")
    if fell_back(text):
        raise SimulationError(f"the operating point of {name} did not converge, see {log}")
    return text


def printed(text, name):
    """The value that a deck printed as 'name = value'."""
    match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not match:
        raise SimulationError(f"{name} was not printed")
    return float(match[1])
