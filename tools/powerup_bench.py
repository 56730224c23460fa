#!/usr/bin/env python3
"""Power-up bench: CAL straight after power-up against CAL on a settled column.

bench/powerup.sp runs twice side by side: late=0 ramps every source up from zero and
raises CAL cal_delay after the supplies, late=1 starts from the settled operating point
with the same CAL. The two trim codes must agree within one.
"""

import os
import sys

import benchrun
import measure

DECK = os.path.join(benchrun.ROOT, "bench", "powerup.sp")


def main():
    try:
        logs = benchrun.run_variants(DECK, ".param late=0",
                                     [("early", ".param late=0"), ("late", ".param late=1")])
    except benchrun.BenchError as failure:
        print(f"powerup bench: {failure}", file=sys.stderr)
        return 1
    return measure.main(["powerup"] + logs)


if __name__ == "__main__":
    sys.exit(main())
