"""Figures taken from simulated waveforms."""

import math

import numpy as np

ELECTRON = 1.602176634e-19


class MeasureError(ValueError):
    """A waveform from which the figure cannot be taken."""


def _window(t, v, start, stop):
    """Samples with start <= t <= stop, at least two of them."""
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    return t[keep], v[keep]


def mean_level(t, v, start, stop):
    """Time-weighted mean of v over [start, stop]."""
    tw, vw = _window(t, v, start, stop)
    return float(np.trapezoid(vw, tw) / (tw[-1] - tw[0]))


def pulse_peak(t, v, baseline_from, event, stop):
    """Height above the baseline and time of the highest point of a positive pulse.

    The baseline is the mean over [baseline_from, event]; the peak is searched over
    [event, stop] and refined by a parabola through the top three samples.
    """
    base = mean_level(t, v, baseline_from, event)
    tw, vw = _window(t, v, event, stop)
    top = int(np.argmax(vw))
    if top == 0 or top == len(vw) - 1:
        raise MeasureError("the highest point lies at an end of the window, so no pulse peaks in it")
    peak_t, peak_v = tw[top], vw[top]
    x, y = tw[top - 1:top + 2], vw[top - 1:top + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    if a < 0:
        offset = -b / (2 * a)
        if x[0] - x[1] <= offset <= x[2] - x[1]:
            peak_t, peak_v = x[1] + offset, c - b * b / (4 * a)
    height = peak_v - base
    if height <= 0:
        raise MeasureError("no positive pulse after the event")
    return float(height), float(peak_t), base


def largest_excursion(t, v, baseline_from, event, stop):
    """Signed excursion of v from its baseline (the mean over [baseline_from, event])
    that is largest in magnitude over [event, stop]."""
    base = mean_level(t, v, baseline_from, event)
    _, vw = _window(t, v, event, stop)
    if not np.all(np.isfinite(vw)):
        raise MeasureError("the waveform holds a value that is not finite")
    deviation = vw - base
    return float(deviation[int(np.argmax(np.abs(deviation)))])


def gain_error_pct(charges, peaks):
    """Largest deviation of peak per unit charge from the least-squares gain through zero, in %."""
    q = np.asarray(charges, float)
    p = np.asarray(peaks, float)
    if len(q) < 2 or len(q) != len(p):
        raise MeasureError("need two or more charges with one peak each")
    if np.any(q <= 0) or np.any(p <= 0):
        raise MeasureError("charges and peaks must be positive")
    gain = float(np.dot(q, p) / np.dot(q, q))
    deviation = (p / q - gain) / gain * 100
    return float(np.max(np.abs(deviation))), gain


def largest_shift(levels, reference):
    """Largest magnitude of levels minus the reference level."""
    levels = np.asarray(levels, float)
    if levels.size == 0 or not np.all(np.isfinite(levels)) or not math.isfinite(reference):
        raise MeasureError("no finite levels to compare")
    return float(np.max(np.abs(levels - reference)))


def enc_electrons(frequency, density, peak_per_electron):
    """Equivalent noise charge from an output noise density (V/sqrt(Hz)) and the gain per electron."""
    if not peak_per_electron > 0:
        raise MeasureError("gain per electron must be positive")
    rms = spectrum_rms(frequency, density)
    return rms / peak_per_electron, rms


def spectrum_rms(frequency, density):
    """Rms of a noise density (per square root of Hz) integrated over its frequencies."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if len(frequency) < 10 or len(density) != len(frequency) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise spectrum needs ten or more rising frequencies, one density each")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("noise density must be finite and not negative")
    return math.sqrt(float(np.trapezoid(density ** 2, frequency)))


def window_rms(t, v, windows):
    """Rms of v about zero in each window, pooled over the windows by their length.

    v is a noise alone, such as a noisy train less the same train without its noise; no
    line or mean is taken out, since a fit over a window a few shaping times long would
    take the noise's own low frequencies with it.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size != v.size or not np.all(np.isfinite(v)):
        raise MeasureError("waveform vectors differ in length or hold a value that is not finite")
    if not windows:
        raise MeasureError("no quiet windows given")
    power, length = 0.0, 0.0
    for start, stop in windows:
        tw, vw = _window(t, v, start, stop)
        if tw.size < 20:
            raise MeasureError(f"fewer than 20 samples between {start:g} and {stop:g} s")
        power += float(np.trapezoid(vw ** 2, tw))
        length += tw[-1] - tw[0]
    return math.sqrt(power / length)


def tian_loop_gain(voltage_run, current_run):
    """Loop gain from two injections at one break (Middlebrook's general feedback theorem).

    A series source sits in the break with its + node on the amplifier side and its -
    node on the load side; a shunt source drives the load-side node. Each run gives
    (v, i): the complex voltage of the load-side node and the complex current through
    the series source, from + to -. The voltage run drives the series source with 1 V,
    the current run drives 1 A into the load-side node. The result is the return ratio
    T, so a negative-feedback loop has a real part near +|T| at low frequency.
    """
    v1, i1 = (np.asarray(part, complex) for part in voltage_run)
    v2, i2 = (np.asarray(part, complex) for part in current_run)
    if not (v1.shape == i1.shape == v2.shape == i2.shape) or v1.size < 2:
        raise MeasureError("the two injections need equal, non-empty sweeps")
    if np.any(v1 == 0) or np.any(i2 == -1):
        raise MeasureError("degenerate injection data")
    voltage_gain = -(v1 + 1) / v1
    current_gain = -i2 / (i2 + 1)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and crossover frequency of a loop gain T (return ratio).

    The margin is 180 degrees plus the phase of T at the first frequency where |T|
    falls through 1, interpolated in log frequency; the phase is unwrapped from the
    lowest frequency, where a negative-feedback loop starts near 0 degrees.
    """
    frequency = np.asarray(frequency, float)
    gain = np.asarray(loop_gain, complex)
    if len(frequency) != len(gain) or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("loop gain needs a rising frequency sweep")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain does not fall below 1 in the sweep")
    k = int(below[0])
    x0, x1 = math.log(frequency[k - 1]), math.log(frequency[k])
    y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    share = y0 / (y0 - y1)
    crossover = math.exp(x0 + share * (x1 - x0))
    phase = np.unwrap(np.angle(gain))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180 + math.degrees(phase_at), crossover


def undershoot_pct(t, v, baseline_from, event, stop):
    """Largest excursion below the baseline after a positive pulse, as a share of its height.

    Returns the magnitude in % and the pulse height.
    """
    height, peak_t, base = pulse_peak(t, v, baseline_from, event, stop)
    _, after = _window(t, v, peak_t, stop)
    dip = max(0.0, base - float(np.min(after)))
    return dip / height * 100, height


def rising_edges(t, v, threshold):
    """Times at which v rises through threshold, linearly interpolated."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    above = v > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return [float(t[k] + (threshold - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])) for k in index]


def hit_errors(events, edges, window):
    """Missed and extra hits of a discriminator.

    events is a list of (time, should_fire). An edge within [time, time + window] of
    an event matches it; an event that should fire and has no edge is missed, an edge
    that matches no firing event is extra. Returns (missed, extra).
    """
    if window <= 0:
        raise MeasureError("window must be positive")
    unused = sorted(edges)
    missed = 0
    for time, should_fire in sorted(events):
        matched = [edge for edge in unused if time <= edge <= time + window]
        if should_fire:
            if matched:
                unused.remove(matched[0])
            else:
                missed += 1
    return missed, len(unused)
