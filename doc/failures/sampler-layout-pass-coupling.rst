Switch gate kicked under VSS by the pass node's wiring
======================================================

What failed
-----------
On the first drawn sampler, ``signoff sim signoff/cedmaccolumn.toml stress --corner fast``
gave stress.vmax_v = 1.308 V (extracted sampler, comparator schematic), against 1.291 V
on the schematic. That left 12 mV under the 1.32 V limit. The largest voltage was from the
top plate to the gate (Vgd of xchg, Vds of xpass), 2.4 ns after TRACK rose, in both
halves. The top plate sat at the local rail (1.264 V) and the gate had gone 44 mV under
VSS.

Cause
-----
When track starts, the hold phase lets go of the gate before the pass device conducts. For
about a nanosecond the gate, mid (tied to the gate through the cascode) and bottom (with
xbot off) float near VSS. Then the pass node falls by a whole supply, from the local rail
to the bottom plate. Its Metal2 track ran between the mid and bottom tracks, and Magic gave
1.7 fF from pass_h to mid_h and 3.2 fF to bottom_h, out of 7.0 fF.

It was separated by experiment runs outside signoff. The stress deck that signoff wrote
for the fast corner was run by ngspice on the extracted netlist with some of its coupling
capacitors taken out.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Largest terminal voltage (V)
   * - extracted, as drawn
     - 1.308
   * - without the wiring of gate_h and gate_r
     - 1.332
   * - without the wiring of pass_h and pass_r
     - 1.294
   * - without the 0.21 fF between pass and gate only
     - 1.303
   * - schematic
     - 1.291

The gate's 5.8 fF of wiring, five times the old estimate, is not the cause. It loads the
floating gate against the kick, and without it the gate goes deeper under VSS.

With the pass wiring gone, the largest figure was xbot's Vgs (1.294 V) at the TRACK edge.
The hold_late node rose 27 mV over the local rail there, because trk's Metal3 riser ran
0.8 um beside hold_late's for about 25 um (1.3 fF).

Fix
---
The pass track now lies next to the top plate's track only. The order from the device
row up is pass, top, gate, bottom, mid. The top plate carries the 55 fF boost capacitor,
so the kick barely moves it. Magic now gives 0.25 fF from pass_h to mid_h and 1.5 fF to
bottom_h. The hold_late riser moved 0.8 um further from trk's (0.76 fF).

At fast the stress bench now gives 1.2895 V. That figure comes from xholdn, whose gate is
trk at the TRACK buffer's level less the drop across xrin, as on the schematic. In
the experiment copy of the deck the boosted devices reach 1.277 V.
