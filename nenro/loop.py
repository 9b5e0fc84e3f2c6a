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


def replay(u_in, u_fb, d=-1.0):
    """Decisions of the ideal loop fed with per-cycle input and feedback charges.

    Unlike modulate, each cycle first transfers with the previous decision
    (d, the quantizer's reset value, for the first) and then decides, which is
    the circuit's order from the release of the reset.
    """
    u_in = np.asarray(u_in, dtype=float)
    u_fb = np.asarray(u_fb, dtype=float)
    if u_in.ndim != 1 or u_in.shape != u_fb.shape or u_in.size < 1:
        raise ValueError("input and feedback need one value each per cycle")
    if not (np.all(np.isfinite(u_in)) and np.all(np.isfinite(u_fb))):
        raise ValueError("a charge is not finite")
    y1 = y2 = 0.0
    decisions = np.empty(u_in.size)
    for n in range(u_in.size):
        y1, y2 = y1 + B1 * (u_in[n] - d * u_fb[n]), y2 + B2 * y1
        d = 1.0 if A2 * y1 + A3 * y2 >= 0.0 else -1.0
        decisions[n] = d
    return decisions


def window_errors(decisions, tm, count=256):
    """|mean - tm| of every window of count consecutive decisions."""
    decisions = np.asarray(decisions, dtype=float)
    if decisions.ndim != 1 or len(decisions) < count:
        raise ValueError(f"need at least {count} decisions, got {decisions.size}")
    sums = np.convolve(decisions, np.ones(count), mode="valid")
    return np.abs(sums / count - tm)
