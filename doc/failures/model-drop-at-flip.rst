Model read from drops taken at the FLIP edge
============================================

What failed
-----------
The first model bench at tt read every pattern 0.8 to 1.4 %FS above the transistor column
(worst 1.36 %FS, pattern 2), with the drops read as in the column bench, PD at the release
of PRST less PD at the rise of FLIP. The pixel's own fit over the weight and drop plane was
within 0.03 %FS, so the pixel equation was not the cause.

Cause
-----
At the FLIP edge COL is kicked down by about 0.17 V for some 20 ns while the plate of Cf
moves onto VINT, and each floating PD follows it through the multiplier's gate-drain
capacitance (25 mV at the bottom of the kick). The measure at the FLIP crossing lands in
that kick and reads PD 2.5 mV low at tt, so every drop came out 2.5 mV too large. Over the
integration window PD sits within 0.2 mV of its level just ahead of the edge. On pattern 1
(14.85 uS in all) the 2.5 mV stands for about 0.6 %FS of pixel current that the column
never integrates.

Fix
---
The model bench takes PD as its average over the integration window, from the rise of
FLIP to the fall of TRACK, and the model then gets the drop that the pixels integrate.
The column bench now takes its drops the same way, from one include shared with the model
bench (doc/failures/column-drops.rst).
