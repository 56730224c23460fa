Integrator phase margin under the real sampler
==============================================

What failed
-----------
The loop bench gave 48.2 deg at slow in the integrate phase with VINT at 0.55 V, 3 deg over
the 45 deg row and well under the OTA's own 60 deg target, at a unity-gain frequency of
94 MHz (schematic, `signoff sim signoff/cedmaccolumn.toml loop --corner slow`). A 2 mV step
on VCOL in the same phase overshot by 20.5%.

Cause
-----
The sampler's boosted switch (about 2 to 3 kOhm at slow) hides CH from the OTA above about
100 MHz, so the loop gain flattens there and crosses unity late, where the fold nodes, the
top mirror, the booster's doublet and the flip switch all add phase. With the sampler
replaced by a plain 0.45 pF the same case gave 69 deg at 50 MHz. Taken one at a time in an
experiment deck at slow (schematic, outside signoff), the booster cost 6 deg and the flip
switch 3.4 deg.

Fix
---
A 0.26 pF MIM from VINT to VSS in the integrator brings the crossing to about 60 MHz. The
worst phase margin is now 61.1, 65.9 and 73.2 deg at slow, tt and fast, the step overshoots
by 6.3% at slow, and settling at slow went from 28.0 to 29.7 ns. The booster's own loop has
64 to 69 deg at 95 to 116 MHz, above the main crossing as a gain-boosted stage needs.
