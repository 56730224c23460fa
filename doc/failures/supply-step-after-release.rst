Supply step after the release of PRST
=====================================

What failed
-----------
The supply rejection bench (`make psr` on commit 15b478a, integrator and sampler extracted,
the other blocks schematic) steps VDD and VDDD by 5 mV at one instant of a dark read after
calibration. A step between the release of PRST and the rise of FLIP moved the read by
0.202, 0.172 and 0.234 %FS per mV (tt, slow, fast), and a step in the middle of the
integration window by 0.094, 0.079 and 0.109 %FS per mV. Both are over the 0.1 %FS per mV
that we take as a supply a user can live with.

Cause
-----
Each photodiode floats from the release on, at the level that PRST left it. A VDD step after
that raises the voltage across every weight one for one, so the dark current grows by the
sum of the weights times the step until the next reset. VRST follows VDD on the chip, so the
trim DAC's replica, which sees VDD less VRST, does not follow the step and the extra current
is integrated as signal. With VRST held, the replica follows and the same steps give 0.059
to 0.081 %FS per mV.

Fix
---
None in the circuit yet. The datasheet states a limit of use: VDD and VDDD must hold within
about 2 mV from the release of PRST to the end of TRACK for a read to move by 0.5 %FS or
less. A step during TRACK moves a read by under 0.003 %FS per mV. The figures and the bench
are in doc/supply-and-corners.rst.
