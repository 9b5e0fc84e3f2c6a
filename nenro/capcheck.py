"""Step-cap check: sample instants and values of two runs that differ only in the step cap."""

import argparse
import os
import sys

import numpy as np

from nenro import bitstream, figures

PLATES = {"tt_pk1": "cin_pk1", "tt_tr1": "cin_tr1", "tt_pk2": "cin_pk2", "tt_tr2": "cin_tr2"}


def openings(run, vdd):
    """Every top-plate opening after the release, with the plate voltage at it."""
    t = run["time"]
    threshold = vdd / 2
    _, release, _, _ = figures.conversion(run, vdd, 1)
    found = {}
    for line, plate in PLATES.items():
        times = bitstream.crossings(t, run[line], threshold, rising=False)
        times = times[times > release]
        if times.size == 0:
            raise ValueError(f"{line} never opens after the release")
        found[line] = (times, np.interp(times, t, run[plate]))
    return found


def channel_scale(found, channel):
    """Mean sampled value of a channel, peak less trough."""
    peak = found[f"tt_pk{channel}"][1].mean()
    trough = found[f"tt_tr{channel}"][1].mean()
    if not peak - trough > 0:
        raise ValueError(f"channel {channel} samples no positive peak-to-trough value")
    return peak - trough


def compare(coarse, fine):
    """Largest time shift (s) and value change (share of the channel's sample) from fine to coarse.

    Each opening of the coarse run is matched to the nearest opening of the
    fine run on the same line.
    """
    shift = change = 0.0
    for line in PLATES:
        times, values = coarse[line]
        reference_times, reference_values = fine[line]
        nearest = np.abs(times[:, None] - reference_times[None, :]).argmin(axis=1)
        scale = channel_scale(fine, line[-1])
        shift = max(shift, float(np.max(np.abs(times - reference_times[nearest]))))
        change = max(change, float(np.max(np.abs(values - reference_values[nearest]))) / scale)
    return shift, change


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("coarse", help="folder of the run at the larger cap")
    parser.add_argument("fine", help="folder of the run at half that cap")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        found = []
        for folder in (args.coarse, args.fine):
            path = os.path.join(folder, "whole.txt")
            print(f"reading {path}", file=sys.stderr)
            found.append(openings(figures.read_run(path), args.vdd))
        shift, change = compare(*found)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    same = shift <= 1e-9 and change <= 1e-3
    print(f"max_shift_ns = {shift * 1e9:.4g}")
    print(f"max_change_pct = {change * 100:.4g}")
    print(f"same = {int(same)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
