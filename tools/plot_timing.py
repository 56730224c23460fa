#!/usr/bin/env python3
"""Frame timing diagram from the VCD of bench/logic/frame_timing_tb.sv."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIGNALS = ["CLK", "CAL", "EXP", "RD", "SEL", "PRST_N", "PRE", "RST", "FLIP", "TRACK", "LATCH",
           "HALF", "TRIM", "CAL_DONE"]
CYCLE_US = 0.1

# low and high level of a trace inside its row, with a clear gap to the next row
LOW, HIGH = 0.15, 0.65


class VcdError(Exception):
    pass


def read_vcd(path):
    """Each variable's changes as (time in us, value), value an int or None for x and z."""
    names, changes, scale = {}, {}, None
    time = 0.0
    with open(path) as handle:
        tokens = handle.read().split()
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token == "$timescale":
            text = tokens[index + 1]
            units = {"ps": 1e-6, "ns": 1e-3, "us": 1.0}
            number = text.rstrip("psnu") or "1"
            scale = float(number) * units[text[len(number):]]
            index += 3
        elif token == "$var":
            code, name = tokens[index + 3], tokens[index + 4]
            names[code] = name
            changes[name] = []
            index = tokens.index("$end", index) + 1
        elif token.startswith("#"):
            if scale is None:
                raise VcdError("no $timescale before the first time")
            time = int(token[1:]) * scale
            index += 1
        elif token[0] in "01xzXZ" and token[1:] in names:
            changes[names[token[1:]]].append((time, int(token[0]) if token[0] in "01" else None))
            index += 1
        elif token[0] in "bB" and index + 1 < len(tokens) and tokens[index + 1] in names:
            bits = token[1:]
            value = None if any(bit in "xzXZ" for bit in bits) else int(bits, 2)
            changes[names[tokens[index + 1]]].append((time, value))
            index += 2
        else:
            index += 1
    missing = [name for name in SIGNALS if not changes.get(name)]
    if missing:
        raise VcdError("signals missing from the VCD: " + ", ".join(missing))
    return changes


def edges(changes, level):
    return [time for (time, value), (_, before) in zip(changes[1:], changes) if value == level and before != level]


def windows(changes):
    """CAL with the first frame; the last calibration frame to the end of the read."""
    calibrate = edges(changes["CAL"], 1)
    done = edges(changes["CAL_DONE"], 1)
    released = edges(changes["SEL"], 0)
    if not calibrate or not done or not released:
        raise VcdError("the VCD holds no whole calibration and read")
    return [(calibrate[0] - 3 * CYCLE_US, calibrate[0] + 20 * CYCLE_US),
            (done[0] - 17 * CYCLE_US, released[-1] + 3 * CYCLE_US)]


def steps(changes, start, stop):
    """The waveform as step points inside a window."""
    times, values = [start], [None]
    for time, value in changes:
        if time <= start:
            values[0] = value
        elif time < stop:
            times.append(time)
            values.append(value)
    times.append(stop)
    values.append(values[-1])
    return times, values


def draw(changes, spans, output):
    widths = [stop - start for start, stop in spans]
    figure, axes = plt.subplots(1, len(spans), figsize=(10, 5.2), sharey=True,
                                gridspec_kw={"width_ratios": widths, "wspace": 0.04})
    rows = len(SIGNALS)
    for axis, (start, stop) in zip(axes, spans):
        for row, name in enumerate(SIGNALS):
            base = rows - 1 - row
            times, values = steps(changes[name], start, stop)
            if name == "TRIM":
                for left, right, value in zip(times, times[1:], values):
                    if right <= left:
                        continue
                    axis.fill_between([left, right], base + LOW, base + HIGH, color="0.9", edgecolor="0.3",
                                      linewidth=0.6)
                    if right - left > 0.25:
                        axis.text((left + right) / 2, base + (LOW + HIGH) / 2, "x" if value is None else str(value),
                                  ha="center", va="center", fontsize=7)
                continue
            levels = [base + (HIGH if value else LOW) for value in values]
            axis.step(times, levels, where="post", color="C0" if name != "CLK" else "0.4", linewidth=0.9)
        axis.set_xlim(start, stop)
        axis.set_xlabel("time (us)")
        axis.grid(axis="x", color="0.85", linewidth=0.5)
        axis.tick_params(labelsize=7)
    axes[0].set_yticks([rows - 1 - row + (LOW + HIGH) / 2 for row in range(rows)])
    axes[0].set_yticklabels(SIGNALS, fontsize=7)
    axes[0].set_ylim(-0.2, rows)
    axes[0].set_title("CAL and the offset frame", fontsize=8)
    axes[1].set_title("residual frame, exposure and read", fontsize=8)
    for axis in axes[1:]:
        axis.tick_params(left=False)
    figure.suptitle("Frame timing, column model in Icarus (tools/plot_timing.py)", fontsize=9)
    figure.subplots_adjust(left=0.08, right=0.99, top=0.9, bottom=0.1)
    figure.savefig(output, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vcd")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        changes = read_vcd(args.vcd)
        draw(changes, windows(changes), args.png)
    except (OSError, ValueError, KeyError, VcdError) as failure:
        print(f"plot_timing: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
