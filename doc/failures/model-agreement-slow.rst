Model against transistors at slow
=================================

What failed
-----------
The model bench at slow (ss, 1.08 V, 0 C) gave model.agree_pct = 2.36 %FS against the
row's 2 %FS. The model read every pattern above the transistor column, by 1.75 to
2.36 %FS, while tt (0.71) and fast (0.86) met the row.

Cause
-----
Three parts were found, in runs made by hand from the bench's own decks:

- The release of PRST lifts each PD by about 11 mV at slow. The model holds its
  photodiodes at VRST less the drop, so it calibrates against more dark current than the
  column and ends at code 33 against the column's 32. Its residual came out at +0.30 %FS
  against -0.34 %FS on transistors, 0.64 %FS of the difference.
- A read on transistors sits 0.44 to 0.50 %FS below the calibration's residual at slow,
  because calibration frames release PRST onto an unsettled COL
  (doc/failures/pixel-release-coupling.rst). The model has no such term.
- The column integrates less signal than its own blocks do. The integrator deck with the
  four pixels as its source, their photodiodes driven at the levels that the column run
  measured and the trim DAC at the column's code, read 30.87 %FS of signal on pattern 1
  where the column read 29.05 %FS once the term above is taken out. At tt the same
  comparison differs by 2 mV, all of it in the first 40 ns after FLIP, where COL is kicked
  by 0.17 V and the floating photodiodes follow it. The integrator is also not linear in
  current at slow: its charge gain against the fitted CF is 1.014 at full scale and 1.040
  at half scale (1.048 with the pixels as source at 1.8 uA), and the model takes the
  full-scale figure.

Fix
---
A release step for the model's photodiodes was the one attempt. The model gained
PIXEL_RELEASE, the PD step when PRST lets go on a settled column, and PIXEL_RELEASE_BACK,
the further shift of PD over a frame whose release comes one cycle after the previous
integration, as in calibration. Both are fitted from ``bench/fit_release.sp`` (four pixels
at 4 uS with floating dark photodiodes on the integrator and trim DAC), never from the
column run. At slow they came out at 10.92 mV and -3.32 mV, and the model then calibrated to
the column's own code.

.. list-table:: Model bench after the fix, commit 8021c21 (integrator and sampler extracted, the rest schematic)
   :header-rows: 1

   * - corner
     - PIXEL_RELEASE, PIXEL_RELEASE_BACK (mV)
     - trim codes (transistors, model)
     - agree_pct (%FS)
   * - tt
     - 13.88, -0.79
     - 29, 29
     - 0.17
   * - slow
     - 10.92, -3.32
     - 32, 32
     - 0.73
   * - fast
     - 17.53, -0.42
     - 26, 26
     - 0.13

The row of 2 %FS is met at every corner. The model still reads 0.37 to 0.73 %FS above the
column at slow. The integrator's charge gain against charge and the photodiodes' coupling
at FLIP have no term in the model yet.
