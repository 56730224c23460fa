Integrator layout
=================

The integrator is drawn by ``layout/integrator.py``, a KLayout script that places the
kit's PCells (SG13_dev) one at a time and draws every wire itself, with the primitives
of ``layout/drawing.py``. The block is 96.6 um wide and 168.0 um tall (16231 um², signoff's
figure integrator.area_um2 for the GDS that ``make gds`` draws from the script as it is
now). Cf and its buses take the upper 110 um.

.. image:: plots/integrator_layout.png
   :width: 60%

Floorplan
---------

From the top down the block has these bands:

- Cf, sixteen 20.92 um units in a 4 x 4 array, with a channel under each row of units;
  the units of a row are 1.8 um apart (4.6 um between the middle columns, for the
  trunks), and the rows are 27.72 um apart;
- the output capacitor (xccomp) at the lower left corner of the array, and beside it the
  row of switches: xtop and xflipp in a well on VDD, then xflipn, xshort, xrst and xpre;
- the OTA's PMOS (top mirror, PMOS cascodes and their bias) on the right;
- the bias mirrors on the left, with a substrate tie at each end and one between
  xbiasdiode and xbiastail, and the NMOS cascodes with the whole cascode booster on
  the right. The booster's PMOS have a small well of their own in this NMOS row;
- the recycling mirrors either side of the input pair, which is in its own well on the
  tail;
- the tail source (xtail, 26 fingers) with its bias, in a well on VDD;
- at the bottom left, the flip timing logic as a PMOS row over an NMOS row.

Every device row has a channel of Metal2 tracks above and below it. Sources, drains and
taps reach their net's track on a Metal3 stub, gates on a Metal1 stub from a gate bar
that contacts every finger. Nets that join two channels climb on Metal4, which nothing
else in the rows uses, and VDD and VSS run on two Metal4 spines at the left edge. The
channel under the array carries VINT, VSS, VDD, plate, COL, VTOP and VCOLP, so COL and
plate go from the array straight onto the switches' stubs. The switches' gates and the
logic are below the switch row, away from both.

The logic sits at the bottom because its devices are long and weak and were sized for
nodes of a few fF. Each PMOS stands over its own NMOS, so the nets they share meet on the
short channel between the two rows. In the first layout the logic was one row with its
NMOS and PMOS apart, and its nets were 10 to 30 fF (see the failure note on the flip
logic). The booster runs on 0.5 uA a branch and is drawn compact for the same reason
(see the failure note on the booster).

Matching
--------

Each device is one PCell with the netlist's w, l and ng, so matched groups are arranged
device by device, symmetric about one vertical axis for the three OTA rows:

- The input pair is a common-centroid row xinpa, xinnb, xinna, xinpb (VCOL, COL, COL,
  VCOL), with one-finger dummies of the same finger at both ends. The dummies have every
  terminal on the tail, and LVS drops them. The well is tied to the tail at both ends.
- The recycling mirrors are mirror images either side of the pair: xrecbout and
  xrecbdiode on the left, xrecadiode and xrecaout on the right. Each half then feeds its
  own fold node (fold_left on the left, fold_right on the right), and the two fold nodes
  share one track.
- The top mirror (xtopl, xtopr) sits across the axis between the PMOS cascodes (xcaspl,
  xcaspr), over the NMOS cascodes xcasnl and xcasnr. These two differ in the netlist (12u
  and 6u), and the booster serves only the right one.
- Cf's units are all wired alike. Each unit's top plate drops on a TopMetal1 tab to a COL
  bus under its row, and its bottom plate on a Metal5 tab to a plate bus under that. One
  TopMetal1 trunk and one Metal5 trunk between the middle columns join the four rows. No
  dummy ring is drawn. The sixteen units are in parallel on the same two nets, so an
  edge unit's etch moves only the total Cf, which the column's gain fit at each corner
  takes up, and the kit's MIM rules ask for none.

Two details of the wells are there for the kit's rules. The kit generates nBuLay 1 um
inside any NWell wider than 3 um, and each n-tap brings its own round the tap. Where the
two overlapped at a well's corner they left necks under 1 um (NBL.a), so the tap's
nBuLay is drawn on across the generated edge, within the tap's width (under P+ active it
makes Magic extract a pnpMPA). One pSD is drawn over each run of PMOS between taps, so
that no slot under 0.31 um is left between neighbours (pSD.b).

Three more of the kit's rules set the array's spacing and the bias row's taps. The kit's
deck, as ``signoff run`` runs it, does not flag a layout that breaks them in the ways
below, so the script draws them from the rules' values:

- M5.e and M5.f. Beside a Metal5 line wider than 0.39 um over a parallel run of more than
  1 um the space is at least 0.24 um, and beside a line wider than 10 um over a run of
  more than 10 um at least 0.6 um. Each unit's bottom plate is 22.12 um of Metal5 (the
  PCell's 0.6 um beyond the MIM on each side), and the plates, their tabs, the plate buses
  and the trunk are one polygon, so the spaces between them are notches. The deck takes
  these two rules as a separation between the metal and its own wide part, which passes
  a notch inside one polygon. Units in a row are 1.8 um apart, which leaves 0.6 um
  between their plates, and the rows are pitched so that 0.6 um is left between a row's
  plates and the plate bus of the row above. The trunk is 0.7 um from the plates either
  side of it.
- LU.b. Every part of an N+ active outside NWell is within 20 um of a substrate tie. The
  deck flags only an active that no tap's 20 um reaches at all, so a long row can pass
  with its middle out of reach. The row of bias mirrors is 48 um long, and its tie in the
  middle leaves every part of it within 14 um of a tie.

No check in CI measures these three rules as they are written here. They were measured
on the GDS of the script as it is now by a KLayout script run by hand, outside the
project. It took the spaces and notches of Metal1 to Metal5 under the .e and .f rules'
widths and runs, and the N+ active left outside every tie's 20 um (sized as a diamond,
which reaches no further than the circle). It found no violation on any of the five
metals and no N+ active out of reach, on this block or on the sampler.

Ports
-----

Every port is labelled on Metal2, on its track in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Channel
   * - VINT, COL, VTOP, VCOLP
     - under the array
   * - PRE, RST
     - under the switch row
   * - IBIAS
     - over the bias mirrors
   * - VCOL, VSS
     - under the input pair
   * - VDD
     - under the tail source
   * - FLIP
     - between the logic rows

Checks and figures
------------------

``make gds`` draws ``build/gds/integrator.gds``, ``make pex`` runs ``signoff extract``,
and ``make layout-plots`` redraws the picture above with ``tools/layout_png.py``.

``signoff run signoff/integrator.toml`` finds no DRC violation in the kit's decks (no
antenna or density rules; M5.e, M5.f and LU.b are measured apart, as above), an LVS
match, and ends in SIGNOFF OPEN. Its one row, stability, is met at 62.7 deg worst (slow)
on the extracted integrator and sampler (CI run of commit 5bee859), but the loop bench also
holds the pixels, the trim DAC and the comparator, which have no layout yet. The row
therefore stands in the pending list.

Each extracted figure below was made by one ``signoff sim signoff/cedmaccolumn.toml BENCH
--corner NAME`` run, with the integrator and the sampler extracted (capacitance only) and
the other blocks as schematics. Each schematic figure was made by the same command on the
commit before this layout, with the wire estimates still in both netlists.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Corner
     - Extracted
     - Schematic
   * - loop, phase margin (at least 45 deg)
     - slow, tt, fast
     - 61.1, 65.3, 73.0 deg
     - 61.1, 65.9, 73.2 deg
   * - loop, unity-gain frequency
     - slow, tt, fast
     - 35.3, 36.7, 36.3 MHz
     - 38.1, 39.6, 38.4 MHz
   * - loop, small-step overshoot
     - slow
     - 6.5%
     - 6.3%
   * - loop, booster's phase margin
     - slow, tt, fast
     - 67.2, 68.2, 69.3 deg at 76.8, 74.9, 65.2 MHz
     - 67.5, 68.2, 69.4 deg at 114.4, 110.6, 94.5 MHz
   * - settle (at most 40 ns)
     - slow
     - 37.8 ns
     - 29.7 ns
   * - integ, gain error
     - tt
     - -0.79%
     - 0.02%
   * - integ, dark output
     - tt
     - 1.37 mV
     - 0.69 mV
   * - cal at nominal devices, code and residual
     - slow
     - 33, 0.077 %FS
     - 33, 0.032 %FS

The cal run is ``signoff sim signoff/cedmaccolumn.toml cal --corner slow --samples 0 --at
maxweights=0 --at weightsigma=0``. It took 225 s of CPU time extracted, against 144 s on
the schematic.

Settling is the row that extraction moved most, 8.1 ns towards its limit. About 4 ns of
that is the sampler's layout. Most of the integrator's share is its booster, whose small
nodes also bring the booster's own unity-gain frequency down from 95 to 114 MHz to 65 to
77 MHz. That is still 1.8 times the main loop's crossing or more.

The gain error comes from the capacitance of about 80 fF that Magic reports between COL
and plate, in parallel with Cf's 10.56 pF. Most of it is the fringe of the units' top
plates to their bottom plates. The kit's cap_cmim model has a perimeter term of its own,
and we have not checked how much of the two overlaps.

The booster's tail was then doubled to 2 uA (4u/2u in four fingers), in the netlist and
the script together, because its output slews the cascode's gate through every large step.
Settling at slow went from 37.2 to 32.0 ns, the loop's phase margin at slow from 61.1 to
62.6 deg, and the booster's own loop has 63.7 to 65.5 deg at 99 to 115 MHz
(`signoff sim signoff/cedmaccolumn.toml settle --corner slow` and `loop --corner
tt,slow,fast`, extracted). DRC and LVS pass on the redrawn block. The tables above are from
the layout before this change.

Wiring capacitance
------------------

signoff reports 568.4 fF of wiring capacitance in the whole block (figure
integrator.wiring_fF, ``signoff run signoff/integrator.toml --only pex`` on commit 5a4c384,
whose layout script the CI run of 5bee859 also draws). Summed over every coupling that
Magic gives each net in that extraction:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Schematic estimate (fF)
   * - COL
     - 128.9, of which 78.5 to plate, 32.5 to VSS, 8.1 to VCOLP, 3.8 to VINT
     - 15
   * - plate
     - 224.5, of which 87.7 to VSS and 35.7 to VINT
     - 60
   * - VINT
     - 63.5
     - 20
   * - fold_left, fold_right
     - 8.4, 6.8
     -
   * - mirror
     - 7.6
     -
   * - boost, boost_load, boost_tail
     - 4.4, 4.8, 2.9
     -
   * - flip_slow_n, flip_late_n, flip_late
     - 2.9, 2.9, 4.5
     -
   * - connect_n, connect, park, short
     - 19.5, 18.6, 16.5, 16.1
     -

COL couples 0.27 fF to PRE, 0.10 fF to RST and 0.37 fF to short, and nothing to FLIP.
Most of plate's capacitance to VSS is the units' Metal5 bottom plates over the substrate.
