Pixel linearity
===============

Each pixel multiplies its photodiode drop by its stored weight. The multiplier is a PMOS
whose gate is the photodiode node PD, reset to VRST, and whose source S goes to VDD through
the weight G. The current is G times the voltage across the weight, which is V0 in the dark
and grows by the drop, less whatever the multiplier's source-gate voltage gains as its
current rises. The trim removes the dark part, so what the column sums is the product
current, the pixel current less its dark current at the same weight.

Two things bend the product away from G times the drop. The source-gate voltage moves with
the current, by about n Ut ln(I/I0) in weak inversion and more above it, so a pixel gives
less than G per volt, and least where V0 is small. And V0 itself falls as the weight rises,
because a heavier weight runs more current and needs a larger source-gate voltage. Over 1 to
6 uS that costs about n Ut ln(6) of V0, which is most of it when only 0.1 V stands across
the weight. One gain per corner can follow the average, but not a gain that depends on the
weight.

The column's error budget gives 2.5 %FS of the column sum to this. Four pixels can sit at
the same weight and drop, so the pixel bench reports four times the worst single-product
error as its figure.

The pixel bench
---------------

``bench/pixel.sp`` holds one pixel with its select switch. COL is held at VCOL by the real
integrator in its reset phase (the OTA in unity gain through the reset switch), the weight is
the OpenVAF bench model behind a current meter, and PD is driven at VRST less the drop
through 1 kOhm, with the photodiode junction on it and the reset switch open. The bench
sweeps 11 weights from 1 to 6 uS and 11 drops from 0 to 0.25 V, each weight's drops as one
DC sweep, and prints every point. (Until commit 0473feb each point was an operating point
of its own, which took 1.2 to 2.9 minutes a corner; the DC sweep takes about 20 s for all
three corners, and moved the row's figure by 0.00004 %FS at tt and slow and by 0.0047 %FS
at fast, from 1.21893 to 1.21421, in `signoff sim signoff/cedmaccolumn.toml pixel --corner
tt,slow,fast`.) ``tools/measure.py pixel`` then takes the product at each
point, fits one gain through the origin over all 110 lit points, and prints:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - meaning
   * - lin_err_max_pct
     - four times the worst product error after the gain, in %FS of the column (5.28 uA).
       The row pixel_linearity holds it to 2.5 at every corner.
   * - product_err_max_pct
     - the worst product error of one pixel, in %FS
   * - worst_err_pct, worst_weight_us, worst_drop_v
     - the same error with its sign and where it lies
   * - gain_pct, gain_pct_1u0 to gain_pct_6u0
     - the fitted gain over the plane and the gain fitted at each weight
   * - dark_v0_mv_1u0 to dark_v0_mv_6u0
     - the voltage across the weight in the dark

A run takes under a minute. For example, ``signoff sim signoff/cedmaccolumn.toml
pixel --corner tt,slow,fast`` runs the three corners side by side.

What the first pixel gave
-------------------------

The first pixel had a 2u/1u multiplier and VRST at VDD - 0.45 V. At the slow corner only 33
to 69 mV stood across the weight in the dark, and the gain fell from 78 % at 1 uS to 62 % at
6 uS.

.. list-table:: First pixel, pixel bench, schematic
   :header-rows: 1

   * - corner
     - lin_err_max_pct
     - V0 at 1 uS, 6 uS (mV)
     - gain at 1 uS, 6 uS (%)
     - worst at
   * - tt
     - 4.84
     - 118, 66
     - 81.7, 66.8
     - 2.5 uS, 0.25 V, reads high
   * - slow
     - 6.27
     - 69, 33
     - 78.4, 61.6
     - 6 uS, 0.125 V, reads low
   * - fast
     - 4.01
     - 193, 119
     - 83.7, 70.2
     - 2.5 uS, 0.25 V, reads high

These agree with the column runs that showed the problem. Four 1 uS pixels at 0.25 V read
high against the patterns' gain, and four 6 uS pixels read low.

Attempts
--------

Two levers move the error. A lower VRST puts more voltage across the weight, which shrinks
both effects, but it raises the dark current, which the trim DAC must cover and the supply
must carry. A multiplier with a larger W/L runs closer to weak inversion, so its source-gate
voltage moves less for the same current step, and at the same VRST it also gains V0. A short
channel helps a little more, because drain-induced barrier lowering takes some current off
at large drops, where the gain is otherwise highest.

Every attempt was run with the pixel bench at tt, slow and fast on the schematic. All but the
kept design were run on scratch copies of the tree with a one-finger multiplier and the
trim DAC left as it was, because the pixel bench holds no trim DAC.

.. list-table:: Attempts, lin_err_max_pct in %FS (pixel bench, schematic)
   :header-rows: 1

   * - VRST
     - multiplier
     - tt
     - slow
     - fast
     - V0 at 6 uS, slow and fast (mV)
   * - VDD - 0.45 V
     - 2u/1u (first pixel)
     - 4.84
     - 6.27
     - 4.01
     - 33, 119
   * - VDD - 0.55 V
     - 2u/1u
     - 3.55
     - 4.04
     - 3.23
     - 89, 187
   * - VDD - 0.65 V
     - 2u/1u
     - 2.90
     - 3.12
     - 2.77
     - 157, 260
   * - VDD - 0.45 V
     - 8u/1u
     - 2.40
     - 3.46
     - 1.94
     - 59, 172
   * - VDD - 0.55 V
     - 4u/1u
     - 2.46
     - 2.81
     - 2.23
     - 110, 220
   * - VDD - 0.50 V
     - 8u/1u
     - 1.97
     - 2.44
     - 1.71
     - 93, 211
   * - VDD - 0.45 V
     - 16u/1u
     - 1.84
     - 2.71
     - 1.38
     - 72, 196
   * - VDD - 0.45 V
     - 4u/0.5u
     - 2.53
     - 3.75
     - 1.99
     - 53, 166
   * - VDD - 0.45 V
     - 8u/0.5u
     - 1.92
     - 2.89
     - 1.41
     - 67, 191
   * - VDD - 0.45 V
     - 16u/0.5u
     - 1.56
     - 2.37
     - 1.10
     - 78, 212
   * - VDD - 0.50 V
     - 4u/0.5u
     - 2.04
     - 2.58
     - 1.75
     - 86, 205
   * - VDD - 0.50 V
     - 4u/0.25u
     - 1.62
     - 2.29
     - 1.30
     - 88, 221
   * - VDD - 0.50 V
     - 6u/0.35u
     - 1.50
     - 2.04
     - 1.22
     - 98, 229
   * - VDD - 0.50 V
     - 8u/0.5u, two fingers (kept)
     - 1.46
     - 1.95
     - 1.22
     - 103, 233

VRST alone needs about VDD - 0.65 V to approach the budget and still misses it, while the
dark current at fast more than doubles. The wider multiplier alone misses at slow. We keep
8u/0.5u with VRST at VDD - 0.50 V, which meets 2.5 %FS at every corner with 0.55 %FS to
spare at slow, for 4 um2 of gate. 16u/0.5u at VDD - 0.45 V was close but misses at slow with
twice the gate area on PD, and the 6u/0.35u device gives about the same figures as the kept
one on a shorter channel, where mismatch and drain-induced barrier lowering are less certain.

The kept design
---------------

The multiplier is 8u/0.5u in two fingers, and VRST is VDD - 0.50 V. The trim DAC's replica
is still four multipliers at the same current density (32u/0.5u in eight fingers), and the
cascode bias branch two of them (16u/0.5u), so the DAC's range follows the new dark current.
After the change the gain at 6 uS is within 5.5 points of the gain at 1 uS at every corner,
against 17 points before.

.. list-table:: Kept design, schematic
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow
     - fast
     - run
   * - pixel_linearity (pixel bench)
     - at most 2.5 %FS
     - 1.46
     - 1.95
     - 1.22
     - ``signoff sim ... pixel --corner tt,slow,fast``
   * - fitted gain over the plane (pixel bench)
     -
     - 85.3 %
     - 83.4 %
     - 86.5 %
     - same run
   * - V0 at 1 uS and 6 uS (pixel bench)
     -
     - 208, 155 mV
     - 148, 103 mV
     - 300, 233 mV
     - same run
   * - column-sum error, four patterns (column bench)
     - at most 5 %FS
     - 0.48
     - 1.11
     - 1.76
     - ``signoff sim ... column --corner NAME``
   * - fitted column gain
     -
     - 83.0 %
     - 73.7 %
     - 89.2 %
     - same runs
   * - supply current
     - at most 80 uA at tt
     - 58.6 uA
     -
     -
     - same run at tt
   * - offset before trim, four patterns
     -
     - 42 to 47 %FS
     - 25 to 28 %FS
     - 71 to 80 %FS
     - same runs
   * - final codes, four patterns
     -
     - 28 to 31
     - 30 to 34
     - 26 to 30
     - same runs
   * - dark read after the read, against the residual frame
     -
     - -0.15 to -0.13 %FS
     - -0.50 to -0.44 %FS
     - -0.09 to -0.07 %FS
     - same runs
   * - calibration with four 6 uS weights (cal bench)
     - CAL_ERR low
     -
     - code 47, offset 39.0 %FS
     - code 42, offset 112.5 %FS
     - ``signoff sim ... cal --corner slow,fast --samples 0 --at maxweights=1 --at weightsigma=0``
   * - trim DAC LSB and full range (dac bench)
     -
     - 79.0 nA, 5.02 uA
     - 49.1 nA, 3.11 uA
     - 128.4 nA, 8.16 uA
     - ``signoff sim ... dac --corner tt,slow,fast``
   * - trim DAC worst DNL, nominal devices (dac bench)
     -
     - 0.0005 LSB
     - 0.0014 LSB
     - 0.0013 LSB
     - same run
   * - residual within 2 %FS, 40 seeds (cal bench)
     - 38 of 40
     -
     - 40 of 40, -0.58 to +0.83 %FS
     -
     - ``signoff sim ... cal --corner slow --samples 40``
   * - offset before trim in range, 40 seeds (cal bench)
     - 38 of 40
     -
     - 40 of 40, offset 27.9 to 28.9 %FS, codes 33 to 35
     -
     - same run

For comparison, the first pixel gave a column-sum error of 0.94, 1.70 and 0.96 %FS, a gain of
70.1, 58.5 and 79.5 %, a supply current of 52.7 uA at tt and an LSB of 33.6, 16.0 and 64.6 nA
(the CI run of commit c85b914 in the results table of the project overview), and 40 of 40
seeds in range with an offset of 8.8 to 9.4 %FS and residuals of -0.76 to +0.51 %FS. A column run
of the first pixel at slow, on a copy of the tree just before the change, gave 1.71 %FS, an
offset before trim of 8.2 to 9.1 %FS and a dark read after the read of -0.07 to -0.06 %FS.

What the change costs
---------------------

The dark current roughly doubles. The offset before trim of the four patterns is now 25 to 28
%FS at slow, 42 to 47 at tt and 71 to 80 at fast, above the 20 to 35 % that the architecture
aimed at, and the trim
DAC's LSB at fast is 2.4 %FS, so the half-LSB residual of a read at fast can reach 1.2 %FS.
At fast the column-sum error rose from 0.96 to 1.76 %FS, most of it the residual of pattern 2
(-0.98 %FS), and at tt and slow it fell. The supply current at tt rose from 52.7 to 58.6 uA.
At fast a dark column of four 6 uS weights integrates 112 %FS in the offset frame, so the
integrator's output leaves its range in that frame. Only the sign matters there, and the
calibration still ends in range with code 42.

The read now differs from the calibration's residual frame by up to -0.50 %FS at slow, against
-0.07 before. Calibration frames follow each other, and COL is still settling from the end of
the last frame when PRST is released, so the wider multiplier's gate-drain capacitance
carries about 2.5 mV more onto the floating PD in calibration than in a read, which starts
from idle. The column sum includes this, and the figure stands beside the budget's 0.2 %FS for
feedthrough between read and calibration. Releasing PRST one cycle later in calibration
frames, or in every frame, would remove it, and that is a change of the trim logic.

The photodiode node carries about twice the gate area, so a given photocurrent gives a
smaller drop. In the column bench, which sets the photocurrent from 21 fF, the drops meant
as 0.25 V now come out at 0.22 to 0.23 V at slow instead of 0.23 to 0.26 V. The ideal sum
uses the drops measured, so this changes the drops tested and not the error.

VRST moved with the design. Every bench that sets it uses VDD - 0.50 V, and so must the chip.
