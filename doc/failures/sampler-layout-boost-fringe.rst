Hold droop from the boost capacitor's fringe to CH
==================================================

What failed
-----------
On the first drawn sampler, ``signoff sim signoff/cedmaccolumn.toml droop --corner fast``
gave droop.droop_mv = 1.02 mV (extracted sampler, comparator schematic), against 0.60 mV
on the schematic. That misses the 1 mV stretch row.

Cause
-----
An experiment copy of the same deck saved VHOLD, VINT and the top plate. On the
schematic, the held value at 0.30 V rises steadily by 0.3 mV/us whatever VINT does (the
off switch's leakage). The extracted sampler adds two parts. VINT couples 0.25 fF into
VHOLD, which follows VINT's swing by about 0.6 mV/V. The other part is a step of about
0.1 mV early in the hold, and it is on VREF too. The hold phase pulls the top plate down
behind the gate, and the top plate is still recharging through xchg (from 1.09 V to
1.27 V) when the droop bench takes its first reading, 20 ns after TRACK falls. The boost
capacitor stood 2.4 um from CH, and Magic gave 0.23 fF between their top plates (0.31 fF
on the reference side).

Fix
---
Both boost capacitors moved 6 um outwards, to 8.4 um from CH and 8.0 um from the
reference capacitor, and the block grew to 64.3 um wide. Magic finds no coupling between
the plates now. The experiment copy of the deck gave 0.97 mV with the capacitors 3 um out
and 0.92 mV at 5 um. The droop bench now gives 0.92 mV at fast on the extracted sampler.
The remaining difference from the schematic comes from VINT's 0.25 fF, which neither this
change nor the new track order moved.
