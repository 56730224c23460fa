Loop bench operating point near the top of the swing
====================================================

What failed
-----------
With the output capacitor added to the integrator, the loop bench at slow stopped at its
last case (VINT held at 0.85 V at 1.08 V): gmin and source stepping failed, the transient
operating point failed with 'timestep too small', and every later figure was void.

Cause
-----
Near the top of its swing the OTA's output cascodes sit at the edge of saturation, and
Newton did not converge within the default 100 iterations before the stepping methods took
over. Nothing in the circuit changed at DC, so this is the solver's start, not a fault.

Fix
---
The loop bench sets `.option itl1=400`. The figures of the cases that converged before did
not move (tt, slow and fast, schematic).
