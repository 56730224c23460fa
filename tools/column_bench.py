#!/usr/bin/env python3
"""Column bench: each pattern's photodiode charge run, then its column run, one at a time, then the gain fit.

Each pattern needs its own power-up calibration and the logic co-simulation cannot be
restarted inside one ngspice process, so every pattern is its own run of bench/column.sp.
Its photocurrents come from the PD capacitance of each pixel that bench/pd_charge.sp measured
at the same corner, so that the achieved drops meet the pattern's.
"""

import os
import sys

import benchrun
import measure

DECK = os.path.join(benchrun.ROOT, "bench", "column.sp")
CHARGE_DECK = os.path.join(benchrun.ROOT, "bench", "pd_charge.sp")
LINE = ".param pattern=1 cpd1=21f cpd2=21f cpd3=21f cpd4=21f"


def pattern_line(pattern, capacitances):
    """The deck's pattern line with the given PD capacitances (F)."""
    values = " ".join(f"cpd{k}={value * 1e15:.6g}f" for k, value in enumerate(capacitances, 1))
    return f".param pattern={pattern} {values}"


def main():
    logs, figures = [], {}
    try:
        for pattern in range(1, measure.PATTERNS + 1):
            nominal = pattern_line(pattern, [21e-15] * measure.PIXELS)
            charge_log, = benchrun.run_decks([(f"pattern{pattern}_charge",
                                               benchrun.corner_deck(CHARGE_DECK, LINE, nominal))])
            capacitances = measure.pd_capacitances(measure.read_figures(charge_log))
            for k, value in enumerate(capacitances, 1):
                figures[f"cpd{k}_ff_p{pattern}"] = value * 1e15
            column_log, = benchrun.run_decks([(f"pattern{pattern}",
                                               benchrun.corner_deck(DECK, LINE, pattern_line(pattern, capacitances)))])
            logs.append(column_log)
    except (OSError, benchrun.BenchError, measure.MeasureError) as failure:
        print(f"column bench: {failure}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return measure.main(["column"] + logs)


if __name__ == "__main__":
    sys.exit(main())
