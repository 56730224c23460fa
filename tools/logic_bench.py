#!/usr/bin/env python3
"""Logic bench: the column model's self-checking testbench and trim_sar's reset test in Icarus."""

import argparse
import os
import subprocess
import sys

import model_params

ROOT = model_params.ROOT
TRIM_SAR = os.path.join(ROOT, "rtl", "trim_sar.sv")
MODEL = os.path.join(ROOT, "rtl", "column_model.sv")
BENCHES = os.path.join(ROOT, "bench", "logic")


class BenchError(Exception):
    pass


def simulate(name, sources, folder, include=()):
    """Compiles and runs one testbench in folder; returns its output."""
    binary = os.path.join(folder, f"{name}.vvp")
    command = ["iverilog", "-g2012", "-o", binary]
    for path in include:
        command += ["-I", path]
    compiled = subprocess.run(command + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{name} does not compile:\n{compiled.stdout}{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{name} ended with status {run.returncode}:\n{run.stdout[-2000:]}{run.stderr}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="model parameter file (default: the model's design values)")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "logic"))
    os.makedirs(folder, exist_ok=True)
    try:
        model_params.write_include(args.params, os.path.join(folder, "column_model_params.svh"))
        output = simulate("column_tb", [TRIM_SAR, MODEL, os.path.join(BENCHES, "column_tb.sv")],
                          folder, include=(folder, BENCHES))
        output += simulate("reset_tb", [TRIM_SAR, os.path.join(BENCHES, "reset_tb.sv")], folder)
    except (OSError, model_params.ParameterError, BenchError) as failure:
        print(f"logic bench: {failure}", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if "$finish called" not in line:
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
