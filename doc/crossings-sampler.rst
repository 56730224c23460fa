Sampler at the crossings
========================

The bootstrapped sampler is drawn, and its three benches (stress, droop and settle) run
on its extracted netlist. The models configuration judges them at its own corners: stress
and droop at fast, settle at slow. The specification's ranges also allow other
combinations of process, supply, temperature and passives. We ran the same benches at
those crossings, once and outside CI, as the specification asks before the corners count
as closed.

Corners
-------

The crossing corners are in ``bench/crossings.toml``, which includes the column's
configuration and adds four. The slow and fast corners are the column's own.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors, capacitors
   * - slow
     - ss
     - 1.08
     - 0
     - wcs
   * - fast
     - ff
     - 1.32
     - 85
     - bcs
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - ss_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - ss_bcs
     - ss
     - 1.08
     - 0
     - bcs
   * - ff_wcs
     - ff
     - 1.32
     - 85
     - wcs

At ff_wcs the boost capacitor has more charge than at fast, and the printed gate-to-bulk
voltage is highest there.

How the figures were made
-------------------------

The crossings come from one command for each bench, and the two corners of the column
from one command each::

    signoff sim bench/crossings.toml stress --corner slow,ff_hot_low,ss_hot,ss_bcs,ff_wcs -j 2
    signoff sim bench/crossings.toml droop --corner slow,ff_hot_low,ss_hot,ss_bcs,ff_wcs -j 2
    signoff sim bench/crossings.toml settle --corner slow,ff_hot_low,ss_hot,ss_bcs,ff_wcs -j 2
    signoff sim signoff/cedmaccolumn.toml stress --corner fast
    signoff sim signoff/cedmaccolumn.toml droop --corner fast

In every run the sampler is the extracted layout (Magic, capacitance only). The
comparator on the hold nodes and the standard-cell buffers are schematics. The settle
bench also holds the integrator, the pixels and the trim DAC as schematics, and the
integrator still carries its wire estimates because it is not drawn yet. The settle
figures therefore stand for the sampler on the extracted netlist but not yet for the
specification's row, which asks for both blocks extracted.

Figures
-------

These are from the layout as it is now drawn.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - slow
     - ff_hot_low
     - ss_hot
     - ss_bcs
     - ff_wcs
     - fast
   * - stress.vmax_v (at most 1.32 V)
     - 1.0771
     - 1.0630
     - 1.0825
     - 1.0839
     - 1.2835
     - 1.2895
   * - stress.vgb_max_v (printed)
     - 1.695
     - 1.560
     - 1.679
     - 1.670
     - 1.803
     - 1.785
   * - droop.droop_mv (at most 3 mV, stretch 1 mV)
     - 0.44
     - 0.66
     - 0.44
     - 0.52
     - 0.77
     - 0.92
   * - settle.t_settle_ns (at most 40 ns)
     - 32.6
     - 23.6
     - 29.3
     - 31.7
     - 22.4
     -

Every figure meets its limit at every crossing, and the droop meets the 1 mV stretch row
at each as well. At the two corners with a 1.32 V supply, the largest terminal voltage
belongs to the hold phase inverter. Its gate is trk, which sits at the TRACK buffer's
level less the drop across the 12 kOhm input resistor. The resistor is higher at wcs, so
ff_wcs reads 6 mV under fast. The boosted devices reach 1.277 V at fast and 1.264 V at
ff_wcs. Those two figures come from an experiment copy of each stress deck that writes
every device's terminal voltages, run by ngspice outside signoff. Settling is slowest at
slow, where its row is set.

The first drawing of the sampler gave these figures on the same commands. No crossing
missed a limit, but the stress at fast had 12 mV of margin and the droop at fast missed
the stretch row.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - ff_hot_low
     - ss_hot
     - ss_bcs
     - ff_wcs
     - fast
   * - stress.vmax_v (V)
     - 1.1150
     - 1.0929
     - 1.1183
     - 1.1228
     - 1.2954
     - 1.3079
   * - droop.droop_mv (mV)
     - 0.49
     - 0.74
     - 0.50
     - 0.58
     - 0.87
     - 1.02
   * - settle.t_settle_ns (ns)
     - 33.1
     - 23.9
     - 29.8
     - 32.2
     - 22.7
     -

The stress at fast was taken up by the pass node's wiring, which kicked the floating
switch gate under VSS at the start of track. The droop came from the boost capacitor's
fringe to CH while its top plate recharged. Both were mended in the layout, and the
failure notes on the pass node's wiring and on the boost capacitor's fringe give the
runs. No circuit was changed.

Rows
----

No crossing missed a row, so no row was added to the column's configuration. The stress
and droop rows stay at fast and the settle row at slow, which are still each bench's
worst corner.
