Integrator layout against M5.e, M5.f and LU.b
=============================================

What the rules ask
------------------
Beside a Metal5 line wider than 0.39 um over a run of more than 1 um the space is at least
0.24 um (M5.e), and beside one wider than 10 um over a run of more than 10 um at least
0.6 um (M5.f). Every part of an N+ active outside NWell is within 20 um of a substrate tie
(LU.b).

Cause
-----
Cf's bottom plates (22.12 um of Metal5 each), their tabs, the plate buses and the trunk are
one polygon, so a space between two plates, or between a row's plates and the plate bus of
the row above, is a notch. The kit's deck checks M5.e and M5.f as a separation between the
metal and its own wide part, which passes a notch inside one polygon, and it flags LU.b
only for an active that no tie reaches at all, not for part of one. ``signoff run``
therefore passes a layout with 0.21 um notches there, or with a 48 um row of NMOS tied
only at its ends.

Fix
---
``layout/integrator.py`` draws the array's spacing from the rules' values: units 1.8 um
apart in a row and rows 27.72 um apart, which leaves 0.6 um at every such notch. The bias
row has a third tie, between xbiasdiode and xbiastail, which puts every part of it within
14 um of a tie. No check in CI measures these rules on notches or on part of an active; a
KLayout script run by hand outside the project measured them on the GDS as the script
draws it now and found none (doc/layout-integrator.rst).
