Dark output from slow flip logic in the first integrator layout
===============================================================

What failed
-----------
The first layout that passed DRC and LVS gave dark_mv = 16.0 mV in the integ bench at tt
(``signoff sim signoff/cedmaccolumn.toml integ --corner tt``, integrator and sampler
extracted), against 0.69 mV on the schematic.

Cause
-----
The flip logic was one row with all its NMOS on one side and all its PMOS on the other,
so every logic net ran the length of the row. Magic gave the logic nets 10 to 30 fF each,
and flip_slow_n, which the 0.15u/12u pull-up charges, 17 fF. At the end of a frame
flip_slow then fell 57 ns after FLIP instead of 12 ns. Plate B reached VTOP 65 ns into
cycle 0, so the step it puts on COL through Cf had only 35 ns of precharge before PRE
opened. With RST alone, the OTA drives all of Cf and cannot settle in the remaining
100 ns, and COL was still 14 mV high when RST opened. That charge stays in Cf for the
frame. Removing the logic's own wiring capacitance from the extracted netlist, in a copy
of the run outside signoff, brought dark back to 0.65 mV.

Fix
---
The logic is now two rows below the OTA, each PMOS over its own NMOS, with the nets they
share on the channel between. flip_slow_n is 2.9 fF and flip_late_n 2.9 fF. Dark at tt is
1.37 mV. The four switch drives (connect, connect_n, park, short) now climb about 45 um on
Metal4 to the switches, and carry 16 to 20 fF each next to gate loads of 50 fF and more.
