#!/usr/bin/env python3
"""Hold node settling after a full-scale step at the start of track, from the settle bench's waveform."""

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

import measure  # noqa: E402

BAND_V = 2.5e-3
WINDOW_S = 100e-9


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff run folder, the one that holds spec/")
    parser.add_argument("png")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--title", default="hold node settling, integrator and sampler extracted (settle bench)")
    args = parser.parse_args(argv)

    folder = os.path.join(args.run, "spec", "settle", args.corner)
    try:
        figures = measure.read_figures(os.path.join(folder, "run.log"))
        settle_ns = {"fall": measure.need(figures, "t_settle_fall_ns"), "rise": measure.need(figures, "t_settle_rise_ns")}
        # wrdata columns: time and value of VHOLD, VREF, TRACK and VINT
        data = numpy.loadtxt(os.path.join(folder, "settle_wave"))
    except (OSError, ValueError, measure.MeasureError) as failure:
        print(f"plot_settle: {failure}", file=sys.stderr)
        return 1
    if data.ndim != 2 or data.shape[1] != 8:
        print("plot_settle: settle_wave must hold four vectors", file=sys.stderr)
        return 1
    time, hold, track = data[:, 0], data[:, 1], data[:, 5]

    # the steps of frames 1 (falling) and 2 (rising), from the second and third track
    half = track.max() / 2
    rising = numpy.flatnonzero((track[:-1] < half) & (track[1:] >= half))
    falling = numpy.flatnonzero((track[:-1] >= half) & (track[1:] < half))
    if len(rising) < 3 or len(falling) < 3:
        print("plot_settle: the waveform holds fewer than three track phases", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for frame, name, colour in ((1, "fall", "tab:blue"), (2, "rise", "tab:orange")):
        start = time[rising[frame]]
        end = time[falling[frame]]
        final = numpy.interp(end - 1e-9, time, hold)
        shown = (time >= start) & (time <= start + WINDOW_S)
        axes.plot((time[shown] - start) * 1e9, (hold[shown] - final) * 1e3, color=colour,
                  label=f"{name}, {'0.8 to 0.3 V' if name == 'fall' else '0.3 to 0.8 V'}: {settle_ns[name]:.1f} ns")
        axes.axvline(settle_ns[name], color=colour, linestyle=":", linewidth=1)
    for edge in (-BAND_V, BAND_V):
        axes.axhline(edge * 1e3, color="grey", linewidth=0.8)
    axes.set_ylim(-25, 25)
    axes.set_xlim(0, WINDOW_S * 1e9)
    axes.set_xlabel("time from the start of track (ns)")
    axes.set_ylabel("VHOLD less its final value (mV)")
    axes.set_title(f"{args.title}, {args.corner}", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, title="step, settled to 0.5% (2.5 mV)", title_fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
