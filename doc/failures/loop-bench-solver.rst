Loop bench transient on the sparse solver
=========================================

What failed
-----------
With the integrator drawn as ``layout/integrator.py`` draws it now (integrator and sampler
extracted, the rest schematic), the loop bench's small-step transient at the level that its
AC cases chose took over 400 s at tt (VINT at 0.80 V) and stopped on 'timestep too small'
at fast (0.85 V), in runs of the deck outside signoff. Its AC cases were unaffected.

Cause
-----
The bench closes VINT back to COL at DC through a 1 GH inductor. At time steps of about
5 ps that puts L/dt of about 2e20 into the matrix. In a saved run at tt the current of the
0 V source in series with the inductor jumped by up to 1e-7 A from one time point to the
next, while the inductor's own current, which must equal it, stayed at 5.5 pA: the sparse
solver's solution is that inexact, and the time step falls to a few ps. The small changes
of wiring capacitance in the redrawn array were enough to tip it; on the extraction of
commit 8ad70ba the sparse solver still finished.

Fix
---
bench/loop.sp sets ``.option klu``. On the extraction of 8ad70ba, KLU gives the row's
phase margin within 0.01 deg of the sparse solver at every corner and the same step at tt
and slow; the comparison is in doc/simulator-settings.rst. Each whole run of the deck takes
35 to 52 s. Tried and not kept: a 1 MH inductor in the transient (failed at fast on the old
extraction), abstol=1e-10 (finished, in up to 161 s) and pivrel=0.1 (a 91 mV step at slow).
