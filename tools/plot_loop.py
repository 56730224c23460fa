#!/usr/bin/env python3
"""Integrator loop gain and phase in the reset and integrate phases, from the loop bench's responses."""

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

import measure  # noqa: E402

# cases 1 to 4 of the bench integrate with VINT held at these levels
LEVELS_V = (0.30, 0.55, 0.80, 0.85)


def response(folder, case):
    """Frequency, gain in dB and phase in degrees of one case, from its wrdata columns."""
    data = numpy.loadtxt(os.path.join(folder, f"loop_case{case}"))
    if data.ndim != 2 or data.shape[1] != 4:
        raise ValueError(f"loop_case{case} must hold two vectors")
    return data[:, 0], data[:, 1], data[:, 3]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff run folder, the one that holds spec/")
    parser.add_argument("png")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--title", default="integrator loop gain (loop bench)")
    args = parser.parse_args(argv)

    folder = os.path.join(args.run, "spec", "loop", args.corner)
    try:
        figures = measure.read_figures(os.path.join(folder, "run.log"))
        level = measure.need(figures, "step_level_v")
        margins = {"reset": measure.need(figures, "pm_reset_deg"), "integrate": measure.need(figures, "pm_int_deg")}
        worst_case = 1 + min(range(len(LEVELS_V)), key=lambda index: abs(LEVELS_V[index] - level))
        curves = [("reset", "unity gain", 0, "tab:blue"),
                  ("integrate", f"VINT at {level:.2f} V, the worst level", worst_case, "tab:orange")]
        data = {phase: response(folder, case) for phase, _, case, _ in curves}
    except (OSError, ValueError, measure.MeasureError) as failure:
        print(f"plot_loop: {failure}", file=sys.stderr)
        return 1

    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    for phase, words, _, colour in curves:
        frequency, gain_db, phase_deg = data[phase]
        label = f"{phase}, {words}: margin {margins[phase]:.1f} deg"
        gain_axes.semilogx(frequency, gain_db, color=colour, label=label)
        phase_axes.semilogx(frequency, phase_deg, color=colour)
    gain_axes.axhline(0, color="grey", linewidth=0.8)
    phase_axes.axhline(-180, color="grey", linewidth=0.8)
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.set_title(f"{args.title}, {args.corner}", fontsize=9)
    gain_axes.legend(fontsize=8)
    for axes in (gain_axes, phase_axes):
        axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
