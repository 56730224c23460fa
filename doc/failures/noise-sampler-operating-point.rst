Sampler noise read through an unboosted switch
==============================================

What failed
-----------
The first noise bench took the noise of VREF - VHOLD with the sampler in track, meant to
hold the OTA's noise as the switch passes it and both kT/C terms at once. It read
182 uV at tt and 91 uV at slow, while kT/C of one 0.41 pF capacitor alone is 96 uV at slow.

Cause
-----
A bootstrapped switch is only boosted in a transient. At the operating point the pass
gates sat near VDD (1.00 V at slow, 1.14 V at tt) instead of VINT plus the boost, so the
reference switch, with VTOP at 0.8 V, was almost off at slow. Its kT/C then lay below the
158.5 kHz edge of the band and dropped out.

Fix
---
The bench no longer runs the sampler through ``.noise``. It computes the two kT/C terms
from a resistor on a capacitor at the corner's temperature, and takes the OTA's noise at
VINT over the whole band, which errs high.
