"""Convergence check: whole-circuit runs at the production settings against a fine reference."""

import argparse
import os
import re
import sys

import numpy as np

from nenro import bitstream, figures, loop, sampling

# settings index of the convergence decks
SETTINGS = ("production", "production_half", "reference", "reference_double")

# each comparison: (candidate, against it, limits)
# limits: channel shift difference (s), each channel's shift (s), sampled TM, y1 residual (V)
COMPARISONS = (
    ("production", "reference", (0.25e-9, 2e-9, 5e-4, 0.16e-3)),
    ("production", "production_half", (0.25e-9, 2e-9, 5e-4, 0.16e-3)),
    ("reference_double", "reference", (0.05e-9, 0.1e-9, 1e-4, 0.03e-3)),
)

OPENINGS = {1: ("tt_pk1", "tt_tr1"), 2: ("tt_pk2", "tt_tr2")}

# an opening further than this from every opening of the other run means the sequence differs
MATCH_WINDOW = 100e-9


def openings(run, vdd, start):
    """Top-plate openings of each line after start."""
    found = {}
    for lines in OPENINGS.values():
        for line in lines:
            times = bitstream.crossings(run["time"], run[line], vdd / 2, rising=False)
            times = times[times > start]
            if times.size == 0:
                raise ValueError(f"{line} never opens after {start:.3g} s")
            found[line] = times
    return found


def cycles(run, vdd, start):
    """Strobes after start, the decision held at each, and each channel's transfers."""
    t = run["time"]
    threshold = vdd / 2
    times, values = bitstream.decisions(t, run["bit"], run["strobe"], threshold)
    keep = times > start
    times, values = times[keep], values[keep]
    if times.size < 3:
        raise ValueError(f"only {times.size} decisions after {start:.3g} s, 3 needed")
    transfers = {}
    for channel in (1, 2):
        starts = bitstream.crossings(t, run[f"xf{channel}"], threshold, rising=True)
        transfers[channel] = starts[(starts > times[0]) & (starts < times[-1])]
        if transfers[channel].size == 0:
            raise ValueError(f"channel {channel} makes no transfer between the decisions")
    return times, values, transfers


def summarize(run, vdd, start):
    """Openings, sampled TM and mean y1 step residual of one run after start.

    Cycle k runs from strobe k - 1 to strobe k and transfers with the decision
    held at strobe k - 1. Its y1 step is read at the two strobes and set
    against 0.4 ((s_in1 - s_in2) - d (s_fb1 + s_fb2)) from its own sampled
    values. Only cycles with exactly one transfer of each channel count.
    """
    t = run["time"]
    threshold = vdd / 2
    strobes, values, transfers = cycles(run, vdd, start)

    samples, index = {}, {}
    for channel in (1, 2):
        samples[channel] = sampling.channel_samples(run, channel, transfers[channel], threshold)
        index[channel] = bitstream.decision_index(transfers[channel], strobes[0], strobes[1:])

    # cycles with one transfer of each channel
    count = strobes.size - 1
    single = ((np.bincount(index[1][index[1] >= 0], minlength=count) == 1)
              & (np.bincount(index[2][index[2] >= 0], minlength=count) == 1))
    if not np.any(single):
        raise ValueError("no cycle holds exactly one transfer of each channel")
    value = {}
    for channel in (1, 2):
        s_in = np.full(count, np.nan)
        s_fb = np.full(count, np.nan)
        valid = index[channel] >= 0
        s_in[index[channel][valid]] = samples[channel]["s_in"][valid]
        s_fb[index[channel][valid]] = samples[channel]["s_fb"][valid]
        value[channel] = (s_in, s_fb)

    # y1 step of each cycle against the ideal step of its own samples
    y1 = np.interp(strobes, t, run["y1"])
    step = np.diff(y1)
    decision = values[:-1]
    ideal = loop.B1 * ((value[1][0] - value[2][0]) - decision * (value[1][1] + value[2][1]))
    residual = (step - ideal)[single]

    return {
        "openings": openings(run, vdd, start),
        "sampled_tm": sampling.sampled_tm(samples[1], samples[2]),
        "residual": float(residual.mean()),
        "cycles": int(np.count_nonzero(single)),
        "bad_cycles": int(count - np.count_nonzero(single)),
    }


def channel_shift(candidate, against, channel):
    """Mean and largest time from each opening of one run to the nearest of the other, and the
    number of openings left unmatched."""
    shifts, unmatched = [], 0
    for line in OPENINGS[channel]:
        times, reference = candidate[line], against[line]
        nearest = np.abs(reference[:, None] - times[None, :]).argmin(axis=1)
        delta = times[nearest] - reference
        unmatched += int(np.count_nonzero(np.abs(delta) > MATCH_WINDOW))
        unmatched += abs(times.size - reference.size)
        shifts.append(delta[np.abs(delta) <= MATCH_WINDOW])
    shifts = np.concatenate(shifts)
    if shifts.size == 0:
        raise ValueError(f"no opening of channel {channel} matches the other run")
    return float(shifts.mean()), float(np.abs(shifts).max()), unmatched


def compare(candidate, against, limits):
    """Differences of one run from another, each against its limit."""
    skew_limit, shift_limit, tm_limit, residual_limit = limits
    shift1, largest1, unmatched1 = channel_shift(candidate["openings"], against["openings"], 1)
    shift2, largest2, unmatched2 = channel_shift(candidate["openings"], against["openings"], 2)
    result = {
        "shift1": shift1,
        "shift2": shift2,
        "largest1": largest1,
        "largest2": largest2,
        "skew": abs(shift1 - shift2),
        "tm": abs(candidate["sampled_tm"] - against["sampled_tm"]),
        "residual": abs(candidate["residual"] - against["residual"]),
        "unmatched": unmatched1 + unmatched2,
    }
    result["passed"] = bool(
        result["unmatched"] == 0
        and candidate["bad_cycles"] == against["bad_cycles"] == 0
        and result["skew"] <= skew_limit
        and abs(shift1) <= shift_limit and abs(shift2) <= shift_limit
        and result["tm"] <= tm_limit
        and result["residual"] <= residual_limit)
    return result


def run_cost(log_path):
    """Time points, iterations and seconds of a run, from ngspice's rusage lines."""
    if not os.path.isfile(log_path):
        raise ValueError(f"{log_path} is missing")
    with open(log_path, errors="replace") as handle:
        text = handle.read()
    cost = {}
    for key, pattern in (("points", r"Accepted timepoints\s*=\s*(\d+)"),
                         ("iterations", r"Transient iterations\s*=\s*(\d+)"),
                         ("seconds", r"Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)")):
        match = re.search(pattern, text)
        if match is None:
            raise ValueError(f"{log_path} has no line for {key}")
        cost[key] = float(match.group(1))
    return cost


def run_folder(root, bench, corner, setting):
    """Folder that signoff sim writes for one bench, corner and setting."""
    index = SETTINGS.index(setting)
    for name in (f"{corner}_setting_{index}.0", f"{corner}_setting_{index}"):
        path = os.path.join(root, "spec", bench, name)
        if os.path.isdir(path):
            return path
    raise ValueError(f"no run of {bench} at {corner} with the {setting} settings under {root}")


def run_vdd(folder):
    """Supply of a run, from the parameter that signoff writes into its deck."""
    path = os.path.join(folder, "run.sp")
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing")
    with open(path, errors="replace") as handle:
        match = re.search(r"^\.param vdd=([0-9.eE+-]+)\s*$", handle.read(), re.MULTILINE)
    if match is None:
        raise ValueError(f"{path} sets no supply")
    return float(match.group(1))


def check_point(root, bench, corner, start):
    """Every comparison of one bench at one corner; returns table rows and the verdict."""
    summaries, costs = {}, {}
    for setting in SETTINGS:
        folder = run_folder(root, bench, corner, setting)
        print(f"reading {folder}", file=sys.stderr)
        vdd = run_vdd(folder)
        summaries[setting] = summarize(figures.read_run(os.path.join(folder, "whole.txt")), vdd, start)
        costs[setting] = run_cost(os.path.join(folder, "run.log"))
    rows, passed = [], True
    for candidate, against, limits in COMPARISONS:
        result = compare(summaries[candidate], summaries[against], limits)
        passed &= result["passed"]
        rows.append((candidate, against, result))
    return summaries, costs, rows, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="folder that signoff sim wrote (its --out)")
    parser.add_argument("--bench", action="append", required=True, help="convergence bench, repeatable")
    parser.add_argument("--corner", action="append", required=True, help="corner name, repeatable")
    parser.add_argument("--start", type=float, default=4e-6, help="seconds; openings before are left out")
    args = parser.parse_args(argv)

    verdict = True
    lines = ["| Bench | Corner | Settings | Points | Iterations | Seconds | Sampled TM | Residual (mV) |",
             "|---|---|---|---|---|---|---|---|"]
    comparisons = ["| Bench | Corner | Run | Against | Shift 1, largest (ns) | Shift 2, largest (ns) | Skew (ns)"
                   " | TM | Residual (mV) | Unmatched | Verdict |",
                   "|---|---|---|---|---|---|---|---|---|---|---|"]
    for bench in args.bench:
        for corner in args.corner:
            print(f"checking {bench} at {corner}", file=sys.stderr)
            try:
                summaries, costs, rows, passed = check_point(args.root, bench, corner, args.start)
            except ValueError as error:
                print(f"error: {bench} at {corner}: {error}", file=sys.stderr)
                comparisons.append(f"| {bench} | {corner} | | | | | | | | | could not run: {error} |")
                verdict = False
                continue
            verdict &= passed
            for setting in SETTINGS:
                summary, cost = summaries[setting], costs[setting]
                lines.append(f"| {bench} | {corner} | {setting} | {cost['points']:.0f} | {cost['iterations']:.0f}"
                             f" | {cost['seconds']:.0f} | {summary['sampled_tm']:.5f}"
                             f" | {summary['residual'] * 1e3:.3f} |")
            for candidate, against, result in rows:
                comparisons.append(
                    f"| {bench} | {corner} | {candidate} | {against}"
                    f" | {result['shift1'] * 1e9:+.3f}, {result['largest1'] * 1e9:.3f}"
                    f" | {result['shift2'] * 1e9:+.3f}, {result['largest2'] * 1e9:.3f}"
                    f" | {result['skew'] * 1e9:.3f} | {result['tm']:.5f}"
                    f" | {result['residual'] * 1e3:.3f} | {result['unmatched']}"
                    f" | {'pass' if result['passed'] else 'FAIL'} |")
    print("\n".join(lines))
    print()
    print("\n".join(comparisons))
    print()
    print("convergence: every comparison passed" if verdict else "convergence: FAILED")
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main())
