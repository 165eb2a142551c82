"""Measurements on sumtrip waveforms: crossings, delays, thresholds at rest and trim codes."""

import numpy as np


class MeasureError(ValueError):
    """A waveform or input that a measurement can't use."""


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1 or len(time) != len(value):
        raise MeasureError("time and value must be 1-D arrays of one length")
    if len(time) < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds NaN or infinite points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not run backwards")
    return time, value


def crossings(time, value, level, edge="both"):
    """Interpolated times at which value crosses level ('rise', 'fall' or 'both')."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    time, value = _waveform(time, value)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for i in index:
        rising = above[i + 1]
        if edge == "rise" and not rising or edge == "fall" and rising:
            continue
        v0, v1 = value[i], value[i + 1]
        fraction = (level - v0) / (v1 - v0)
        found.append(time[i] + fraction * (time[i + 1] - time[i]))
    return np.array(found)


def first_crossing(time, value, level, edge, after=None):
    """First crossing at or after a time; fails if there is none."""
    times = crossings(time, value, level, edge)
    if after is not None:
        times = times[times >= after]
    if len(times) == 0:
        raise MeasureError(f"no {edge} crossing of {level:g}" + (f" after {after:g}" if after is not None else ""))
    return float(times[0])


def ratio_crossings(time, value, reference, fraction, edge="both"):
    """Every time value crosses a fraction of a moving reference (RESETB against VDD)."""
    time, value = _waveform(time, value)
    _, reference = _waveform(time, reference)
    return crossings(time, value - fraction * reference, 0.0, edge)


def ratio_crossing(time, value, reference, fraction, edge, after=None):
    """First time value crosses a fraction of a moving reference (RESETB against VDD)."""
    time, value = _waveform(time, value)
    _, reference = _waveform(time, reference)
    return first_crossing(time, value - fraction * reference, 0.0, edge, after)


def release_delay(time, vdd, resetb, rising_threshold, after=0.0):
    """Time from VDD rising through its threshold to RESETB rising through half of VDD."""
    start = first_crossing(time, vdd, rising_threshold, "rise", after)
    release = ratio_crossing(time, resetb, vdd, 0.5, "rise", start)
    return release - start


def assert_delay(time, vdd, resetb, step_start, fraction=0.1, hold=100e-6):
    """Time from the start of a VDD step until RESETB is below a fraction of VDD and stays there."""
    time, resetb = _waveform(time, resetb)
    _, vdd = _waveform(time, vdd)
    if time[-1] < step_start + hold:
        raise MeasureError("waveform ends before the hold that follows the step")
    window = (time >= step_start) & (time <= step_start + hold)
    low = resetb < fraction * vdd
    if not np.any(window):
        raise MeasureError("no samples after the step")
    indices = np.nonzero(window)[0]
    high = indices[~low[indices]]
    if len(high) == 0:
        return float(time[indices[0]] - step_start)
    last_high = high[-1]
    if last_high == indices[-1]:
        raise MeasureError("RESETB is not low at the end of the hold")
    crossing = ratio_crossing(time[last_high:], resetb[last_high:], vdd[last_high:], fraction, "fall")
    return crossing - step_start


def peak_ratio_while(time, vdd, signal, vdd_from, vdd_to):
    """Highest signal / VDD in percent while VDD lies between two levels."""
    time, vdd = _waveform(time, vdd)
    _, signal = _waveform(time, signal)
    if vdd_to <= vdd_from:
        raise MeasureError("vdd_to must be above vdd_from")
    window = (vdd >= vdd_from) & (vdd <= vdd_to)
    if not np.any(window):
        raise MeasureError(f"VDD never lies between {vdd_from:g} and {vdd_to:g}")
    return float(np.max(signal[window] / vdd[window]) * 100.0)


def settle_time(time, value, tolerance, start=0.0, final=None):
    """Time after start from which value stays within a relative tolerance of its final value."""
    time, value = _waveform(time, value)
    if final is None:
        final = value[-1]
    if final == 0:
        raise MeasureError("settling to zero has no relative tolerance")
    outside = np.abs(value - final) > tolerance * abs(final)
    outside &= time >= start
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(time) - 1:
        raise MeasureError("the value never settles within the waveform")
    return float(time[last + 1] - start)


def bisect_threshold(decide, low, high, resolution, low_decides=None):
    """Threshold at rest by bisection.

    decide(level) is True when the circuit has tripped at that held level, and must be
    True at low and False at high (a falling threshold), or the reverse (a rising one).
    Returns the midpoint of the last bracket, which is narrower than resolution.

    With low_decides given (what decide returns at low), the ends are not run first. An end
    is run only when every midpoint went one way, to show that the threshold lies inside.
    """
    if not high > low:
        raise MeasureError("high must be above low")
    if resolution <= 0:
        raise MeasureError("resolution must be positive")
    if low_decides is None:
        at_low = bool(decide(low))
        if at_low == bool(decide(high)):
            raise MeasureError(f"no trip between {low:g} and {high:g}")
    else:
        at_low = bool(low_decides)
    start = (low, high)
    seen = set()
    while high - low >= resolution:
        middle = 0.5 * (low + high)
        outcome = bool(decide(middle))
        seen.add(outcome)
        if outcome == at_low:
            low = middle
        else:
            high = middle

    # an unconfirmed side: one run at that end of the window
    if low_decides is not None and len(seen) < 2:
        end = start[1] if at_low in seen else start[0]
        expected = not at_low if at_low in seen else at_low
        if bool(decide(end)) != expected:
            raise MeasureError(f"no trip between {start[0]:g} and {start[1]:g}")
    return 0.5 * (low + high)


def level_at(time, value, when):
    """Value interpolated at one time."""
    time, value = _waveform(time, value)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"time {when:g} lies outside the waveform")
    return float(np.interp(when, time, value))


def serial_code(time, tdo, clock, vdd, first_edge, bits=5):
    """Code read MSB first from TDO, each bit sampled half a period after its clock edge.

    first_edge is the time of the rising clock edge that puts the MSB on TDO.
    """
    time, tdo = _waveform(time, tdo)
    edges = crossings(time, clock, 0.5 * vdd, "rise")
    edges = edges[edges >= first_edge - 1e-9]
    if len(edges) < bits + 1:
        raise MeasureError("too few clock edges to read the code")
    code = 0
    for index in range(bits):
        sample = 0.5 * (edges[index] + edges[index + 1])
        code = (code << 1) | int(level_at(time, tdo, sample) > 0.5 * vdd)
    return code


def parallel_code(levels, vdd):
    """Code from SAR[4:0] levels, MSB first."""
    if len(levels) == 0:
        raise MeasureError("no bits")
    code = 0
    for level in levels:
        if not np.isfinite(level):
            raise MeasureError("bit level is not a number")
        code = (code << 1) | int(level > 0.5 * vdd)
    return code


def best_code(thresholds, target):
    """Code whose falling threshold is nearest the target; the lower code wins a tie."""
    if len(thresholds) == 0:
        raise MeasureError("no thresholds")
    errors = [abs(value - target) for value in thresholds]
    if not all(np.isfinite(errors)):
        raise MeasureError("threshold is not a number")
    return int(np.argmin(errors))


def code_error(found, best):
    """Found code minus the exhaustive best, in codes."""
    for code in (found, best):
        if int(code) != code or not 0 <= code <= 31:
            raise MeasureError(f"code {code!r} is not a 5-bit code")
    return int(found) - int(best)
