#!/usr/bin/env python3
"""Column bench: the four patterns as four ngspice runs, one after another, then the gain fit.

Each pattern needs its own power-up calibration and the logic co-simulation cannot be
restarted inside one ngspice process, so every pattern is its own run of bench/column.sp.
"""

import os
import sys

import benchrun
import measure

DECK = os.path.join(benchrun.ROOT, "bench", "column.sp")

if __name__ == "__main__":
    sys.exit(benchrun.main("column", DECK, ".param pattern=1",
                           [(f"pattern{pattern}", f".param pattern={pattern}")
                            for pattern in range(1, measure.PATTERNS + 1)]))
