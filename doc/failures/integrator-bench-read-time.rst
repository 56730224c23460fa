Integrator bench read on the input error's return
=================================================

What failed
-----------
The integ bench read -1.2% of gain at tt and -10.6% at slow once the output capacitor was
added, where 0.07% and -9.4% had stood before (schematic, run by hand).

Cause
-----
The bench read VINT 2 ns after the window closed. While current flows, COL carries the
OTA's input error, about 20 mV at full scale, and VINT with it, because Cf holds its
charge. When the source stops, COL and VINT return together within about 8 ns, so a read
at 2 ns lands on that step and depends on how fast the output moves. The slow corner's
part is mostly Cf itself, which is about 10% larger with the worst-case MIM.

Fix
---
The bench reads 15 ns after the window closes. The gain error is now 0.02% at tt. In the
column the pixel current still flows when TRACK falls, so VHOLD holds the error as a part
of the gain, which the one best-fit gain takes up.
