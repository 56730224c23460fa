#!/usr/bin/env python3
"""Power-up bench: CAL straight after power-up against CAL on a settled column.

bench/powerup.sp runs twice, one run after the other: late=0 ramps every source up from zero and
raises CAL cal_delay after the supplies, late=1 starts from the settled operating point
with the same CAL. The two trim codes must agree within one.
"""

import os
import sys

import benchrun

DECK = os.path.join(benchrun.ROOT, "bench", "powerup.sp")

if __name__ == "__main__":
    sys.exit(benchrun.main("powerup", DECK, ".param late=0",
                           [("early", ".param late=0"), ("late", ".param late=1")]))
