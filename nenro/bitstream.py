"""Bit-density figures of a Nenro bitstream."""

import numpy as np


def check_waveform(t, *signals):
    """Arrays of equal length with finite values and time that never runs back."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("a waveform needs at least two time points")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise ValueError("time must be finite and non-decreasing")
    out = [t]
    for s in signals:
        s = np.asarray(s, dtype=float)
        if s.shape != t.shape:
            raise ValueError("every signal must have one value per time point")
        if not np.all(np.isfinite(s)):
            raise ValueError("a signal holds a value that is not finite")
        out.append(s)
    return out


def crossings(t, v, threshold, rising=True):
    """Interpolated times at which v crosses threshold in one direction."""
    t, v = check_waveform(t, v)
    above = v > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    fraction = (threshold - v0) / (v1 - v0)
    return t[index] + fraction * (t[index + 1] - t[index])


def decisions(t, bit, strobe, threshold):
    """Times of the rising strobes and the +/-1 decision that bit holds at each."""
    t, bit, strobe = check_waveform(t, bit, strobe)
    times = crossings(t, strobe, threshold, rising=True)
    level = np.interp(times, t, bit)
    return times, np.where(level > threshold, 1.0, -1.0)


def conversion_error(values, tm, count=256):
    """|mean - tm| over the first count decisions."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < count:
        raise ValueError(f"a conversion needs {count} decisions, got {values.size}")
    return abs(values[:count].mean() - tm)


def window_errors(values, tm, count=256):
    """|mean - tm| of every window of count consecutive decisions."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < count:
        raise ValueError(f"a window needs {count} decisions, got {values.size}")
    sums = np.convolve(values, np.ones(count), mode="valid")
    return np.abs(sums / count - tm)


def first_passing_window(starts, values, tm, limit, count=256):
    """Start time of the earliest window whose error is within limit, or None.

    starts[k] is the time at which window k begins to gather its charge.
    """
    errors = window_errors(values, tm, count)
    starts = np.asarray(starts, dtype=float)
    if starts.size < errors.size:
        raise ValueError("every window needs a start time")
    passing = np.nonzero(errors <= limit)[0]
    if passing.size == 0:
        return None
    return float(starts[passing[0]])


def bit_to_strobe(t, bit, strobe, threshold):
    """Shortest time from a change of bit to the next rising strobe."""
    t, bit, strobe = check_waveform(t, bit, strobe)
    changes = np.sort(np.concatenate([
        crossings(t, bit, threshold, rising=True),
        crossings(t, bit, threshold, rising=False),
    ]))
    strobes = crossings(t, strobe, threshold, rising=True)
    if changes.size == 0:
        raise ValueError("bit never changes")
    following = np.searchsorted(strobes, changes, side="right")
    valid = following < strobes.size
    if not np.any(valid):
        raise ValueError("no strobe follows a change of bit")
    return float(np.min(strobes[following[valid]] - changes[valid]))


def decision_index(times, begin, strobes):
    """Index k of the decision interval that holds each time, or -1 outside.

    Interval k runs from strobe k - 1 (from begin for the first) to strobe k.
    """
    times = np.asarray(times, dtype=float)
    strobes = np.asarray(strobes, dtype=float)
    if strobes.size and (strobes[0] <= begin or np.any(np.diff(strobes) <= 0)):
        raise ValueError("the decisions must follow begin in increasing order")
    edges = np.concatenate([[begin], strobes])
    index = np.searchsorted(edges, times, side="left") - 1
    return np.where((index >= 0) & (index < strobes.size), index, -1)


def interval_counts(times, begin, strobes):
    """Number of the given times in each decision interval."""
    index = decision_index(times, begin, strobes)
    return np.bincount(index[index >= 0], minlength=len(strobes))
