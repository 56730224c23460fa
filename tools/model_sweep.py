#!/usr/bin/env python3
"""Model sweeps for the datasheet (linearity, calibration), their tables read and summarised."""

import argparse
import csv
import io
import math
import os
import subprocess
import sys

import measure
import model_params

ROOT = model_params.ROOT
BENCHES = os.path.join(ROOT, "bench", "logic")
OUTPUT = os.path.join(ROOT, "build", "model-sweeps")

COLUMNS = {
    "linearity": ("weight_s", "drop_v", "result_v", "code", "cal_err"),
    "calsweep": ("offset_lsb", "code", "cal_done", "cal_err", "residual_v"),
}
DARK_DROP_V = 1e-6


class SweepError(Exception):
    pass


def read_table(text, kind):
    """The rows of a sweep's CSV table as dictionaries of numbers; any flaw raises."""
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header is None or tuple(header) != COLUMNS[kind]:
        raise SweepError(f"{kind} table must start with {','.join(COLUMNS[kind])}, not {header}")
    rows = []
    for number, fields in enumerate(reader, 2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise SweepError(f"line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"line {number} holds a field that is no number: {fields}") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"line {number} holds a value that is not finite")
        rows.append(dict(zip(header, values)))
    if not rows:
        raise SweepError(f"{kind} table has no rows")
    return rows


def linearity(rows):
    """One gain over the plane and the worst error after it, as the pixel bench defines them.

    The product at each point is the read less the dark read at the same weight, which takes
    the calibration's residual out, and the ideal is four pixels' weight times drop.
    """
    by_weight = {}
    for row in rows:
        if row["weight_s"] <= 0:
            raise SweepError(f"weight {row['weight_s']:g} is not positive")
        by_weight.setdefault(row["weight_s"], []).append(row)
    if len(by_weight) < 2:
        raise SweepError("the plane needs at least two weights")

    measured, ideal, where = [], [], []
    flagged = 0
    for weight in sorted(by_weight):
        points = by_weight[weight]
        dark = min(points, key=lambda row: abs(row["drop_v"]))
        if abs(dark["drop_v"]) > DARK_DROP_V:
            raise SweepError(f"no dark read at {weight:g} S")
        lit = [row for row in points if row is not dark]
        if not lit:
            raise SweepError(f"no lit read at {weight:g} S")
        flagged += int(dark["cal_err"] != 0)
        for row in lit:
            measured.append(measure.out_current(row["result_v"] - dark["result_v"]))
            ideal.append(measure.PIXELS * weight * row["drop_v"])
            where.append((weight, row["drop_v"]))

    gain = measure.fit_gain(measured, ideal)
    errors = measure.errors_pct(measured, ideal, gain)
    worst_error = measure.worst(errors)
    worst_weight, worst_drop = where[errors.index(worst_error)]
    summary = {
        "points": len(rows),
        "gain_pct": gain * 100,
        "lin_err_max_pct": abs(worst_error),
        "worst_err_pct": worst_error,
        "worst_weight_us": worst_weight * 1e6,
        "worst_drop_v": worst_drop,
        "cal_err_count": flagged,
    }
    detail = [(weight, drop, error) for (weight, drop), error in zip(where, errors)]
    return summary, detail


def calsweep(rows):
    """Where the calibration ends in range (CAL_DONE high, CAL_ERR low), whether that span has
    holes, the largest residual inside it and whether the code ever steps back."""
    rows = sorted(rows, key=lambda row: row["offset_lsb"])
    in_range = [row for row in rows if row["cal_done"] != 0 and row["cal_err"] == 0]
    if not in_range:
        raise SweepError("no offset of the sweep ends in range")
    low = in_range[0]["offset_lsb"]
    high = in_range[-1]["offset_lsb"]
    holes = sum(1 for row in rows if low <= row["offset_lsb"] <= high and row not in in_range)
    residuals = [measure.out_pct(row["residual_v"]) for row in in_range]
    worst_residual = measure.worst(residuals)
    worst_at = in_range[residuals.index(worst_residual)]["offset_lsb"]
    reversals = sum(1 for before, after in zip(in_range, in_range[1:]) if after["code"] < before["code"])
    return {
        "points": len(rows),
        "first_lsb": rows[0]["offset_lsb"],
        "last_lsb": rows[-1]["offset_lsb"],
        "in_range_low_lsb": low,
        "in_range_high_lsb": high,
        "holes_in_range": holes,
        "flagged_below": sum(1 for row in rows if row["offset_lsb"] < low and row["cal_err"] != 0),
        "points_below": sum(1 for row in rows if row["offset_lsb"] < low),
        "flagged_above": sum(1 for row in rows if row["offset_lsb"] > high and row["cal_err"] != 0),
        "points_above": sum(1 for row in rows if row["offset_lsb"] > high),
        "residual_max_pct": abs(worst_residual),
        "residual_worst_pct": worst_residual,
        "residual_worst_at_lsb": worst_at,
        "code_low": in_range[0]["code"],
        "code_high": in_range[-1]["code"],
        "code_reversals": reversals,
    }


def sentence(kind, label, summary):
    """The summary as a line that a datasheet can quote."""
    if kind == "linearity":
        return (f"Model ({label}): column linearity over 1 to 6 uS and 0 to 0.25 V, four pixels a point, "
                f"is within {summary['lin_err_max_pct']:.2f} %FS after one gain of {summary['gain_pct']:.1f} % "
                f"(worst at {summary['worst_weight_us']:.1f} uS and {summary['worst_drop_v']:.3f} V).")
    return (f"Model ({label}): calibration ends in range for dark offsets from "
            f"{summary['in_range_low_lsb']:.1f} to {summary['in_range_high_lsb']:.1f} LSB "
            f"(codes {summary['code_low']:.0f} to {summary['code_high']:.0f}), with a residual of at most "
            f"{summary['residual_max_pct']:.2f} %FS; CAL_ERR rose at {summary['flagged_below']} of "
            f"{summary['points_below']} offsets below and {summary['flagged_above']} of "
            f"{summary['points_above']} above.")


def run(kind, params, folder):
    """Runs the sweep's testbench with a parameter file (None: design values); the table's text."""
    label = "design" if params is None else os.path.splitext(os.path.basename(params))[0]
    work = os.path.join(folder, f"{kind}_{label}")
    os.makedirs(work, exist_ok=True)
    model_params.write_include(params, os.path.join(work, "column_model_params.svh"))
    binary = os.path.join(work, f"{kind}.vvp")
    table = os.path.join(folder, f"{kind}_{label}.csv")
    sources = [os.path.join(ROOT, "rtl", "trim_sar.sv"), os.path.join(ROOT, "rtl", "column_model.sv"),
               os.path.join(BENCHES, f"{kind}_tb.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-I", work, "-I", BENCHES, "-o", binary] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SweepError(f"{kind}_tb does not compile:\n{compiled.stdout}{compiled.stderr}")
    if os.path.exists(table):
        os.remove(table)
    simulated = subprocess.run(["vvp", "-n", binary, f"+out={table}"], cwd=work, capture_output=True, text=True)
    if simulated.returncode != 0:
        raise SweepError(f"{kind}_tb ended with status {simulated.returncode}:\n{simulated.stdout}{simulated.stderr}")
    with open(table) as handle:
        return label, handle.read()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=sorted(COLUMNS))
    parser.add_argument("params", help="model parameter file, or 'design' for the model's own values")
    parser.add_argument("--out", default=OUTPUT, help="folder for tables and summaries")
    args = parser.parse_args(argv)
    try:
        label, text = run(args.kind, None if args.params == "design" else args.params, args.out)
        rows = read_table(text, args.kind)
        if args.kind == "linearity":
            summary, detail = linearity(rows)
            with open(os.path.join(args.out, f"linearity_{label}_errors.csv"), "w") as handle:
                handle.write("weight_s,drop_v,err_pct\n")
                for weight, drop, error in detail:
                    handle.write(f"{weight:.6e},{drop:.6e},{error:.6f}\n")
        else:
            summary = calsweep(rows)
    except (OSError, model_params.ParameterError, measure.MeasureError, SweepError) as failure:
        print(f"model_sweep: {failure}", file=sys.stderr)
        return 1
    lines = [sentence(args.kind, label, summary)]
    lines += [f"{name} = {value:.6g}" for name, value in summary.items()]
    with open(os.path.join(args.out, f"{args.kind}_{label}_summary.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
