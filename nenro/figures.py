"""Figures of a whole-circuit run, printed as name = value for the sign-off."""

import argparse
import os
import sys

import numpy as np

from nenro import bitstream, sampling

COLUMNS = ("time", "bit", "strobe", "pd", "rst", "y1", "y2", "supply", "src1", "src2",
           "xf1", "xf2", "tt_pk1", "tt_tr1", "tt_pk2", "tt_tr2",
           "cin_pk1", "cin_tr1", "cfb_pk1", "cfb_tr1", "cin_pk2", "cin_tr2", "cfb_pk2", "cfb_tr2")


def read_run(path):
    """Read the table that a whole-circuit deck writes with wrdata."""
    return read_table(path, COLUMNS, named=True)


def conversion(run, vdd, count):
    """Enable, release, and the decisions after the release, at least count of them."""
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
    return enable, release, times, values


def error_split(run, tm, vdd, release, times, values, count):
    """Transfers per decision, sampled and transfer errors, lags and skew."""
    t = run["time"]
    errors, _ = sequence_errors(t, run["xf1"], run["xf2"], run["strobe"], vdd, begin=release, count=count)
    source = sampling.conversion_figures(run, release, times[:count], vdd / 2)
    figures = {"transfers_per_decision": float(errors)}
    figures["sampled_tm"] = source["sampled_tm"]
    figures["sampled_tm_error"] = abs(source["sampled_tm"] - tm)
    figures["replayed_mean"] = float(source["replayed"].mean())
    figures["transfer_tm_error"] = abs(float(values[:count].mean()) - figures["replayed_mean"])
    figures["sample_lag1_ns"] = source["lag1"] * 1e9
    figures["sample_lag2_ns"] = source["lag2"] * 1e9
    figures["sample_skew_ns"] = source["skew"] * 1e9
    return figures


def whole_circuit(run, tm, limit, vdd, count=256):
    """Conversion figures from enable, reset release, the bitstream and the sampled values."""
    t = run["time"]
    threshold = vdd / 2
    enable, release, times, values = conversion(run, vdd, count)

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

    # split the error at its source
    figures.update(error_split(run, tm, vdd, release, times, values, count))
    return figures


def short_run(run, tm, vdd, count):
    """The error split of a run too short for a conversion, over its first count decisions."""
    _, release, times, values = conversion(run, vdd, count)
    figures = {"decisions": float(count), "mean": float(values[:count].mean())}
    figures.update(error_split(run, tm, vdd, release, times, values, count))
    return figures


def count_strobes(t, strobe, vdd, after):
    """Rising strobes after a given time."""
    times = bitstream.crossings(t, strobe, vdd / 2, rising=True)
    return int(np.count_nonzero(times > after))


def sequence_errors(t, xf1, xf2, strobe, vdd, begin=None, count=None):
    """Decisions that did not follow exactly one transfer of each channel.

    The interval of decision k runs from the previous rising strobe to this
    one. The first interval starts at begin, or at the start of the record
    when begin is None. With count, only the first count decisions after
    begin are judged, and fewer than count is an error.
    """
    threshold = vdd / 2
    strobes = bitstream.crossings(t, strobe, threshold, rising=True)
    starts1 = bitstream.crossings(t, xf1, threshold, rising=True)
    starts2 = bitstream.crossings(t, xf2, threshold, rising=True)
    if begin is None:
        begin = t[0] - 1e-12
    strobes = strobes[strobes > begin]
    if count is not None:
        if strobes.size < count:
            raise ValueError(f"only {strobes.size} decisions after {begin:.4g} s, {count} needed")
        strobes = strobes[:count]
    if strobes.size == 0:
        raise ValueError("no decision was made")
    count1 = bitstream.interval_counts(starts1, begin, strobes)
    count2 = bitstream.interval_counts(starts2, begin, strobes)
    return int(np.count_nonzero((count1 != 1) | (count2 != 1))), int(strobes.size)


def quantizer_decisions(t, bit, strobe, dec, total, vdd):
    """Quantizer bench figures, one decision for each rising edge of dec.

    A decision is wrong when bit at its strobe does not give the sign of
    total (y1 + y2). Strobe faults count the dec intervals without exactly one
    rising strobe. bit settles when it last leaves the band within 10 % of
    vdd of its level at the strobe.
    """
    t, bit, strobe, dec, total = bitstream.check_waveform(t, bit, strobe, dec, total)
    threshold = vdd / 2
    starts = bitstream.crossings(t, dec, threshold, rising=True)
    strobes = bitstream.crossings(t, strobe, threshold, rising=True)
    falls = bitstream.crossings(t, strobe, threshold, rising=False)
    if starts.size == 0:
        raise ValueError("dec never rises")
    edges = np.append(starts, np.inf)
    wrong = faults = 0
    margins, latencies = [], []
    for k, start in enumerate(starts):
        inside = strobes[(strobes > start) & (strobes < edges[k + 1])]
        if inside.size != 1:
            faults += 1
            continue
        rise = inside[0]
        level = np.interp(rise, t, bit)
        expected = np.interp(rise, t, total) > 0
        if (level > threshold) != expected:
            wrong += 1
        target = vdd if level > threshold else 0.0
        before = (t >= start) & (t <= rise) & (np.abs(bit - target) > 0.1 * vdd)
        settle = t[before][-1] if np.any(before) else start
        margins.append(rise - settle)
        latencies.append(rise - start)

    # bit must hold while strobe is high
    changes = np.concatenate([bitstream.crossings(t, bit, threshold, rising=True),
                              bitstream.crossings(t, bit, threshold, rising=False)])
    held = 0
    for rise in strobes:
        following = falls[falls > rise]
        end = following[0] if following.size else t[-1]
        held += int(np.count_nonzero((changes > rise) & (changes < end)))

    figures = {"decisions": float(starts.size), "wrong_decisions": float(wrong),
               "strobe_faults": float(faults), "bit_changes_in_strobe": float(held)}
    if margins:
        figures["settle_to_strobe_min_ns"] = float(min(margins)) * 1e9
        figures["dec_to_strobe_max_ns"] = float(max(latencies)) * 1e9
    return figures


def read_table(path, columns, named=False):
    """Read a wrdata table with a header of the given columns.

    With named, the header must spell the column names in order; otherwise
    only their number is checked, for decks that write v(...) names.
    """
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
    if len(header) != len(columns):
        raise ValueError(f"{path} has {len(header)} columns, expected {len(columns)}")
    if named and tuple(header) != tuple(columns):
        wrong = next(k for k, (got, want) in enumerate(zip(header, columns)) if got != want)
        raise ValueError(f"{path} column {wrong + 1} is {header[wrong]}, expected {columns[wrong]}")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} holds a line that is not numbers: {error}") from None
    if table.shape[1] != len(columns) or table.shape[0] < 2:
        raise ValueError(f"{path} holds no usable rows")
    if not np.all(np.isfinite(table)):
        row = int(np.nonzero(~np.all(np.isfinite(table), axis=1))[0][0])
        raise ValueError(f"{path} holds a value that is not finite in data row {row + 1}")
    return {name: table[:, i] for i, name in enumerate(columns)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    convert = commands.add_parser("convert", help="conversion figures of a whole-circuit run")
    convert.add_argument("--tm", type=float, required=True, help="the input's true TM")
    convert.add_argument("--limit", type=float, required=True, help="bound on a passing window")
    short = commands.add_parser("short", help="error split of a run shorter than a conversion")
    short.add_argument("--tm", type=float, required=True, help="the input's true TM")
    short.add_argument("--count", type=int, required=True, help="decisions to judge after the release")
    strobes = commands.add_parser("strobes", help="strobes after a time")
    strobes.add_argument("--after", type=float, required=True, help="seconds")
    strobes.add_argument("--table", default="power_on.txt", help="table name in the run folder")
    quantizer = commands.add_parser("quantizer", help="decisions of the quantizer bench")
    sequence = commands.add_parser("sequence", help="transfers per decision")
    sequence.add_argument("--runs", type=int, required=True, help="number of tables seq_K.txt")
    sequence.add_argument("--least", type=int, required=True,
                          help="decisions a run must reach; each one short counts as a bad cycle")
    for command in (convert, short, strobes, quantizer, sequence):
        command.add_argument("--data", default=None, help="table written by the deck")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        print("error: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    vdd = float(vdd)
    try:
        if args.command == "convert":
            path = args.data or os.path.join(folder, "whole.txt")
            print(f"reading {path}", file=sys.stderr)
            figures = whole_circuit(read_run(path), args.tm, args.limit, vdd)
            if "first_window_us" not in figures:
                print("no 256-decision window passes, so first_window_us has no value", file=sys.stderr)
        elif args.command == "short":
            path = args.data or os.path.join(folder, "whole.txt")
            print(f"reading {path}", file=sys.stderr)
            figures = short_run(read_run(path), args.tm, vdd, args.count)
        elif args.command == "strobes":
            path = args.data or os.path.join(folder, args.table)
            print(f"reading {path}", file=sys.stderr)
            run = read_table(path, ("time", "strobe"))
            figures = {"strobes": float(count_strobes(run["time"], run["strobe"], vdd, args.after))}
        elif args.command == "quantizer":
            path = args.data or os.path.join(folder, "quantizer.txt")
            print(f"reading {path}", file=sys.stderr)
            run = read_table(path, ("time", "bit", "strobe", "dec", "sum"), named=True)
            figures = quantizer_decisions(run["time"], run["bit"], run["strobe"], run["dec"],
                                          run["sum"], vdd)
        else:
            bad = decisions = 0
            for k in range(args.runs):
                path = os.path.join(args.data or folder, f"seq_{k}.txt")
                print(f"reading {path}", file=sys.stderr)
                run = read_table(path, ("time", "xf1", "xf2", "strobe"))
                errors, count = sequence_errors(run["time"], run["xf1"], run["xf2"], run["strobe"], vdd)
                short = max(0, args.least - count)
                print(f"run {k}: {count} decisions, {errors} without one transfer per channel,"
                      f" {short} short of {args.least}", file=sys.stderr)
                bad += errors + short
                decisions += count
            figures = {"bad_cycles": float(bad), "decisions": float(decisions)}
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
