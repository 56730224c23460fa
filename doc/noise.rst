Read noise
==========

A read is one integration of 1 us on Cf, a track of VINT onto CH, and a hold in which the
next layer reads VREF - VHOLD. Its noise comes from four places: the OTA while it
integrates, the charge that the end of reset leaves on Cf, and the kT/C of the hold and
reference capacitors when the sampler opens. ngspice's devices make no noise in a
transient, and it has no periodic noise analysis, so every figure here is an estimate from
small-signal ``.noise`` at fixed operating points, with kT/C added by hand.

The noise bench
---------------

``bench/noise.sp`` holds the integrator with the loads of the loop bench: four pixels in
reset and deselected, the trim DAC at code 0 and the column wire on COL, the sampler (in
track), the idle comparator and 20 fF for the next layer behind VINT. As in the loop
bench, a 1 GH inductor with an offset source holds VINT at its level at DC and is open
over the noise band. The bench runs four analyses:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - analysis
   * - vint_density_nv, col_density_nv
     - integrate phase, VINT held at 0.55 V (mid-swing): the noise density at VINT at
       1 MHz, and the same referred to VCOL, the OTA's input opposite COL
   * - ota_out_uv
     - the same run, VINT's noise integrated from 158.5 kHz to 10 GHz
   * - cf_reset_uv
     - reset phase (OTA in unity gain, plate B of Cf on VTOP): the noise across Cf,
       v(plate) - v(COL), integrated over the same band. When RST opens this charge is
       frozen on Cf, and after the flip it sits on VINT for the whole frame.
   * - kt_hold_uv, kt_ref_uv
     - kT/C of 0.41 pF at the corner's temperature, from a resistor on a capacitor in the
       same deck (CH with the next layer's input, and the reference capacitor)
   * - read_mv, read_pct
     - the four terms added as root sum of squares, in mV rms and in %FS of 0.5 V

The flip stores the OTA's offset once a frame and the read subtracts it, so noise below
about 1/(2 pi x 1 us) cancels the way the offset does. Every total starts at 158.5 kHz for
that reason, which also puts 1 MHz on the 20-point decade. The OTA's 1/f noise below that
edge is left out.

Results
-------

``signoff sim signoff/cedmaccolumn.toml noise --corner tt``, then ``slow`` and ``fast``, on
commit 5f9dd9a, with the integrator and the sampler extracted (capacitance only) and the
pixels, trim DAC and comparator as schematics. Figures are in uV rms unless marked.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - term
     - tt
     - slow
     - fast
   * - OTA at VINT, integrate phase
     - 199.8
     - 237.4
     - 214.6
   * - left on Cf at the end of reset
     - 53.3
     - 47.8
     - 62.7
   * - kT/C of CH
     - 100.4
     - 95.8
     - 109.7
   * - kT/C of the reference capacitor
     - 100.4
     - 95.8
     - 109.7
   * - comparator
     - not included
     - not included
     - not included
   * - one read (estimate)
     - 0.251 mV
     - 0.278 mV
     - 0.272 mV
   * - one read (estimate), %FS
     - 0.050
     - 0.056
     - 0.054
   * - density at VINT, 1 MHz (nV/rtHz)
     - 26.5
     - 25.2
     - 30.2
   * - density referred to VCOL, 1 MHz (nV/rtHz)
     - 26.2
     - 25.1
     - 29.8

The OTA dominates. Its noise at VINT is taken over the whole band, as if the sampler passed
all of it, so the estimate errs high. The sampler cannot be put into the ``.noise`` itself,
because a bootstrapped switch has no boost at an operating point (its gate sits near VDD
instead of VINT plus the boost), and a track-phase ``.noise`` through it read lower than
kT/C alone (doc/failures/noise-sampler-operating-point.rst). kT/Cf alone is 20 uV at 27 C,
so most of what reset leaves on Cf is the OTA's own noise in unity gain and the 1 kOhm
source of VTOP.

What is left out
----------------

The comparator decides only in calibration frames. A read hands VREF - VHOLD to the next
layer and the comparator is idle, so its noise is not part of a read. In calibration it
adds to the residual offset, once for each search decision; the StrongARM draws no current
in reset and its evaluation is a transient, so a ``.noise`` in either bias would say little
about it. It is left out here.

The pixels are in reset and the trim DAC is at code 0 in this bench, so the noise of the
pixel and DAC currents in a read is not in the table. As a guide, full-scale current
5.28 uA with full shot noise, 2qI, integrated for 1 us on 10.56 pF, would give about
90 uV rms. The weight resistors degenerate the pixels, so their share should be lower;
this has not been simulated.

Even taken high, 0.28 mV rms (0.056 %FS) is small beside the 2 %FS residual offset that
calibration is allowed.
