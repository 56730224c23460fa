#!/usr/bin/env python3
"""Four-pixel product error over the weight and drop plane at each corner, from the pixel bench's logs."""

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import measure  # noqa: E402

CORNERS = ("tt", "slow", "fast")
LIMIT_PCT = 2.5


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff run folder, the one that holds spec/")
    parser.add_argument("png")
    parser.add_argument("--title", default="pixel linearity, four pixels at each point (pixel bench)")
    args = parser.parse_args(argv)

    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9.0, 3.4), dpi=100, sharey=True,
                               layout="constrained")
    for axis, corner in zip(axes, CORNERS):
        try:
            _, _, points = measure.plane_errors(
                measure.read_figures(os.path.join(args.run, "spec", "pixel", corner, "run.log")))
        except (OSError, measure.MeasureError) as failure:
            print(f"plot_linearity: {corner}: {failure}", file=sys.stderr)
            return 1
        weights = [weight * 1e6 for weight, _, _ in points]
        drops = [drop for _, drop, _ in points]
        errors = [error * measure.PIXELS for _, _, error in points]
        shading = axis.scatter(weights, drops, c=errors, cmap="RdBu_r", vmin=-LIMIT_PCT, vmax=LIMIT_PCT,
                               marker="s", s=70)
        worst = max(errors, key=abs)
        axis.set_title(f"{corner}: worst {worst:+.2f} %FS", fontsize=9)
        axis.set_xlabel("weight (uS)")
    axes[0].set_ylabel("drop (V)")
    bar = figure.colorbar(shading, ax=axes, shrink=0.9)
    bar.set_label("error after one gain (%FS)")
    figure.suptitle(args.title, fontsize=10)
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
