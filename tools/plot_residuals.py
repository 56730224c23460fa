#!/usr/bin/env python3
"""Histogram of the residual offsets after calibration under mismatch, from the cal bench's seed logs."""

import argparse
import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff run folder, the one that holds spec/")
    parser.add_argument("png")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--title", default="residual offset after calibration (cal bench)")
    args = parser.parse_args(argv)

    logs = sorted(glob.glob(os.path.join(args.run, "spec", "cal", f"{args.corner}_sample_*", "run.log")))
    if not logs:
        print(f"plot_residuals: no seed logs of the cal bench at {args.corner} under {args.run}", file=sys.stderr)
        return 1
    try:
        residuals = [measure.calibration(measure.read_figures(log))["residual_pct"] for log in logs]
    except (OSError, measure.MeasureError) as failure:
        print(f"plot_residuals: {failure}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    limit = measure.RESIDUAL_LIMIT_PCT
    bins = [-limit - 0.5 + 0.25 * step for step in range(int((2 * limit + 1) / 0.25) + 1)]
    axes.hist(residuals, bins=bins, color="tab:blue", edgecolor="white")
    for edge in (-limit, limit):
        axes.axvline(edge, color="tab:red", linewidth=1)
    for edge in (-measure.RESIDUAL_STRETCH_PCT, measure.RESIDUAL_STRETCH_PCT):
        axes.axvline(edge, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlabel("residual offset, VREF - VHOLD of a dark frame (%FS)")
    axes.set_ylabel("seeds")
    axes.set_title(f"{args.title}\n{args.corner}, {len(residuals)} mismatch seeds, "
                   f"{min(residuals):+.2f} to {max(residuals):+.2f} %FS", fontsize=9)
    axes.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
