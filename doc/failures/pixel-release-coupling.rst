Read against calibration after the wider multiplier
===================================================

What failed
-----------
With the 8u/0.5u multiplier, the column bench's dark read straight after each pattern read
came out 0.44 to 0.50 %FS below the calibration's residual frame at slow and 0.13 to 0.15 %FS
below it at tt (schematic). The first pixel gave -0.06 %FS at slow in the same tree. The
read carries the same shift, so every read at slow is offset by about half a percent of
full scale, against the 0.2 % that the residual budget gives feedthrough between read and
calibration.

Cause
-----
Calibration frames follow each other. The Cf short at the end of one frame lifts COL by
about 0.2 V, and COL is still 15 mV high when PRST is released in the next frame. As COL
and the multiplier's drain settle after the release, the gate-drain capacitance pulls the
floating PD down, about 2.5 mV more than in a read, which starts from an idle column. The
wider multiplier has four times the gate-drain overlap of the first one.

Fix
---
None yet. Releasing PRST one cycle later in calibration frames, or in every frame, lets COL
settle first. That is a change of the trim logic, and until it is made the shift stays in
the column-sum error (1.11 %FS at slow, within the 5 % row).
