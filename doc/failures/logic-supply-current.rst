Logic current left out of the supply row
========================================

What failed
-----------
The supply row (at most 80 uA at tt with the 10 MHz clock) read 60.0 uA in the CI run of
2c4c74f. It counts VDDD only through the interface buffers, because trim_sar runs in
Icarus and draws nothing in ngspice. OpenSTA's estimate of the routed trim_sar at the
typical corner is 43.0 uA at an input activity of 0.133 per cycle, and 24.1 uA with only the
clock moving (doc/trim-flow.rst). Added to the row, the column would read about 84 to
103 uA.

Cause
-----
The sequencer and search are clocked every cycle, and the clock pins of the 44 registers
and the clock tree take most of the current whether or not any register changes.

Fix
---
Not made yet. The registers that hold still for whole frames (the trim code, the search
result, the calibration state) can be clock-gated with the kit's sg13g2_slgcp_1, and the
row should count the logic's current once a figure for it is read beside i(vddd).
