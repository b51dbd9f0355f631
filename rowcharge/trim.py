"""Production trim of the discharge time constant."""

import math
from dataclasses import dataclass, field

import numpy as np

from rowcharge.waveform import check_scale


class TrimError(ValueError):
    """A decay that cannot be fitted, or a search that cannot run."""


class OutOfRange(TrimError):
    """A channel whose target lies beyond one end of the DAC, to be binned.

    result holds the end code, its time constant and every code measured.
    """

    def __init__(self, message, result):
        super().__init__(message)
        self.result = result


@dataclass(frozen=True)
class DecayWindow:
    """Where a decay on MON is read.

    baseline is the time averaged before each step, ceiling the largest amplitude
    fitted (0.3 of 2nUT keeps the pair in its linear range), floor the smallest.
    """

    baseline: float = 30e-6
    ceiling: float = 0.020
    floor: float = 0.002
    length: float = 60e-6


def average_decays(t, v, steps, window=DecayWindow()):
    """Average the records that follow each step into one decay.

    Each record runs from window.baseline before its step to window.length after it,
    and has its own baseline subtracted. Returns the time since the step and the mean
    amplitude on a common grid.
    """
    t = check_scale(np.asarray(t, float), "MON")
    v = np.asarray(v, float)
    if t.size != v.size or t.size < 4:
        raise TrimError("MON waveform is empty or its vectors differ in length")
    if not np.all(np.isfinite(v)):
        raise TrimError("MON waveform holds a value that is not finite")
    if not steps:
        raise TrimError("no test steps given")
    spacing = float(np.median(np.diff(t)))
    grid = np.arange(0.0, window.length, spacing)
    records = []
    for step in steps:
        if step - window.baseline < t[0] or step + window.length > t[-1]:
            raise TrimError(f"step at {step:g} s has no full record in the waveform")
        before = (t >= step - window.baseline) & (t < step)
        if np.count_nonzero(before) < 2:
            raise TrimError(f"no baseline samples before the step at {step:g} s")
        base = np.trapezoid(v[before], t[before]) / (t[before][-1] - t[before][0])
        records.append(np.interp(step + grid, t, v) - base)
    return grid, np.mean(records, axis=0)


def fit_tau(elapsed, amplitude, window=DecayWindow()):
    """Time constant of a decay from a straight-line fit of ln(amplitude).

    Only samples after the peak with floor < amplitude < ceiling are fitted.
    """
    elapsed = np.asarray(elapsed, float)
    amplitude = np.asarray(amplitude, float)
    if elapsed.size != amplitude.size or elapsed.size < 4 or not np.all(np.isfinite(amplitude)):
        raise TrimError("decay is empty, of unequal length or not finite")
    top = int(np.argmax(amplitude))
    if amplitude[top] <= window.floor:
        raise TrimError(f"decay peaks at {amplitude[top]:.4g} V, not above the floor of {window.floor:g} V")
    after = np.arange(elapsed.size) >= top
    below_floor = np.nonzero(after & (amplitude <= window.floor))[0]
    end = below_floor[0] if below_floor.size else elapsed.size
    keep = after & (np.arange(elapsed.size) < end) & (amplitude < window.ceiling)
    if np.count_nonzero(keep) < 4:
        raise TrimError("fewer than four samples between the floor and the ceiling")
    slope, _ = np.polyfit(elapsed[keep], np.log(amplitude[keep]), 1)
    if slope >= 0:
        raise TrimError("amplitude does not decay")
    return -1.0 / slope


def decay_tau(t, v, steps, window=DecayWindow()):
    """Time constant from the averaged decays after each step."""
    return fit_tau(*average_decays(t, v, steps, window), window)


@dataclass
class TrimResult:
    """Outcome of a search: chosen code, its time constant and every code measured."""

    code: int
    tau: float
    measured: dict = field(default_factory=dict)


def search(measure, target=10e-6, bits=5):
    """Search the trim code MSB first, then take the final code or the next one, whichever is nearer.

    measure(code) returns the time constant at that code. A higher code gives more
    reset current and so a shorter time constant; a bit is kept when the time
    constant with it is still longer than the target. Raises OutOfRange when even
    the last code is longer than the target or code 0 is already shorter.
    """
    if not target > 0:
        raise TrimError("target must be positive")
    measured = {}

    def tau_at(code):
        if code not in measured:
            value = float(measure(code))
            if not math.isfinite(value) or value <= 0:
                raise TrimError(f"code {code} measured {value!r}, not a time constant")
            measured[code] = value
        return measured[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if tau_at(trial) > target:
            code = trial

    last = (1 << bits) - 1
    candidates = [code] + ([code + 1] if code < last else [])
    best = min(candidates, key=lambda each: abs(tau_at(each) - target))
    result = TrimResult(best, measured[best], measured)

    # Bin a part whose target the DAC cannot reach
    if best == last and measured[last] > target:
        raise OutOfRange(f"code {last} still gives {measured[last] * 1e6:.3f} us, longer than the target", result)
    if best == 0 and measured[0] < target:
        raise OutOfRange(f"code 0 already gives {measured[0] * 1e6:.3f} us, shorter than the target", result)
    return result


# DAC base: Ik = Iu (DAC_BASE + code)
DAC_BASE = 18


def predicted_code(tau_nominal, nominal=12, target=10e-6, base=DAC_BASE, bits=5):
    """Code whose time constant the one at the nominal code predicts, since tau_f goes as
    1/(base + code); clipped to the DAC's range."""
    if not (math.isfinite(tau_nominal) and tau_nominal > 0 and target > 0):
        raise TrimError(f"cannot predict a code from {tau_nominal!r} s")
    code = round((base + nominal) * tau_nominal / target - base)
    return int(min(max(code, 0), (1 << bits) - 1))


def trim_from_nominal(measure, nominal=12, target=10e-6, base=DAC_BASE, bits=5):
    """Trim from one decay at the nominal code: measure the predicted code, then step
    until two neighbouring codes bracket the target, and take the nearer of them.

    A correct prediction costs three decays. Raises OutOfRange as search() does.
    """
    measured = {}
    last = (1 << bits) - 1

    def tau_at(code):
        if code not in measured:
            value = float(measure(code))
            if not math.isfinite(value) or value <= 0:
                raise TrimError(f"code {code} measured {value!r}, not a time constant")
            measured[code] = value
        return measured[code]

    code = predicted_code(tau_at(nominal), nominal, target, base, bits)
    for _ in range(last + 1):
        if tau_at(code) > target:
            if code == last:
                result = TrimResult(last, measured[last], measured)
                raise OutOfRange(f"code {last} still gives {measured[last] * 1e6:.3f} us, longer than the target",
                                 result)
            if tau_at(code + 1) <= target:
                pair = (code, code + 1)
                break
            code += 1
        else:
            if code == 0:
                if measured[0] < target:
                    result = TrimResult(0, measured[0], measured)
                    raise OutOfRange(f"code 0 already gives {measured[0] * 1e6:.3f} us, shorter than the target",
                                     result)
                pair = (0,)
                break
            if tau_at(code - 1) > target:
                pair = (code - 1, code)
                break
            code -= 1
    else:
        raise TrimError("the time constant does not fall with the code")
    best = min(pair, key=lambda each: abs(measured[each] - target))
    return TrimResult(best, measured[best], measured)
