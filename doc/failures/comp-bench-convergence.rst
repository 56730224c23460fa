Comparator bench stopped by NaN under mismatch
==============================================

What failed
-----------
`make blocks` at commit 666b01d: the comparator bench's mismatch run at slow (schematic
comparator, extracted sampler), sample 3 of 20, found the trip point (-1.244 mV) in its
first transient, then failed the second transient's operating point ("timestep too
small", every node NaN, trouble at node top_in). The run reported no decision time and
the make target stopped.

Each of the first four attempts below then let another sample fail, because every change
to the deck draws other random values or takes another path: sample 6 (operating point
of the first transient), sample 12 (at 7.1 us, a hold edge, timestep 1.25e-21), sample
18 and again sample 12 (operating point of the second transient), samples 7 and 10.

Cause
-----
While the sampler tracks, each boost capacitor's top plate and its switch's gate form a
node with no DC path: the charge device, the clamp and the cascode to the discharge
device are all off, and the capacitor is open at DC. Only leakage defines it, so the
operating point is nearly singular, Newton steps reach NaN in the kit's compiled models,
and gmin and source stepping, which start from what the direct solve left, fail too.
Each failing deck passed when perturbed in any small way (the resistors' mismatch off,
the transistors' mismatch off, the CNN stand-in capacitor removed). Starting in hold
instead failed even with nominal models, because VHOLD and VREF are then the nodes
without a DC path.

Attempts
--------
1. The bench's two kit rppd source resistors (stand-ins for the integrator's output)
   replaced by ideal 1 kOhm resistors: sample 3 passed, samples 6 and 12 failed.
2. `.option noopiter` (gmin stepping from zero) and steps of at most 0.5 ns: samples 6 and
   12 passed, sample 18 failed.
3. The SR latch's start state guessed with `.nodeset` instead of forced with `.ic`:
   sample 18 passed, sample 12 failed again. With the latch's start state unknown, the
   supply current is now taken from decision 1 (+1 mV after -20 mV), which flips the
   output wherever the offset is under 1 mV. At tt that gives 0.176 uA, against 0.161 uA
   from decision 0 without a flip before; decision 4 (-500 mV after +200 mV), which also
   flips, gave only 0.129 uA, because the input at 0.3 V leaves one input device off.
4. A shunt from every node to ground (`.option rshunt`). At 1 TOhm it moved the
   comparator's supply current at slow from 0.134 to 0.127 uA, because some of its idle
   nodes are held only by leakage at 0 C, so it was not kept. At 1000 TOhm (1 fA at 1 V)
   sample 12 passed with its offset and supply current unchanged to the last printed
   digit, but samples 7 and 10 failed their operating points in the next `make blocks`.
5. A `.nodeset` on the four nodes without a DC path (each boost capacitor's top plate and
   its switch's gate), at the level that they reach in track in operation, VTOP plus
   VDD. Samples 7, 10 and 12 then passed without the shunt and without `noopiter`, with
   the same offset, supply current and decision time as with them (to 0.0001 ns).

Fix
---
bench/comp.sp keeps the ideal source resistors, the 0.5 ns steps, the latch's start
state as a `.nodeset` and the `.nodeset` on the boost nodes; the shunt and `noopiter` are
gone. None of them changes a device of the column. The other benches are unchanged:
their runs have not failed to converge.
