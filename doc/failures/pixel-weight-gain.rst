Pixel gain that depends on the weight
=====================================

What failed
-----------
The first pixel bench over 1 to 6 uS and 0 to 0.25 V (schematic, 2u/1u multiplier, VRST at
VDD - 0.45 V) gave a worst error after one gain of 4.84 %FS at tt, 6.27 at slow and 4.01 at
fast, for four pixels at the worst point, against the 2.5 %FS that the column's budget gives
the pixel. The gain fell from 78 % at 1 uS to 62 % at 6 uS at slow. The four test patterns
hid it because their weights and drops average out.

Cause
-----
Only 33 to 69 mV stood across the weight in the dark at slow, and the 2u/1u multiplier ran
in moderate to strong inversion at the heavy weights. Its source-gate voltage rose with the
current by more than n Ut ln(6) over the weight range, which took most of V0 at 6 uS and so
most of the gain there.

Fix
---
The multiplier is now 8u/0.5u and VRST is VDD - 0.50 V. The trim DAC's replica stays four
multipliers at the same density. The pixel bench now gives 1.46, 1.95 and 1.22 %FS at tt,
slow and fast. The dark current roughly doubles, which the trim DAC covers because its unit
current follows the replica.
