"""Ideal second-order loop of the Nenro modulator."""

import numpy as np

# Coefficients of the CIFF loop: NTF(z) = (z - 1)^2 / (z^2 - 1.2 z + 0.6)
B1 = 0.4
B2 = 0.5
A2 = 2.0
A3 = 2.0


def modulate(tm, cycles, y1=0.0, y2=0.0):
    """Return the +/-1 decisions of the ideal loop for a constant input tm.

    Both integrators delay, and the quantizer sees a2*y1 + a3*y2 before the
    cycle's update, so the feedback of decision n acts in cycle n + 1.
    """
    if not -1.0 < tm < 1.0:
        raise ValueError(f"input {tm} is outside the loop's full scale")
    if cycles < 1:
        raise ValueError("at least one cycle is needed")
    decisions = np.empty(cycles)
    for n in range(cycles):
        d = 1.0 if A2 * y1 + A3 * y2 >= 0.0 else -1.0
        decisions[n] = d
        y1, y2 = y1 + B1 * (tm - d), y2 + B2 * y1
    return decisions


def window_errors(decisions, tm, count=256):
    """|mean - tm| of every window of count consecutive decisions."""
    decisions = np.asarray(decisions, dtype=float)
    if decisions.ndim != 1 or len(decisions) < count:
        raise ValueError(f"need at least {count} decisions, got {decisions.size}")
    sums = np.convolve(decisions, np.ones(count), mode="valid")
    return np.abs(sums / count - tm)
