#!/usr/bin/env python3
"""Model bench: the real-number model against a short transistor column at one corner.

The block runs for the fit and bench/model_column.sp (one calibration, four reads) run one
after another. The fitted model then runs in Icarus through the transistor run's own sequence,
with each photodiode at VRST less the drop that the transistors achieved, and the reads of
the two are compared as they come, with no gain fitted in between.
"""

import os
import subprocess
import sys

import benchrun
import measure
import model_blocks
import model_fit

COLUMN_DECK = os.path.join(benchrun.ROOT, "bench", "model_column.sp")
TESTBENCH = os.path.join(benchrun.ROOT, "bench", "column_model_tb.sv")
SOURCES = [os.path.join(benchrun.ROOT, "rtl", name) for name in ("trim_sar.sv", "column_model.sv")]


def write_sequence(path, column):
    """The transistor run's supplies, edges (ns), weights and drops as tb statements."""
    lines = [
        f"supply = {measure.need(column, 'vdd'):.9g};",
        f"logic_supply = {measure.need(column, 'vddd'):.9g};",
        f"cal_at = {measure.need(column, 't_cal') * 1e9:.6f};",
    ]
    previous = measure.need(column, "t_cal")
    for p in range(1, measure.PATTERNS + 1):
        events = [("weight_at", f"t_weight_p{p}")] if p > 1 else []
        events += [("expose_at", f"t_exp_p{p}"), ("read_at", f"t_rd_p{p}")]
        for name, figure in events:
            time = measure.need(column, figure)
            if time <= previous:
                raise measure.MeasureError(f"{figure} = {time:g} s is not after the event before it")
            previous = time
            lines.append(f"{name}[{p}] = {time * 1e9:.6f};")
        if p == 1:
            lines.append("weight_at[1] = 0.0;")
        for k in range(1, measure.PIXELS + 1):
            weight = model_fit.positive(f"weight{k}_p{p}", measure.need(column, f"weight{k}_p{p}"))
            drop = measure.need(column, f"drop{k}_p{p}")
            lines.append(f"weight[{p}][{k}] = {weight:.9g};")
            lines.append(f"drop[{p}][{k}] = {drop:.9g};")
    with open(path, "w") as handle:
        handle.write("// sequence of the transistor run, written by tools/model_bench.py\n")
        handle.write("\n".join(lines) + "\n")


def run_model(folder):
    """Icarus on the testbench with the includes in folder; the model's figures."""
    binary = os.path.join(folder, "column_model_tb.vvp")
    log_path = os.path.join(folder, "model.log")
    with open(log_path, "w") as log:
        for command in (["iverilog", "-g2012", "-I", folder, "-o", binary] + SOURCES + [TESTBENCH],
                        ["vvp", "-n", binary]):
            if subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode:
                raise benchrun.BenchError(f"{command[0]} failed, see {log_path}")
    return measure.read_figures(log_path)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    model_folder = os.path.join(folder, "model")
    os.makedirs(model_folder, exist_ok=True)
    try:
        jobs = [("column", benchrun.corner_deck(COLUMN_DECK))] + model_blocks.jobs()
        logs = dict(zip((name for name, _ in jobs), benchrun.run_decks(jobs)))
        column = measure.read_figures(logs["column"])
        parameters, _ = model_blocks.fit(logs)
        model_fit.write_parameters(os.path.join(model_folder, "column_model_params.txt"), parameters)
        model_fit.write_include(os.path.join(model_folder, "column_model_params.svh"), parameters)
        write_sequence(os.path.join(model_folder, "model_sequence.svh"), column)
        model = run_model(model_folder)

        transistor_code = measure.calibration(column)["code"]
        model_code = int(measure.need(model, "code"))
        transistor = [measure.need(column, f"out_read_p{p}") for p in range(1, measure.PATTERNS + 1)]
        reads = [measure.need(model, f"out_read{p}") for p in range(1, measure.PATTERNS + 1)]
        differences, agree = model_fit.agreement(transistor, reads)
    except (OSError, benchrun.BenchError, measure.MeasureError) as failure:
        print(f"model bench: {failure}", file=sys.stderr)
        return 1

    figures = {"agree_pct": agree}
    for p, (mine, theirs, difference) in enumerate(zip(reads, transistor, differences), 1):
        figures[f"out_transistor_pct_p{p}"] = measure.out_pct(theirs)
        figures[f"out_model_pct_p{p}"] = measure.out_pct(mine)
        figures[f"diff_pct_p{p}"] = difference
    figures["code_transistor"] = transistor_code
    figures["code_model"] = model_code
    figures["residual_transistor_pct"] = measure.out_pct(measure.need(column, "out_residual"))
    figures["residual_model_pct"] = measure.out_pct(measure.need(model, "out_residual"))
    measure.print_figures(figures)
    model_fit.print_parameters(parameters)
    return 0


if __name__ == "__main__":
    sys.exit(main())
