Simulator settings for CI time
==============================

With the integrator and sampler extracted, the benches of the models configuration took
40 minutes of wall time and 269 CPU minutes on 8 cores (`signoff run
signoff/cedmaccolumn.toml` on commit 0825462 with the bench order of that commit), before
the integrator's and sampler's own configurations. Extraction made a calibration run at slow with
nominal devices about 1.6 times slower (144 s of CPU time on the schematic, 225 s extracted,
from the integrator's layout notes). The column, cal and power-up
benches are almost all of it, so they now set `.option reltol=1e-3` in their decks over
the configuration's 1e-4. The short benches keep 1e-4.

In copies of one extracted cal run at slow (four 6 uS weights, outside signoff, CPU time
from /usr/bin/time), the settings gave:

.. list-table::
   :header-rows: 1

   * - options
     - CPU time (s)
   * - reltol=1e-4 (the configuration's)
     - 194
   * - reltol=1e-4, KLU
     - 189
   * - reltol=1e-3
     - 124
   * - reltol=1e-3, KLU
     - 120
   * - reltol=1e-3, trtol=20
     - 118
   * - reltol=1e-3, vntol=1e-5, abstol=1e-11
     - 116

The run takes 12,600 accepted time points in 14.8 us, about one every 1.2 ns, because
every clock edge and every output of the logic sets a breakpoint, so trtol and the
absolute tolerances move little. KLU gained 2 to 3%, not enough to add a second solver.

The comparison
--------------

With reltol=1e-3 in the three decks we ran the rows that they feed (`signoff sim
signoff/cedmaccolumn.toml column --corner tt,slow,fast`, `cal --corner slow --samples 40`,
`cal --corner tt,slow,fast --samples 0 --at maxweights=1 --at weightsigma=0` and `powerup
--corner slow,fast`) and compared every figure with the 1e-4 run above. Together they took
22.6 minutes of wall time and 144 CPU minutes, against about 244 CPU minutes before.

.. list-table::
   :header-rows: 1

   * - row
     - worst figure, 1e-4
     - largest change with 1e-3
     - a tenth of the margin
   * - sum_typ, sum (%FS)
     - 1.584 at fast
     - 0.022 (a pattern's error)
     - 0.34
   * - gain (%)
     - 74.1 to 93.9
     - 0.063
     - printed
   * - supply (uA)
     - 60.04
     - 0.002
     - 2.0
   * - offset_precal (%FS)
     - 27.16 to 28.38
     - 0.014
     - printed
   * - residual of each of the 40 seeds (%FS)
     - -1.115 to +0.930
     - 0.012
     - 0.089 (limit 2)
   * - precal_in_range, residual, residual_stretch
     - 1, 1, 0.975
     - none
     - no seed may change
   * - range_max_weights
     - 1 at every corner
     - none
     -
   * - powerup (LSB)
     - 0 at slow and fast
     - none
     - 0.1

No trim code changed, in the 40 seeds or in the twelve calibrations of the column bench,
and the dark read against calibration moved by at most 0.012 %FS. The largest change, 0.022
%FS in one pattern's error at fast, is under a tenth of every margin, so the setting is
kept.

Tried and not kept: trtol with the logic in the circuit
--------------------------------------------------------

ngspice lowers trtol from 7 to 1 for the whole circuit as soon as it holds an XSPICE
device, and our column holds the logic's bridges, so every analog node gets the tighter
time-step control. The control variable ``xtrtol`` gives trtol back. With ``set xtrtol=7``
in the cal, column and power-up decks (commit 3a89369, `signoff sim` of each bench at its
rows' corners, integrator and sampler extracted) the runs took about half the CPU time:
66 s instead of 136 s for one cal seed at slow, 992 s for the column bench's twelve runs,
262 s for the four power-up runs. The figures moved too much for it to be kept:

.. list-table::
   :header-rows: 1

   * - figure
     - with xtrtol=7, against the CI run of 9ea5206
   * - each photodiode's drop in the column bench
     - about 1.7 mV smaller, so 2% of a 0.09 V drop, because the photocurrent's charge
       on the junction is integrated less exactly
   * - fitted gain
     - +1.3% at tt, +1.1% at fast, -0.3% at slow
   * - trim codes
     - pattern 4 at tt 27 instead of 28, seeds 3 and 13 of the 40 at slow one lower
   * - residual_stretch
     - 0.95 instead of 0.975

Seeds 3 and 13 were then run alone at the configuration's reltol=1e-4. With trtol=1 and
with xtrtol=7 both ended at the codes of the CI run (34 and 35, residuals 0.199 and -0.538
%FS), so the two lower codes came from the looser time step and not from seeds that sit on
a threshold. At reltol=1e-4, xtrtol=7 took 136 s against 196 s with trtol=1, the time
that reltol=1e-3 with trtol=1 takes already, so it buys nothing there either.

The loop bench's solver
-----------------------

The loop bench (bench/loop.sp) sets ``.option klu``. Its DC path from VINT back to COL is
a 1 GH inductor, which in the small-step transient puts L/dt of about 1e20 into the matrix.
With the default sparse solver, and the integrator as ``layout/integrator.py`` draws it
now, that transient took over 400 s at tt at VINT = 0.80 V and stopped on 'timestep too
small' at fast at 0.85 V (runs of the deck outside signoff, with the levels that the AC
cases chose). With KLU each whole run of the deck, nine AC cases and the transient, took
35 to 52 s.

The same deck was run with both solvers on the extraction of the integrator at commit
8ad70ba, where the sparse solver finishes at every corner. In every run the integrator and
sampler are extracted and the pixels, trim DAC and comparator are schematics. Sparse
figures are the CI run of commit 2106e98 (phase margin) and runs of the deck outside
signoff (step):

.. list-table::
   :header-rows: 1

   * - figure
     - tt, sparse / KLU
     - slow, sparse / KLU
     - fast, sparse / KLU
   * - pm_min_deg (row stability)
     - 66.65 / 66.65
     - 62.61 / 62.62
     - 74.22 / 74.22
   * - step_mv
     - 2.0219 / 2.0219
     - 2.0104 / 2.0104
     - 1.9914 / 2.0266
   * - step_overshoot_pct
     - 1.296 / 1.296
     - 4.810 / 4.790
     - 0 / 0

The row's figure moves by at most 0.01 deg. The step at fast is the one that the sparse
solver got wrong. In the integrate phase VINT follows VCOL's 2 mV step with a gain of
1 + C(COL)/Cf, less about 1/A, which is above one (1.011 at tt and 1.005 at slow in the
runs above), so the sparse run's 1.9914 mV cannot be right. KLU gives 2.0266 mV on this
extraction and 2.0268 mV on the present one. No other deck changes solver; the noise bench
must not, because KLU gives wrong .noise results.
