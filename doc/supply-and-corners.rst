Supply steps, the residual across corners and stress at high supply
===================================================================

The column is calibrated once at power-up and then read many times, so two things decide
how well a read keeps to its calibration: a supply that moves during a read, and the
residual offset that the trim leaves at each corner. We also ran the sampler's stress at
the cold, high-supply crossings, where the boost is largest. Every column figure below
comes from the schematic of the pixels, trim DAC and comparator with the integrator and
sampler extracted and the column wiring estimated. signoff files such runs as schematic,
because not every cell of the bench is drawn.

Supply steps during a read
--------------------------

``bench/psr.sp`` holds the whole column with the pattern 2 weights at their nominal values
and dark photodiodes. It calibrates once, then makes five reads from idle (RD with no EXP),
5 us apart. In three of them VDD and VDDD step up by 5 mV with 2 ns edges at one instant of
the frame:

.. list-table::
   :header-rows: 1

   * - read
     - step of VDD and VDDD
   * - none
     - no step
   * - release
     - half-way between the release of PRST and the rise of FLIP
   * - integrate
     - in the middle of the 1 us integration window
   * - track
     - in the middle of TRACK
   * - after
     - no step, after the other reads

After each stepped read the supplies ramp back over 1 us, starting 350 ns after TRACK falls,
and settle for about 2 us before the next RD. The last read repeats the first, and its
difference from the first shows what the ramps leave behind. The edges of each read are
measured on PRST_N, FLIP and TRACK, and ``tools/measure.py psr`` fails the run if a measure
did not find its event or a step lies outside its window. It prints each read's shift
against the read with no step in %FS per mV of the step (FS is 0.5 V at VHOLD against VREF).

VRST is VDD less 0.5 V on the chip, so by default its source takes the same steps as VDD.
With ``--at vrst_follows=0`` it is held instead. VCOL, VCOLP and VTOP are held in both
cases.

.. list-table:: Shift of a dark read for a step of VDD and VDDD, VRST following VDD
   :header-rows: 1

   * - instant
     - tt (%FS/mV)
     - slow (%FS/mV)
     - fast (%FS/mV)
   * - release
     - 0.202
     - 0.172
     - 0.234
   * - integrate
     - 0.094
     - 0.079
     - 0.109
   * - track
     - 0.0017
     - 0.0006
     - 0.0023
   * - worst of the three
     - 0.202
     - 0.172
     - 0.234
   * - after less none (%FS)
     - 0.0001
     - 0.0000
     - 0.0006

.. list-table:: The same with VRST held
   :header-rows: 1

   * - instant
     - tt (%FS/mV)
     - slow (%FS/mV)
     - fast (%FS/mV)
   * - release
     - 0.077
     - 0.076
     - 0.081
   * - integrate
     - 0.069
     - 0.059
     - 0.078
   * - track
     - 0.0015
     - -0.0005
     - 0.0029
   * - after less none (%FS)
     - -0.002
     - -0.004
     - -0.001

The first table is from ``make psr`` and the second from ``signoff sim
signoff/cedmaccolumn.toml psr --corner tt,slow,fast -j 3 --at vrst_follows=0``, both on
commit 15b478a. The three corners of one run took about 9.5 minutes of wall time and 27 CPU
minutes.

Once PRST lets go, each photodiode floats at the level it was released from. A VDD step
after that raises the voltage across every weight, so the dark current grows by about the
sum of the weights times the step until the next reset. When VRST follows VDD, the trim
DAC's replica sees no change in VDD less VRST and does not follow, so the extra current is
integrated as signal: over the whole window for a step before FLIP, over half of it for a
step in the middle. With VRST held, the replica's current rises with VDD and the DAC takes
most of the extra current. The release and integrate steps then leave nearly the same shift,
which we take to mean that the DAC's reference node lags the step by a few hundred
nanoseconds (the run did not save that node). A step during TRACK only reaches the last
50 ns of the window and moves the read by under 0.003 %FS/mV.

For a user this is a limit of use. With VRST following VDD, as on the chip, a step between
the release of PRST and the rise of FLIP moves the read by up to 0.23 %FS per mV (fast), and
a step in the middle of the window by up to 0.11 %FS per mV, both above 0.1 %FS/mV. A step
between those instants falls between those figures. VDD must therefore stay within about 2
mV from the release of PRST to the end of TRACK if a read is to move by no more than 0.5
%FS. A change between reads that has settled should cost little, because the dark current
and the trim DAC's current both follow VDD less VRST, but this bench made no read at a
changed VDD.

Residual offset at tt and fast
------------------------------

The specification binds the residual offset at slow only. The trim range follows the
replica's dark current, so the code sits near 30 at every corner while the LSB grows with
the dark offset, to about 0.9 %FS at slow, 1.5 at tt and 2.6 at fast. We ran the 40 seeds of
the cal bench at tt and fast with ``make mc CORNER=fast SEEDS=40 JOBS=4`` on commit 6d5dffc
and ``make mc CORNER=tt SEEDS=40 JOBS=4`` on commit 15b478a. Each seed draws the weights'
2% sigma and the devices' mismatch.

.. list-table:: Calibration over 40 mismatch seeds, pattern 2 weights
   :header-rows: 1

   * - figure
     - tt
     - fast
   * - offset before trim (%FS)
     - 45.1 to 46.7
     - 75.2 to 77.9
   * - trim code
     - 30 to 32
     - 28 to 29
   * - residual, least and greatest (%FS)
     - -0.91 to +1.18
     - -1.67 to +1.62
   * - residual, mean and sigma (%FS)
     - -0.05 and 0.47
     - -0.16 and 0.93
   * - within 2 %FS
     - 40 of 40
     - 40 of 40
   * - within 1 %FS
     - 39 of 40
     - 26 of 40
   * - in range (CAL_DONE high, CAL_ERR low)
     - 40 of 40
     - 40 of 40
   * - residual with nominal devices (%FS)
     - -0.18 (code 31)
     - -1.25 (code 29)

The nominal-device residuals are those of the psr bench's calibration (``make psr`` above),
where slow gives +0.31 %FS at code 33. The fast run took 28 minutes of wall time and 103 CPU
minutes, and the tt run the same. Each run also calibrates once with four 6 uS weights and
nominal devices (the range row), which ended in range at code 43 (tt) and 40 (fast).

At tt one seed of 40 misses 1 %FS, by 0.18 %FS. Every seed at fast is within the 2 %FS of
the specification's residual row, but only 26 of 40 are within the 1 %FS of the stretch row,
because half an LSB is already 1.3 %FS there and the comparator's offset comes on top. With
nominal devices the code at fast sits 1.25 %FS below zero, while the 40 seeds are centred at
-0.16 %FS. With an LSB of 2.6 %FS, where a column lands within its half-LSB band depends on
its own mismatch, so the nominal run says little about the spread. A user who needs 1 %FS at
the fast corner cannot count on it from this trim.

On the frame timing before PRST was released in cycle 2, the design review (Review of the
drawn core, the model and the logic, item 31) gave -1.54 to +1.75 %FS over 40 seeds at fast,
28 of them within 1 %FS, and -1.10 %FS with nominal devices. The figures have moved by
at most 0.15 %FS since, about a twentieth of an LSB.

Stress at the cold, high-supply crossings
-----------------------------------------

The stress bench drives the extracted sampler through track and hold at both input
extremes and prints the largest gate-source, gate-drain or drain-source voltage of any of
its devices while boosting. The limit is 1.32 V. We ran it at ss and ff at 1.32 V and 0 C,
each with bcs and wcs resistors, capacitors and HBTs, with ``signoff sim
bench/crossings.toml stress --corner ss_high_bcs,ss_high_wcs,ff_cold_bcs,ff_cold_wcs -j 4``
on commit 6d5dffc.

.. list-table:: Largest terminal voltage while boosting, 1.32 V and 0 C
   :header-rows: 1

   * - process
     - bcs passives (V)
     - wcs passives (V)
   * - ss
     - 1.306
     - 1.295
   * - ff
     - 1.280
     - 1.273

All four are under 1.32 V. The highest is at ss with bcs passives, 14 mV under the limit and
above the 1.290 V of the fast corner where the stress row is judged. The margin at high
supply is therefore set by the slow process when cold, and a change to the sampler must be
checked there as well as at fast. The note on the crossings of the ranges keeps these
figures beside the other crossings.
