Power-up and the first calibration
==================================

The trim DAC takes its unit current from a replica of four pixel multipliers, whose gate is
on VRST, and mirrors it into 48 reference units and the bit sinks. All those sink gates sit
on one node (NREF, about 30 pF), so the DAC's LSB is only right once NREF has settled. A
calibration started before that trims against a wrong LSB, and nothing in the logic can
tell. The power-up bench measures how soon CAL may come.

The power-up bench
------------------

``bench/powerup.sp`` holds the whole column as the cal bench does, with the pattern 2
weights at their nominal values, dark photodiodes and nominal devices. Every source starts
at zero, so the transient starts from the all-zero state. The ramps follow the order in
which the chip brings them up:

.. list-table::
   :header-rows: 1

   * - source
     - ramp
   * - VDD, VDDD
     - 0 to their level in 2 us, from time zero
   * - VCOL, VCOLP, VTOP, VRST, IBIAS
     - 0 to their level in 1 us, once the supplies are up, each through its 1 kOhm or the
       PMOS bias mirror as in the other benches
   * - CLK
     - starts when the supplies are up
   * - RST_N
     - released 0.3 us after the supplies are up
   * - CAL
     - cal_delay after the supplies are up (2 us); in the bench's first form also 15 us
       later, after the first calibration had ended (see the bench as two runs, below)

The bench prints the codes of both calibrations, their CAL_ERR flags, NREF at the first CAL
less NREF at the second (nref_above_mv), and code_diff, the difference of the two codes.
The row powerup holds code_diff to 1 at slow and fast. In this first form a run at slow took
about 8 CPU minutes, and other delays ran with ``--at cal_delay=...``.

What the reference does
-----------------------

NREF does not creep up from the replica's 2.5 uA as we expected. While VRST is still low
the replica's gate is far below its source, so the replica runs several times its final
current, limited only by its 41.7 kOhm degeneration. NREF therefore charges during the
reference ramp and overshoots. It then falls back through the sinks themselves, which carry
several times their final current while NREF is high, so the tail is short.

.. list-table:: Power-up bench at slow, schematic
   :header-rows: 1

   * - CAL delay
     - NREF at CAL, above final
     - codes
     - code_diff
   * - 0.4 us
     - (run stalled, see below)
     -
     -
   * - 0.6 us
     - 107 mV
     - 34, 34
     - 0
   * - 1 us
     - 64 mV
     - 34, 34
     - 0
   * - 2 us
     - 14 mV
     - 34, 34
     - 0
   * - 4 us
     - 0.7 mV
     - 34, 34
     - 0

Even at 0.6 us, with the DAC running several LSB high at CAL, the code comes out the same,
because the first search frame starts 1.5 us after CAL and the fine bits come last. CAL
cannot come much earlier than 0.6 us anyway, because RST_N is released 0.3 us after the
supplies and CAL passes a two-stage synchroniser. We state 2 us from the supplies reaching
their level to CAL, with the references up within 1 us of the supplies, which is more than
three times the shortest delay that was run at slow.

The runs were made with ``signoff sim signoff/cedmaccolumn.toml powerup --corner slow --at
cal_delay=...``, on the design with the 8u/0.5u multiplier and VRST at VDD - 0.50 V.

At fast
-------

The first runs at fast never got past the supply ramp, because a floating photodiode node
stuck at a step in the kit junction's model (see the failure note on the power-up stall).
With the photodiode's junction taken from the bench's own junction model, fast runs: both
calibrations end at code 29 with the CAL 2 us after the supplies, and NREF is 11 mV above
its final value at that CAL (`signoff sim signoff/cedmaccolumn.toml powerup --corner
fast,slow`, integrator and sampler extracted). At slow the same run gave 34 and 34 with
NREF 14 mV high. Only the 2 us delay was run at fast.

The bench as two runs
---------------------

The runs above were made with the bench as one run: CAL 2 us after the supplies, and a
second CAL 15 us later, after the first calibration had ended, 33.5 us of transient that
took 5.6 to 6.3 minutes and, started last of the models configuration's runs, set the end
of CI. The bench now runs bench/powerup.sp twice, one run after the other (``tools/powerup_bench.py``,
a command bench): with ``late=0`` every source ramps up from zero as in the table at the
top and CAL comes 2 us after the supplies; with ``late=1`` every source is at its level from
the operating point on, so the CAL at the same time finds a settled column, as a CAL that
comes late does. Each run is 18.5 us. The row holds the difference of the two codes, and
nref_above_mv is NREF at the early CAL less NREF at the late one.

``signoff sim signoff/cedmaccolumn.toml powerup --corner slow,fast`` (integrator and sampler
extracted) took 3.0 minutes of wall time for the four runs and gave codes 34 and 34 at slow
(NREF 14.3 mV high at the early CAL) and 29 and 29 at fast (11.1 mV), the codes and NREF of
the one-run form above. Other delays are run by editing ``cal_delay`` in the deck.

What was not run
----------------

Only the order above was run. If VRST came up together with the supplies, the replica would
charge NREF on its final current alone, and the delay would have to be measured again.
