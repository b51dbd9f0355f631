"""Channel decks run from a command bench, on the models and cells that signoff gives."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PRELUDE = """{title}
.include {header}
.include {netlist}
.param cdet=3p idark={idark} tcoll=100n shot_noise=0 noise_current=1n noise_step=10n noise_resistor={noise_resistor}
.param code={code} vth=2.5 mon_en={mon_en}
.include {root}/benches/detector.spice
.include {root}/spice/rowcharge.spice
.include {root}/benches/board.spice
vevent event 0 {event}
* TEST is driven from VDD, its levels given at the corner's supply
vtest test_drive test_return {test}
vtest_return test_return vdd {{-vdd}}
xdut vdd 0 in test iref trim4 trim3 trim2 trim1 trim0 vth hit mon_en mon rowcharge
.include {root}/build/nodeset/channel.spice
.include {root}/benches/hold.spice
"""


# Largest distance of CSA_OUT from VREF in a settled operating point, from the servo's
# balance: the pair is balanced within a few mV at every corner and code (benches/op_probe.control
# holds the same limit in volts)
BALANCE_LIMIT_MV = 100.0

# What ngspice prints when it takes the op from its transient fallback
FALLBACK_NOTE = "Transient op started"


def operating_point_error(log_text):
    """Why a run's operating point cannot be used, or None.

    The decks solve the op first, retrying with the tie of S moved while the reset pair is
    off balance, and print op_balance_mv. ngspice's transient fallback (a short transient
    run after Newton, gmin and source stepping fail, which leaves the servo wherever it
    stopped) is allowed only in those retries, before the last such line, never in an
    analysis.
    """
    matches = list(re.finditer(r"(?m)^op_balance_mv[ \t]*=[ \t]*(\S*)", log_text))
    match = matches[-1] if matches else None
    if not match:
        return "the deck printed no op_balance_mv"
    try:
        balance = float(match[1])
    except ValueError:
        return f"op_balance_mv is not a number: {match[1]!r}"
    if not balance <= BALANCE_LIMIT_MV:
        return f"no operating point with the reset pair balanced (CSA_OUT - VREF {balance:.1f} mV)"
    if FALLBACK_NOTE in log_text[match.end():]:
        return "an analysis took its operating point from ngspice's transient fallback"
    return None


class SimulationError(RuntimeError):
    """A deck that ngspice could not run, or whose operating point did not converge."""


def environment():
    """Header and netlist from signoff, and the run's folder."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if name not in os.environ]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set; run this bench through signoff")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])


def run(name, title, control, code=12, idark="1n", mon_en=0, test="1.65", probe=True, noise_resistor=0,
        event="0"):
    """Run the channel with the operating-point holds, then the given control lines; return the log.

    Without the probe the control solves its own operating point and prints
    op_balance_mv after it, and no transient fallback is accepted anywhere in the run.
    """
    header, netlist, folder = environment()
    deck = folder / f"{name}.sp"
    start = f".include {ROOT}/benches/op_probe.control\n" if probe else "alterparam nodeset_temp = $temp\n"
    deck.write_text(PRELUDE.format(title=title, header=header, netlist=netlist, idark=idark, code=code,
                                   mon_en=mon_en, test=test, root=ROOT, noise_resistor=noise_resistor,
                                   event=event)
                    + ".control\nset num_threads=1\nset probe_node = xdut.csa_out\n"
                    + start + control.strip() + "\n.endc\n.end\n")
    return execute(deck, name, probed=probe)


def execute(deck, name, balanced=True, probed=True):
    """Run ngspice on a deck in its own folder and return the log (NAME.log there).

    balanced: the deck prints op_balance_mv, which operating_point_error judges.
    probed: the deck solved its op with benches/op_probe.control, whose retries may
    take the transient fallback; otherwise no fallback is accepted anywhere in the run.
    """
    log = deck.parent / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT,
                                cwd=deck.parent, timeout=1800)
    text = log.read_text(errors="replace")
    problem = operating_point_error(text) if balanced else None
    if not problem and not probed and FALLBACK_NOTE in text:
        problem = "the operating point came from ngspice's transient fallback"
    if problem:
        raise SimulationError(f"{name}: {problem}, see {log}")
    if result.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)", text):
        raise SimulationError(f"ngspice failed on {name}, see {log}")
    return text


def printed(text, name):
    """The value that a deck printed as 'name = value'."""
    match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not match:
        raise SimulationError(f"{name} was not printed")
    return float(match[1])
