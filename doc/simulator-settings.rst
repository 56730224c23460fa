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
