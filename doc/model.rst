Real-number model and its fit
=============================

``rtl/column_model.sv`` is the column as equations around the real ``trim_sar``. Each pixel
sources G(VDD - V(PD) - Vsg(I)) with Vsg(I) = PIXEL_VSG + PIXEL_SLOPE ln(I/1 uA) +
PIXEL_RES I. A photodiode sits at VRST while PRST holds it and at its own level plus a
release step once PRST lets go. The step is PIXEL_RELEASE, and PIXEL_RELEASE_BACK is added
when the release comes within 2.5 clock periods of the end of an integration. trim_sar
releases PRST at the start of cycle 2 of a frame, two periods after the previous frame's
FLIP falls, so this is the case in every calibration frame but the first. A read comes at
least three periods after an integration and never takes the term. The trim DAC sinks the
sum of its bit currents, and the integrator output falls from VTOP by INTEG_GAIN times the
net charge over CF, inside VINT_MIN and VINT_MAX. The sampler holds VINT - VTOP with a
pedestal and a slope on it and lets it droop, and the comparator decides the held
difference against COMP_OFFSET. The model calibrates itself, because the logic is the real
one.

How the parameters are fitted
-----------------------------

Every parameter comes from short block runs at the corner under study, made by the bench
that uses them. ``tools/model_blocks.py`` runs them one at a time and ``tools/model_fit.py``
turns their figures into a parameter file (one ``NAME = value`` line each) and the SV
override list that a testbench includes.

.. list-table::
   :header-rows: 1

   * - run
     - deck
     - parameters
   * - pixel plane, 11 weights by 11 drops
     - ``bench/pixel.sp``
     - PIXEL_VSG, PIXEL_SLOPE, PIXEL_RES, by least squares on Vsg with each point weighted
       by its G, so that the error in current is what is minimised
   * - four pixels at 4 uS with floating dark photodiodes on the integrator and trim DAC
       (code 32), released from an idle column and then in a frame straight after another
     - ``bench/fit_release.sp``
     - PIXEL_RELEASE (PD 20 ns after the first release, less VRST), PIXEL_RELEASE_BACK (PD
       over the second frame's integration window, less VRST and PIXEL_RELEASE)
   * - trim DAC at all 64 codes and the half-LSB sink, COL at VCOL through 1 kOhm
     - ``bench/fit_dac.sp``
     - DAC_ZERO and DAC_BIT0 to DAC_BIT5 by least squares over the 64 codes, DAC_HALF as
       code 63 with the sink on less code 63
   * - integrator with the sampler, idle comparator and next layer as loads: a dark frame,
       a full-scale frame, twice full scale and an over-trimmed frame, the current flowing
       through the whole frame as a pixel's does
     - ``bench/fit_integ.sp``
     - CF (charge into COL over the change of voltage across the array, from 50 ns after
       FLIP), INTEG_GAIN (output swing against charge over CF, over the logic's window),
       INTEG_OFFSET (dark frame), VINT_MIN and VINT_MAX, DROOP (held difference from 0.2
       to 1.0 us after TRACK), PEDESTAL and PEDESTAL_SLOPE (held difference 200 ns after
       TRACK against VINT - VTOP at its fall, in the dark and full-scale frames)
   * - comparator behind the sampler, inputs climbing through zero in 0.25 mV steps
     - ``bench/fit_comp.sp``
     - COMP_OFFSET (trip point taken through the fitted sampler, since the model compares
       the held difference), COMP_DELAY (+1 mV after -20 mV)
   * - one cap_cmim unit of the Cf array, alone, at 1 MHz
     - ``bench/fit_cap.sp``
     - none; it judges the fitted CF

The fit bench (``make fit``) prints the fit's own figures beside each parameter and its
design value in ``column_model.sv``. Its two rows hold the trim DAC's worst DNL to 0.25 LSB
and the fitted CF to 0 to 1.5% over sixteen units. The extracted wiring between COL and the
plate of the array adds 0.73 to 0.89% to the units (slow, tt, fast).

Agreement with the transistors
------------------------------

The model bench (``make model``) runs the block runs beside ``bench/model_column.sp``: one
calibration with pattern 1's weights, then the four test patterns read back to back, 2.5 us
apart. The weights are ``bench/models/weight_step.va``, whose conductance follows a
control voltage, stepped 100 ns ahead of each EXP while PRST holds the photodiodes, and
each read has its own photocurrent window. The fitted model then runs in Icarus
(``bench/column_model_tb.sv``) through the same clock, CAL, EXP and RD edges and weight
steps, which the testbench takes from the transistor run's measures, with each photodiode
at VRST less the drop that the transistors achieved. No gain is fitted in between.
model.agree_pct is the largest difference of VREF - VHOLD, 200 ns after the fall of TRACK,
over the four reads.

Drops are read from the release of PRST to the average of PD over the integration window.
The FLIP edge kicks COL, and each floating PD with it, for some 20 ns, so a read at the edge
itself comes out 2.5 mV low at tt (doc/failures/model-drop-at-flip.rst).

The figures below are from ``signoff sim signoff/cedmaccolumn.toml model --corner C`` on
the tree of commit 8021c21 (integrator and sampler extracted, the rest schematic; the model
in Icarus).

.. list-table:: Model against transistors, %FS
   :header-rows: 1

   * - corner
     - pattern 1
     - pattern 2
     - pattern 3
     - pattern 4
     - agree_pct
     - trim codes (transistors, model)
   * - tt
     - 33.29, 33.36
     - 33.55, 33.59
     - 47.24, 47.41
     - 19.87, 19.89
     - 0.17
     - 29, 29
   * - slow
     - 28.25, 28.84
     - 27.47, 28.02
     - 40.40, 41.13
     - 17.12, 17.49
     - 0.73
     - 32, 32
   * - fast
     - 39.99, 40.02
     - 42.25, 42.24
     - 56.27, 56.40
     - 23.71, 23.68
     - 0.13
     - 26, 26

The release terms fitted in the same runs:

.. list-table:: Photodiode steps, mV
   :header-rows: 1

   * - corner
     - PIXEL_RELEASE
     - PIXEL_RELEASE_BACK
   * - tt
     - 13.88
     - -0.79
   * - slow
     - 10.92
     - -3.32
   * - fast
     - 17.53
     - -0.42

The figures above were made with PRST released at the start of cycle 1. With the release
at cycle 2, ``signoff sim signoff/cedmaccolumn.toml fit --corner C -j 1`` on commit 73e89d0
(integrator and sampler extracted, the rest schematic) fitted the release terms below. The
column then has one more cycle to settle after the previous frame's Cf short, and the
back-to-back shift has almost gone. The cycle-1 column comes from the release deck of
commit 044fead, run once in ngspice with the same corner header and netlists.

.. list-table:: Photodiode steps with the release at cycle 2, mV
   :header-rows: 1

   * - corner
     - PIXEL_RELEASE
     - PIXEL_RELEASE_BACK
     - PIXEL_RELEASE_BACK at cycle 1
   * - tt
     - 13.88
     - +0.17
     - -0.79
   * - slow
     - 10.92
     - +0.14
     - -3.32

The step 20 ns after the release did not move. The model bench of the CI run of commit
5bee859 on a clean clone, with the release at cycle 2, the model's back-to-back term
applied two cycles after an integration, and the drops from the shared include, gave the
reads below (integrator and sampler extracted, the rest schematic; the model in Icarus).
Its fitted PIXEL_RELEASE_BACK was +0.17, +0.14 and +0.07 mV at tt, slow and fast.

.. list-table:: Model against transistors with the release at cycle 2, %FS
   :header-rows: 1

   * - corner
     - pattern 1
     - pattern 2
     - pattern 3
     - pattern 4
     - agree_pct
     - trim codes (transistors, model)
   * - tt
     - 34.76, 34.84
     - 35.02, 35.07
     - 48.71, 48.89
     - 21.34, 21.36
     - 0.18
     - 28, 28
   * - slow
     - 29.08, 29.69
     - 28.30, 28.87
     - 41.26, 41.98
     - 17.95, 18.34
     - 0.72
     - 31, 31
   * - fast
     - 40.00, 40.03
     - 42.26, 42.25
     - 56.29, 56.42
     - 23.72, 23.69
     - 0.13
     - 26, 26

The reads are up to 1.5 %FS higher than in the first table. Between the two runs the
transistor column's release, its photocurrent window (0.5 us from a cycle after the
release, where it was 0.7 us from 0.4 us after EXP) and the drop measure all changed, and
no run separates them. The integrator's Cf array was redrawn after that, which moved each
read by 0.01 %FS or less between the CI runs of 2106e98 and 5bee859. The model follows the
transistors either way. Its lead at slow stays, for the reasons in the next section.

Without the release terms (commit b876bcf) the model calibrated one or two codes above the
column and agree_pct was 0.71, 2.36 and 0.86 %FS at tt, slow and fast
(doc/failures/model-agreement-slow.rst).

What the model leaves out
-------------------------

The release terms are fitted at one weight (4 uS on every pixel) and with the trim DAC at
code 32. The step depends a little on both, and the model applies the one figure to every
pixel.

The model has no coupling between COL and the photodiodes at the FLIP edge. There COL is
kicked by about 0.17 V and the column's floating photodiodes follow it, and the column
integrates less than the same integrator, pixels and DAC with their photodiodes driven.
The integrator itself is not linear in current either: at slow its charge gain against CF
is 1.014 at full scale and 1.040 at half scale, and the model takes the full-scale figure.
Neither has a term in the model, and the model reads 0.37 to 0.73 %FS above the column at
slow.

Noise, mismatch, supply current and the comparator's kickback on the hold nodes after a
decision are not modelled.

CPU time
--------

Each ngspice run is single-threaded. From /usr/bin/time around ``signoff sim`` of one
bench at one corner, with at most four ngspice runs of the bench at a time:

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - slow
     - fast
   * - model (transistor column about 190 s of it)
     - 303 s
     - 285 s
     - 315 s
   * - fit
     - not run alone
     - 84 s
     - not run alone

The fit bench at all three corners in one call took 303 s. The release run adds about 22 s
a corner to the fit bench and 30 to 50 s to the model bench, against 61 s and 249 to 267 s
before it.
