Logic bench, reset test and model sweeps
========================================

The trim search (``rtl/trim_sar.sv``) is checked in Icarus around the real-number model of
the column (``rtl/column_model.sv``), which runs the real trim_sar. The bench is one command
bench, ``logic`` (``tools/logic_bench.py``), with two testbenches under ``bench/logic/``. It
needs no corner, because the model runs at its design values. The row logic_bench holds the
number of failed checks to zero and the row logic_reset the number of unknown output bits.

Self-checking testbench
-----------------------

``column_tb.sv`` drives the model through a 10 MHz clock, with the requests moved on the
falling edge, and prints one line for every check with what it expected and what it got.
The expected codes and reads are worked out in the testbench from the model's equations
with the instance's own parameters, so the same bench can be run with a fitted parameter
file (``tools/logic_bench.py --params FILE``). The dark offset of a case is set by four
equal weights, each solved for a quarter of the wanted dark current.

A second instance has its DAC's zero current raised to 110 nA. The pixels can only source
current, so this is the only way a dark column can sit below code 0, and the cases below
the range read that instance. A third instance steps its photodiodes by 12 mV at every
release of PRST and by a further -3 mV when the release follows an integration, so the
bench can see which releases the model treats as back-to-back.

Every frame holds PRST for cycles 0 and 1 and releases it at the start of cycle 2, which
is also the first cycle of the integrator's frame. A frame starts where SEL rises from idle,
or where PRE rises and the previous frame's FLIP falls. A read after EXP skips the reset,
because the photodiodes hold the exposure. The column waits in the exposure with PRST
released, and the read frame starts on the clock edge after the release at the earliest,
so its FLIP comes three cycles after the release instead of two.

.. list-table::
   :header-rows: 1

   * - case
     - what is checked
   * - test patterns 1 to 4
     - calibration with the pattern's weights ends with CAL_DONE high, CAL_ERR low and the
       code that a correct search finds; the read equals the ideal sum less what the
       multiplier's Vsg(I) and the release steps take, within the residual that a correct
       trim can leave at that code (half an LSB with the design values, 27.5 nA)
   * - every code
     - an offset 0.3 of a step above each code from 0 to 63 ends at that code, CAL_ERR low
   * - 20.99 LSB
     - code 20, the verify frame at code 21 with the half-LSB sink on, CAL_ERR low
   * - ends of the range
     - 0.3 LSB ends at code 0 and 63.3 LSB at code 63, both with CAL_ERR low
   * - beyond the range
     - 64.5 and 69 LSB end at 63 with CAL_ERR high; -0.3 LSB and -2 LSB (sink instance)
       end at 0 with CAL_ERR high
   * - one wrong decision
     - at 33.3 LSB the comparator output is forced wrong in the bit 5 frame, so bit 5 is
       dropped; the search ends at 31 and CAL_ERR must rise
   * - requests during a calibration
     - EXP, RD, CAL and RD again reach the sequencer during the search frames; the code,
       CAL_ERR and the length of the calibration (139 clock cycles from CAL to CAL_DONE in
       this bench) are unchanged
   * - requests during a read
     - CAL, EXP and RD during the read frame; the read is within 0.01 %FS of an undisturbed
       one, CAL_DONE stays high and no frame follows
   * - release in calibration
     - PRST rises two cycles after SEL in the offset frame, and two cycles after PRE rises
       and FLIP falls in search frame 3; FLIP follows two cycles after the release; the
       third instance takes the back-to-back step in frame 3 only
   * - read from idle
     - RD alone: PRST rises two cycles after SEL and FLIP two cycles later, one read frame
       (one TRACK pulse until idle) and one release, and the read within 0.01 %FS of the
       read of pattern 2 after EXP
   * - RD 0 to 3 cycles after EXP
     - RD together with EXP and 1, 2 and 3 clock cycles after it: PRST rises two cycles
       after SEL, FLIP three cycles after the release, exactly one read frame and one
       release until idle, the read within 0.01 %FS of the read of pattern 2, and no
       back-to-back step on the third instance
   * - second CAL
     - CAL_DONE falls during the second calibration, which ends at the same code
   * - RST_N in a calibration
     - asserted off the clock edge in frame 4: TRIM, CAL_DONE, CAL_ERR and every frame phase
       go to their reset values at once, and a later CAL ends at the same code as before

The run of commit 73e89d0 (``python3 tools/logic_bench.py``, model at its design values)
made 234 checks with no failure. The pattern codes were 33, 36, 34 and 32, and the reads
were 1.9336, 1.7305, 2.6804 and 1.2207 uA against ideal sums of 2.31, 2.10, 3.16 and
1.47 uA. The model's multiplier passes about 84 % of the product with the design values.
With the parameter files that the fit bench wrote at slow and tt on the same commit
(``--params``), the bench also made 234 checks with no failure.

The release and read cases wait by a count of clock cycles, so a frame that never comes is
a failed check rather than a hung run. Run against the trim_sar of commit 3b08d3d, which
released PRST at cycle 1 and took RD only in the release cycle, the bench counted 16
failures. The RD that came together with EXP was lost there, and the column stayed
exposed. With the model's old back-to-back window of 1.5 clock periods, search frame 3
missed its step and the bench counted one failure with the design values. With the fitted
slow parameters it counted three, because the weights that set an offset (20.99 LSB here)
assume that step.

The known miss
--------------

A wrong decision that keeps a bit is not caught. At 33.3 LSB, a comparator that reads the
bit 4 frame (code 48) as under-trimmed leaves the search at 48, 14.7 LSB above the offset.
The verify frame runs at 49 with the half-LSB sink and reads over-trimmed, as it would
after a correct search, so CAL_ERR stays low. Only a verify frame below the code could see
it, and the search has none. The bench keeps this case and counts it in
``logic.known_misses`` (1 in the run above), not in ``logic.failures``. A dropped bit is
caught whenever the offset ends at least 1.5 LSB above the final code, because the verify
frame then reads under-trimmed.

Reset test
----------

``reset_tb.sv`` holds trim_sar alone and counts every output bit that is x or z while
RST_N is asserted, for two cycles after that, and for 20 cycles after the release. RST_N
is asserted at a random point of the cycle from three kinds of state:

- power-up, with every register, the clock, the inputs and RST_N itself unknown;
- 400 random input sequences of 1 to 400 cycles, a quarter of them with unknown inputs;
- 400 runs in which every register is written with a random value between clock edges,
  half of them with unknown bits, followed by up to 20 random cycles.

At power-up the clock stays unknown until RST_N has been asserted. A clock edge before
the reset takes the sequencer to its default (idle) state even from unknown registers, and
that had hidden an unreset LATCH in the first version of the test. The state register can
only be written with its four named values, which are all its encodings, so its unknown
value comes from the power-up case alone. The seed is fixed (20240).

The run of commit 73e89d0 made 801 resets and 18423 checks with no unknown output bit. The
resets found the sequencer idle 113 times, exposed 117, calibrating 389 and reading 181.
With the reset of LATCH left out of a copy of trim_sar, the test counted 150 unknown bits.

Planted fault
-------------

``tests/faults/verify_sign_inverted.patch`` inverts the verify frame's test in trim_sar.
On a patched copy of commit 77f4305 the logic bench counted 79 failures, because the
calibrations that should end in range raised CAL_ERR and those beyond the range did not.
Row logic_bench was missed there (``signoff sim signoff/cedmaccolumn.toml logic``). The
unpatched bench counts none. A patched copy of commit 73e89d0 also counted 79 failures in
``tools/logic_bench.py``.

Model sweeps
------------

``make model-linearity`` and ``make model-calsweep`` run the model once for each parameter
file in ``MODEL_PARAMS`` (``design`` for the model's own values) and write their tables and
summaries to ``build/model-sweeps/``. The linearity sweep calibrates four equal pixels at
each of 11 weights from 1 to 6 uS and reads them at 11 drops from 0 to 0.25 V. The error is
that of the pixel bench: the read less the dark read at the same weight, against four times
weight times drop, after one gain over the plane. The calibration sweep calibrates dark
offsets from -3 to 67 LSB in steps of 0.1 LSB and records the code, CAL_ERR and the
residual frame's result. Its weights are solved with the photodiodes at VRST plus both
release terms, as the search frames see them, and its DAC's zero current is raised to
1 uA so that offsets below the range come from weights. The first form solved the weights
from VRST alone and raised the zero current to 330 nA. With the fitted release steps (11 to
18 mV) that put every offset low, so the span seemed to reach 67 LSB at codes up to 61,
and at fast the lowest offsets needed a negative pixel current.

No fitted parameter file was at hand on this branch, so the sweeps were run at commit 77f4305 with the
design values and with ``tests/cases/column_model_params_handmade.txt``, a hand-made set near
the slow corner's block figures that is not a fit. These figures come from the model only.

.. list-table::
   :header-rows: 1

   * - parameters
     - linearity after one gain
     - gain
     - calibration in range
     - largest residual in range
   * - design values
     - 1.81 %FS (6 uS, 0.1 V)
     - 84.5 %
     - 0.0 to 63.5 LSB, codes 0 to 63
     - 0.52 %FS
   * - hand-made, near slow
     - 2.35 %FS (6 uS, 0.1 V)
     - 74.8 %
     - 0.1 to 63.4 LSB, codes 0 to 63
     - 0.49 %FS

In both sweeps every offset below and above the in-range span raised CAL_ERR, the span had
no holes, and the code never stepped back as the offset rose. The sweeps with the
parameters that the fit bench wrote in the CI run of commit 2c4c74f, at each corner, are
in the datasheet.

Frame timing
------------

``make timing-plot`` runs ``bench/logic/frame_timing_tb.sv`` (a calibration with the
pattern 1 weights, then an exposure and a read) and draws ``doc/plots/frame_timing.png``
with ``tools/plot_timing.py``. The plot below comes from the model in Icarus at commit
73e89d0. Every calibration frame starts 1.5 us after the one before it (SEL rises at
0.75 us), and PRST_N rises 0.2 us into each frame. In the exposure SEL rises at 14.75 us
and PRST_N at 14.95 us.

.. image:: plots/frame_timing.png

Run time
--------

The logic bench took 5.8 s of CPU time (5.8 s of wall time) on one core at commit 73e89d0,
measured with /usr/bin/time. The linearity sweep takes 0.4 s and the calibration sweep 7 s
for each parameter file.
