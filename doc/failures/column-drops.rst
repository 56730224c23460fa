Column bench drops read at the FLIP edge and patterns driven short
=================================================================

What failed
-----------
The column bench took each photodiode drop as PD at the release of PRST less PD at the FLIP
crossing, and set each photocurrent from a 21 fF photodiode. Two things were wrong with
the ideal sums that it formed.

- At the FLIP edge COL is kicked down by about 0.17 V for some 20 ns and each floating PD
  follows it through the multiplier's gate-drain capacitance, so the measure landed in the
  kick and every drop came out about 2.5 mV too large at tt. The pixels never integrate
  that part (doc/failures/model-drop-at-flip.rst has the model bench's side of it).
- The PD node holds more than the junction. The multiplier's gate and the reset switch add
  1 to 3 fF, so the achieved drops were 88 to 90 % of the patterns' and the four ideal sums
  at tt were 2.04, 1.86, 2.78 and 1.32 uA against the specification's 2.31, 2.10, 3.16 and
  1.47 uA.

Cause
-----
The bench's drop measure predates the model bench's, which already averaged PD over the
integration window, and the 21 fF was the junction's capacitance alone.

Fix
---
Every bench that forms an ideal column sum (the column bench and the model's transistor
reference) takes the drops from one include, bench/include/drop_measures.spice: PD 20 ns
after the release less PD averaged from the rise of FLIP to the fall of TRACK. The cal
and power-up benches are dark and the pixel bench is a DC sweep, so none of them forms a
sum from transient drops.

The column bench now runs bench/pd_charge.sp for each pattern at the corner before the
column run. It is the same exposed read on the column's analog blocks with the frame
controls driven edge for edge as trim_sar runs them, and it gives each pixel's charge over
its achieved drop. The column run then sets each photocurrent from that capacitance. The
capacitances come out between 20.9 fF (fast) and 24.1 fF (slow), larger for the heavier
weights, and a second charge run with them met every drop within 0.1 %, so one pass is kept.
The row pattern_drops holds the largest difference of an achieved drop from its
pattern's to 2 %.

The PRST release moved to cycle 2 in the same change (doc/failures/pixel-release-coupling.rst),
so the figures below separate the two. The first two columns come from the same runs,
with the ideal sums formed from the old measure and from the new one.

.. list-table:: Largest column-sum error after one gain (%FS) and fitted gain
   :header-rows: 1

   * - corner
     - CI run of 2c4c74f (drops at FLIP, 21 fF)
     - same runs as the right, drops at FLIP
     - drops over the window, PD capacitance measured
   * - tt
     - 1.18 (gain 83.3 %)
     - 1.00 (83.3 %)
     - 0.85 (84.7 %)
   * - slow
     - 1.08 (74.1 %)
     - 0.61 (74.0 %)
     - 0.49 (74.7 %)
   * - fast
     - 1.57 (93.9 %)
     - 1.62 (92.3 %)
     - 1.43 (94.1 %)

The runs on the right are `signoff sim signoff/cedmaccolumn.toml column --corner
tt,slow,fast` on the working tree after commit 044fead, with the FLIP-crossing measure
added to the deck for this comparison only (integrator and sampler extracted, the other
blocks schematic). Their ideal sums at tt are 2.310, 2.102, 3.159 and 1.470 uA, and every
achieved drop is within 0.34 % of its pattern's at tt, 1.06 % at slow (pattern 4's 25 mV
drop, 0.26 mV short) and 0.75 % at fast.

The CI run of commit 2106e98 on a clean clone gave the same figures to the digits shown.
