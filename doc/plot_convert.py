"""Plot the loop states and the running bit density of a whole-circuit run."""

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from nenro import bitstream, figures  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="whole.txt written by a whole-circuit deck")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--tm", type=float, required=True)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", required=True)
    args = parser.parse_args()

    print(f"reading {args.table}")
    run = figures.read_run(args.table)
    t = run["time"]
    threshold = args.vdd / 2
    release = bitstream.crossings(t, run["rst"], threshold, rising=False)[0]
    times, values = bitstream.decisions(t, run["bit"], run["strobe"], threshold)
    keep = times > release
    times, values = times[keep], values[keep]
    running = np.cumsum(values) / np.arange(1, values.size + 1)

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    top.plot(t * 1e6, run["y1"], lw=0.6, label="y1")
    top.plot(t * 1e6, run["y2"], lw=0.6, label="y2")
    top.set_ylabel("differential (V)")
    top.legend(loc="upper right", fontsize=8)
    top.set_title(args.title, fontsize=9)
    bottom.plot(times * 1e6, running, lw=0.8, label="running mean of d")
    bottom.axhline(args.tm, color="k", lw=0.6, ls="--", label=f"TM = {args.tm}")
    bottom.axhspan(args.tm - 0.02, args.tm + 0.02, color="0.85", label="+/-0.02")
    bottom.set_ylim(args.tm - 0.3, args.tm + 0.3)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("mean of d")
    bottom.legend(loc="lower right", fontsize=8)
    fig.tight_layout()
    fig.savefig(args.output, dpi=110)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
