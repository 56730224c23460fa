#!/usr/bin/env python3
"""Fit bench: the model's block runs and fit at one corner, the fitted figures against the
design's own values."""

import os
import sys

import benchrun
import measure
import model_blocks
import model_fit


def main():
    folder = os.environ["SIGNOFF_DIR"]
    try:
        jobs = model_blocks.jobs()
        logs = benchrun.run_decks(jobs)
        parameters, figures = model_blocks.fit(dict(zip((name for name, _ in jobs), logs)))
        model_fit.write_parameters(os.path.join(folder, "column_model_params.txt"), parameters)
    except (OSError, benchrun.BenchError, measure.MeasureError) as failure:
        print(f"fit bench: {failure}", file=sys.stderr)
        return 1

    measure.print_figures(figures)
    design = model_fit.model_parameters()
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
        print(f"{name}_design = {design[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
