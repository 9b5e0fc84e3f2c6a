"""Figures of a whole-circuit run, printed as name = value for the sign-off."""

import argparse
import os
import sys

import numpy as np

from nenro import bitstream

COLUMNS = ("time", "bit", "strobe", "pd", "rst", "y1", "y2", "supply")


def read_run(path):
    """Read the table that a whole-circuit deck writes with wrdata."""
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
    if len(header) != len(COLUMNS):
        raise ValueError(f"{path} has {len(header)} columns, expected {len(COLUMNS)}")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} holds a line that is not numbers: {error}") from None
    if table.shape[1] != len(COLUMNS) or table.shape[0] < 2:
        raise ValueError(f"{path} holds no usable rows")
    return {name: table[:, i] for i, name in enumerate(COLUMNS)}


def whole_circuit(run, tm, limit, vdd, count=256):
    """Conversion figures from enable, reset release and the bitstream."""
    t = run["time"]
    threshold = vdd / 2
    enables = bitstream.crossings(t, run["pd"], threshold, rising=False)
    if enables.size == 0:
        raise ValueError("pd never falls, so there is no enable")
    enable = enables[0]
    releases = bitstream.crossings(t, run["rst"], threshold, rising=False)
    releases = releases[releases > enable]
    if releases.size == 0:
        raise ValueError("the integrators are never released from reset")
    release = releases[0]

    times, values = bitstream.decisions(t, run["bit"], run["strobe"], threshold)
    keep = times > release
    times, values = times[keep], values[keep]
    if values.size < count:
        raise ValueError(f"only {values.size} decisions after the release, {count} needed")

    figures = {"decisions": float(values.size)}
    figures["tm_error"] = bitstream.conversion_error(values, tm, count)
    figures["mean"] = float(values[:count].mean())
    figures["worst_window_error"] = float(bitstream.window_errors(values, tm, count).max())
    starts = np.concatenate([[release], times[:-1]])
    first = bitstream.first_passing_window(starts, values, tm, limit, count)
    if first is not None:
        figures["first_window_us"] = (first - enable) * 1e6

    span = (t >= release) & (t <= times[count - 1])
    if np.count_nonzero(span) < 2:
        raise ValueError("the conversion spans too few time points")
    charge = -np.trapezoid(run["supply"][span], t[span])
    figures["active_ua"] = charge / (t[span][-1] - t[span][0]) * 1e6
    figures["y1_peak_v"] = float(np.abs(run["y1"][span]).max())
    figures["y2_peak_v"] = float(np.abs(run["y2"][span]).max())
    window = t <= times[count - 1]
    figures["bit_to_strobe_ns"] = bitstream.bit_to_strobe(
        t[window], run["bit"][window], run["strobe"][window], threshold) * 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tm", type=float, required=True, help="the input's true TM")
    parser.add_argument("--limit", type=float, required=True, help="bound on a passing window")
    parser.add_argument("--data", default=None, help="table written by the deck")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = args.data or os.path.join(folder, "whole.txt")
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        print("error: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    print(f"reading {path}", file=sys.stderr)
    try:
        figures = whole_circuit(read_run(path), args.tm, args.limit, float(vdd))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if "first_window_us" not in figures:
        print("no 256-decision window passes, so first_window_us has no value", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
