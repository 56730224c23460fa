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
PRST is now released at the start of cycle 2 of every frame instead of cycle 1
(rtl/trim_sar.sv). Cycles 0 to 2 hold the same integrator switch states, so COL has one
more cycle to settle after the Cf short before the photodiodes float, and the frame stays
15 cycles, so no bench's timeline moves by more than that cycle. An exposure holds PRST for
the same two cycles. Every column bench takes its times from bench/include/frame_timing.spice,
and the photocurrent starts a cycle after the release.

The column bench prints the shift as read_shift_max_pct, the largest of the four dark
reads after each pattern's read against its calibration's residual frame, and the own row
read_shift holds it to the budget's 0.2 %FS at every corner.

.. list-table:: Dark read after a pattern's read against the residual frame (%FS, four patterns)
   :header-rows: 1

   * - corner
     - PRST released in cycle 1 (CI run of 2c4c74f)
     - PRST released in cycle 2
   * - tt
     - -0.13 to -0.15
     - +0.056 to +0.064
   * - slow
     - -0.44 to -0.50
     - +0.024 to +0.033
   * - fast
     - (not recorded)
     - +0.025 to +0.039

The right column comes from `signoff sim signoff/cedmaccolumn.toml column --corner
tt,slow,fast` on the working tree after commit 044fead (integrator and sampler extracted,
the other blocks schematic).

The CI run of commit 2106e98 on a clean clone gave the same figures to the digits shown.
