#!/usr/bin/env python3
"""Measured against ideal column sums at each corner, from the column bench's logs in a signoff run folder."""

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import measure  # noqa: E402

CORNERS = (("tt", "o", "tab:blue"), ("slow", "s", "tab:orange"), ("fast", "^", "tab:green"))


def corner_sums(run, corner):
    logs = [os.path.join(run, "spec", "column", corner, f"pattern{pattern}", "run.log")
            for pattern in range(1, measure.PATTERNS + 1)]
    derived = measure.column([measure.read_figures(log) for log in logs])
    patterns = range(1, measure.PATTERNS + 1)
    return ([derived[f"ideal_ua_p{pattern}"] for pattern in patterns],
            [derived[f"measured_ua_p{pattern}"] for pattern in patterns],
            derived["gain_pct"] / 100, derived["err_max_pct"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff run folder, the one that holds spec/")
    parser.add_argument("png")
    parser.add_argument("--title", default="column sums, four patterns (column bench)")
    args = parser.parse_args(argv)

    figure, axes = plt.subplots(figsize=(6.0, 4.2), dpi=100)
    full_scale_ua = measure.FULL_SCALE_A * 1e6
    for corner, marker, colour in CORNERS:
        try:
            ideal, measured, gain, error = corner_sums(args.run, corner)
        except (OSError, measure.MeasureError) as failure:
            print(f"plot_sums: {corner}: {failure}", file=sys.stderr)
            return 1
        axes.plot(ideal, measured, marker, color=colour, markersize=7,
                  label=f"{corner}: gain {gain * 100:.1f}%, worst error {error:.2f} %FS")
        axes.plot([0, full_scale_ua], [0, gain * full_scale_ua], color=colour, linewidth=0.8)
    axes.plot([0, full_scale_ua], [0, full_scale_ua], color="grey", linestyle=":", linewidth=0.8, label="gain 1")

    axes.set_xlim(0, full_scale_ua)
    axes.set_ylim(0, full_scale_ua)
    axes.set_xlabel("ideal sum of weight times drop (uA)")
    axes.set_ylabel("measured VREF - VHOLD as current (uA)")
    axes.set_title(args.title, fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
