Crossings of the ranges
=======================

The models configuration judges each row at its own corners: typical, slow and cold at
1.08 V, fast and hot at 1.32 V. The specification's ranges allow other combinations, and
before the corners count as closed each block's shortest bench runs once at them, outside
CI. ``make crossings`` does that for the loop, settle, droop, stress, pixel and dac
benches, at the slow corner and at four crossings that ``bench/crossings.toml`` adds:

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD (V)
     - temperature (C)
     - resistors, capacitors
   * - slow
     - ss
     - 1.08
     - 0
     - wcs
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

The figures below are from ``make crossings`` on commit 0825462, with the integrator and
the sampler extracted and the pixels, trim DAC and comparator as schematics. The run took
6.7 minutes of wall time and 29 CPU minutes.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - slow
     - ff_hot_low
     - ss_hot
     - ss_bcs
     - ff_wcs
   * - loop phase margin (deg)
     - at least 45
     - 62.6
     - 67.2
     - 68.3
     - 61.4
     - 74.3
   * - small-step overshoot (%)
     -
     - 4.8
     - 1.1
     - 0.3
     - 6.0
     - 0
   * - booster loop phase margin (deg)
     -
     - 63.7
     - 65.5
     - 65.4
     - 63.4
     - 65.7
   * - loop gain at 1 kHz, least of the cases (dB)
     -
     - 61.5
     - 49.2
     - 49.3
     - 61.5
     - 65.1
   * - hold settling (ns)
     - at most 40
     - 32.0
     - 19.7
     - 28.0
     - 31.1
     - 19.1
   * - hold droop over 2 us (mV)
     - at most 3 (stretch 1)
     - 0.44
     - 0.66
     - 0.44
     - 0.52
     - 0.77
   * - largest Vgs, Vgd or Vds while boosting (V)
     - at most 1.32
     - 1.077
     - 1.063
     - 1.083
     - 1.084
     - 1.284
   * - largest gate-to-bulk while boosting (V)
     -
     - 1.69
     - 1.56
     - 1.68
     - 1.67
     - 1.80
   * - pixel linearity, four pixels at the worst point (%FS)
     - at most 2.5
     - 1.95
     - 1.23
     - 1.70
     - 1.95
     - 1.22
   * - trim DAC LSB (nA)
     -
     - 49.1
     - 127.9
     - 72.3
     - 57.0
     - 108.9
   * - trim DAC worst DNL, nominal devices (LSB)
     -
     - 0.0014
     - 0.0032
     - 0.0015
     - 0.0014
     - 0.0006

No crossing missed a limit, so no row was added. Two figures are worth a note. The loop
gain at 1 kHz falls to 49 dB at 1.08 V and 85 C (ff_hot_low and ss_hot), where the
integrator's 60 dB aim is not met. It is the case with VINT held at 0.85 V, the top of the
swing at 1.08 V, where the output cascodes leave saturation when hot. With a feedback
factor near one this leaves 0.35% of the output's own swing as error at the top of the
range, where the output is near VTOP and the signal is small. The stress figure is highest
at ff_wcs, where the worst-case MIM gives the boost capacitor more charge, and it still
stays under the 1.32 V of the fast corner (1.290 V, models configuration).

The sampler's own history at the crossings, before and after its layout was mended for
stress and droop, is in the note on the sampler at the crossings.

Cold at high supply
-------------------

The boost is largest at 1.32 V, and at 0 C the discharge path is slowest, so the sampler's
stress is also run at ss and ff at 1.32 V and 0 C, each with both passive corners. These
four corners are in ``bench/crossings.toml`` but not in ``make crossings``. The figures are
from ``signoff sim bench/crossings.toml stress --corner
ss_high_bcs,ss_high_wcs,ff_cold_bcs,ff_cold_wcs -j 4`` on commit 6d5dffc, with the sampler
extracted and its comparator load as a schematic (signoff files these runs as schematic
for that reason).

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - resistors, capacitors
     - largest Vgs, Vgd or Vds while boosting (V)
     - largest gate-to-bulk while boosting (V)
   * - ss_high_bcs
     - ss
     - bcs
     - 1.306
     - 1.93
   * - ss_high_wcs
     - ss
     - wcs
     - 1.295
     - 1.96
   * - ff_cold_bcs
     - ff
     - bcs
     - 1.280
     - 1.84
   * - ff_cold_wcs
     - ff
     - wcs
     - 1.273
     - 1.86

Every crossing stays under the 1.32 V limit of the stress row. The highest figure is at
ss with bcs passives, 1.306 V, above the 1.290 V of the fast corner where the row is
judged, so the margin at 1.32 V is 14 mV and it is set by the slow process, not the fast
one. The gate-to-bulk voltage reaches 1.96 V at ss_high_wcs, where it is printed only.
