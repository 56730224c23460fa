Hold droop from VINT wiring beside the hold node
================================================

What failed
-----------
The first layout that passed DRC and LVS gave droop.droop_mv = 2.84 mV at the fast
corner (``signoff sim signoff/sampler.toml droop --corner fast``, extracted sampler,
comparator schematic), against 0.60 mV on the schematic. It met the 3 mV row with only
0.16 mV to spare. The held value at 0.30 V rose while VINT swung from 0.30 to 1.10 V.

Cause
-----
Magic put 1.2 fF between VINT and VHOLD, which moves a 0.39 pF hold node by 2.4 mV for a
0.8 V swing. VINT ran on a Metal2 track above the device row, so the Metal3 stubs from the
switch's drain (VINT) and source (VHOLD) climbed side by side, 0.31 um apart, for about
4 um, with their landing pads next to each other.

Fix
---
VINT moved to its own track below the row, and every source and drain now lands at the
end of its contact strip that faces its track. The two stubs of the switch leave in
opposite directions, and what is left between VINT and VHOLD is mostly the device's own
contact strips. Magic now gives 0.29 fF, and droop at fast is 1.08 mV. The 1 mV stretch
row is still missed by 0.08 mV.
