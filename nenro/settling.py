"""Phase margin from a closed-loop response."""

import argparse
import os
import sys

import numpy as np
from scipy.optimize import least_squares

from nenro import figures

# A record that a second-order response misses by more than this share of its largest
# deviation is not read as a loop response.
MISFIT_LIMIT = 0.05

# The 2 ns before the kick give the level that the response settles back to.
BASELINE = 2e-9


def phase_margin(zeta):
    """Phase margin (deg) of the loop wn^2 / (s (s + 2 zeta wn)), whose closed loop has damping zeta."""
    zeta = float(zeta)
    if not zeta > 0:
        raise ValueError(f"damping ratio {zeta} is not positive")
    crossover = np.sqrt(np.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)
    return float(np.degrees(np.arctan(2 * zeta / crossover)))


def free_response(t, zeta, omega, start, slope):
    """Free response of x'' + 2 zeta omega x' + omega^2 x = 0 from x(0) = start, x'(0) = slope."""
    t = np.asarray(t, dtype=float)
    sigma = zeta * omega
    detuning = 1 - zeta * zeta
    lift = slope + sigma * start
    if abs(detuning) < 1e-9:
        return np.exp(-sigma * t) * (start + lift * t)
    q = omega * np.sqrt(abs(detuning))
    if detuning > 0:
        return np.exp(-sigma * t) * (start * np.cos(q * t) + lift * np.sin(q * t) / q)

    # write cosh and sinh as two decays, which cannot overflow
    slow, fast = np.exp(-(sigma - q) * t), np.exp(-(sigma + q) * t)
    return start * (slow + fast) / 2 + lift * (slow - fast) / (2 * q)


def damping(t, y, begin, length, final):
    """Damping ratio, natural frequency (Hz) and rms misfit of a second-order fit to y.

    The window from begin to begin + length is fitted by the free response of
    a second-order system that settles to final. Its poles are the closed
    loop's whatever drove the response, so a step, a kick or a decay from an
    initial state serve alike. The misfit is a share of the largest deviation
    from final in the window.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.size < 2 or t.size != y.size:
        raise ValueError("the record needs matching time and value columns")
    if not np.all(np.diff(t) > 0):
        raise ValueError("the record's time does not rise")
    end = begin + length
    if t[0] > begin or t[-1] < end:
        raise ValueError(f"the record spans {t[0]:.4g} to {t[-1]:.4g} s, the window {begin:.4g} to {end:.4g} s")

    # normalise the window to nanoseconds and its largest deviation
    inside = (t >= begin) & (t <= end)
    if np.count_nonzero(inside) < 20:
        raise ValueError("the window holds fewer than 20 points")
    times = (t[inside] - begin) * 1e9
    deviation = y[inside] - final
    scale = np.max(np.abs(deviation))
    if scale < 1e-7:
        raise ValueError("the record shows no response in the window")
    deviation = deviation / scale

    # fit from several starting dampings and frequencies, and keep the best
    def misfit(parameters):
        return free_response(times, *parameters) - deviation

    best = None
    for zeta in (0.3, 0.6, 1.0, 1.5, 3.0):
        for omega in (0.2, 0.5, 1.0, 2.0):
            result = least_squares(misfit, [zeta, omega, deviation[0], 0.0],
                                   bounds=([0.02, 0.005, -10, -100], [20, 50, 10, 100]))
            if best is None or result.cost < best.cost:
                best = result
    zeta, omega = best.x[0], best.x[1]
    rms = float(np.sqrt(np.mean(best.fun**2)))
    if rms > MISFIT_LIMIT:
        raise ValueError(f"a second-order response misses the record by {100 * rms:.1f} % rms")
    return float(zeta), float(omega * 1e9 / (2 * np.pi)), rms


def read_record(path):
    """Time and differential y1 of one state, as the settle deck writes them."""
    table = figures.read_table(path, ("time", "y1"), named=True)
    return table["time"], table["y1"]


def lowest(margins):
    """State and value of the lowest phase margin in a mapping of state to margin."""
    if not margins:
        raise ValueError("no state was measured")
    state = min(margins, key=lambda key: margins[key])
    return state, margins[state]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--states", type=int, required=True, help="number of tables kick_K.txt, K from 1")
    parser.add_argument("--kick", type=float, required=True, help="time of the kick (s)")
    parser.add_argument("--begin", type=float, required=True, help="window start after the kick (s)")
    parser.add_argument("--length", type=float, required=True, help="window length (s)")
    parser.add_argument("--data", default=None, help="folder of the tables")
    args = parser.parse_args(argv)

    folder = args.data or os.environ.get("SIGNOFF_DIR", ".")
    margins, naturals = {}, {}
    try:
        if args.states < 1:
            raise ValueError("at least one state is needed")
        for state in range(1, args.states + 1):
            path = os.path.join(folder, f"kick_{state}.txt")
            print(f"reading {path}", file=sys.stderr)
            t, y = read_record(path)
            before = (t >= args.kick - BASELINE) & (t < args.kick)
            if np.count_nonzero(before) < 2:
                raise ValueError(f"{path} holds too few points before the kick")
            zeta, natural, rms = damping(t, y, args.kick + args.begin, args.length, y[before].mean())
            margins[state] = phase_margin(zeta)
            naturals[state] = natural
            print(f"state {state}: damping {zeta:.3f}, natural frequency {natural / 1e6:.1f} MHz,"
                  f" margin {margins[state]:.1f} deg, misfit {100 * rms:.2f} %", file=sys.stderr)
        state, margin = lowest(margins)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"phase_margin_deg = {margin:.6g}")
    print(f"worst_state = {state}")
    print(f"natural_mhz = {naturals[state] / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
