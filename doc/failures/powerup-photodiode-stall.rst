Power-up transient stalls at the photodiode junction
====================================================

What failed
-----------
The first power-up runs never finished. With the supplies ramped from zero, ngspice's time
step fell to 0.1 ps and stayed there once VDD passed 0.18 V at slow and 0.24 V at fast.
Adding 0.1 fF from every node to ground (option cshunt) let the slow corner through at CAL
delays of 0.6, 1, 2 and 4 us, though not at 0.4 us. At fast no setting that was tried helped:
cshunt of 0.1 and 1 fF, gmin of 1e-11 and 1e-10, abstol, reltol 1e-3, trapezoidal or
first-order integration, itl4 of 100, or supply ramps of 0.1 to 2 us.

Cause
-----
A reduced deck of one pixel, its weight and the photodiode reproduces it. While the
references are still at zero, each photodiode node floats and rises with the supply through
the multiplier's gate. The kit junction that models the photodiode is written for reverse
bias with a soft breakdown (nbv of 48.9), and in ngspice that puts its breakdown branch in
force from 3 n Vt of reverse bias (94 mV at 85 C). The current jumps there from about 10 fA
to 0.2 nA, so a node driven by less than that sticks at the jump and Newton cycles on it.
With the photodiode as a plain capacitor, or the junction's transit time or breakdown left
out, the same deck runs. The first 2u/1u multiplier coupled less onto PD and got past the same point at slow.

Fix
---
The photodiode bench model now takes its junction from bench/models/junction.va, an
OpenVAF model with the kit's area and perimeter depletion charge and forward diode
(darea and dperim) and no breakdown branch. The power-up bench then runs at slow and at
fast without cshunt (code 34 and 34 at slow, 29 and 29 at fast, schematic with the
integrator and sampler extracted, `signoff sim signoff/cedmaccolumn.toml powerup --corner
fast,slow`). The leakage of about 0.2 nA per photodiode at 85 C, which came from the same
branch, is gone from every bench.
