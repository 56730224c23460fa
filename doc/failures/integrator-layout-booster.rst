Settling at slow from the booster's wiring
==========================================

What failed
-----------
With the first integrator layout and the sampler both extracted, the settle bench gave
38.0 ns at slow (``signoff sim signoff/cedmaccolumn.toml settle --corner slow``), against
29.7 ns on the schematic with wire estimates and a row of at most 40 ns. The row was met,
but with 2 ns to spare.

Cause
-----
We removed groups of coupling capacitors from the extracted integrator in copies of the
run, outside signoff, with the sampler's schematic in place. The integrator's wiring cost
5.5 ns, and the booster's three nets (boost, boost_load, boost_tail, about 10 fF in all)
3.6 ns of it. The booster runs on 0.5 uA a branch, so its output pole and its mirror pole
move with a few fF. The 1.2 fF between boost and boost_load, on neighbouring tracks, cost
1.5 ns alone. The booster's PMOS were in the row above its NMOS, across a channel of
13 tracks. The extracted sampler costs about 4 ns more, and the plate, fold, COL and VINT
wiring 0.5 to 1.3 ns each.

Fix
---
The whole booster is drawn beside the right cascode, with its PMOS in a well of their own
in the NMOS row, and its nets lie on the lowest tracks of the channel with bias tracks
between them (boost to boost_load is now 0.3 fF). That gave 37.8 ns, still a small margin.
In copies of the extracted settle deck (outside signoff), a tail of 2 uA gave 32.0 ns and
3 uA 29.5 ns, while a smaller output capacitor (0.15 or 0.20 pF for 0.26) gained under
0.5 ns. The booster's tail is now 4u/2u, 2 uA, in the netlist and the layout: settling
at slow is 32.0 ns and the booster's loop has 99 to 115 MHz of unity-gain frequency
(extracted, `signoff sim signoff/cedmaccolumn.toml settle --corner slow` and `loop`).
