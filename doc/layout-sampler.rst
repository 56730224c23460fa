Sampler layout
==============

The sampler is drawn by ``layout/sampler.py``, a KLayout script that places the kit's
PCells (SG13_dev) one at a time and draws every wire itself. The drawing primitives that
the integrator's script will share (a PCell, a via stack, a wire, a label) are in
``layout/drawing.py``. The block is 52.3 um wide and 69.4 um tall (3626 um² as signoff
reports it).

.. image:: plots/sampler_layout.png
   :width: 60%

Floorplan
---------

The layout is symmetric about a vertical axis. From the top down it has five bands:

- the hold capacitor CH (xch_h, 16 x 16 um) and the reference capacitor (xch_r,
  16.4 x 16.4 um) side by side across the axis, each with its boost capacitor (xcb) on
  its outer side;
- a channel of Metal2 tracks for the inner nets of each half (mid, pass, bottom, gate,
  top);
- the device row. Each half holds its seven NMOS, a substrate tap, and the three bootstrap
  PMOS in an n-well of their own on the top plate net (top_h or top_r), tied by an ntap.
  On the axis, one n-well on vdl holds the hold phase PMOS and both pass gate pull-ups;
- a channel for VINT and VTOP and for the shared nets (VDD, vdl, hold, hold_late,
  track_late, trk, VSS);
- the shared devices, centred on the axis: the hold phase NMOS, the trk load, the delay
  resistors, the TRACK resistor, the bleeder, the local rail resistor and, at the bottom,
  the local rail capacitor (xcd) between the two delay capacitors.

Sources and drains reach their tracks on Metal3 and gates on Metal1, so a vertical stub
never meets a track of another net on its own layer. The shared devices reach their tracks
through seven Metal3 risers near the axis. The bottom plates of CH and the reference
capacitor are joined on Metal5 across the axis and tied to VSS by one Metal4 line on the
axis. The top plate of CH leaves the capacitor on TopMetal1 and drops through a via stack
straight onto the switch's source.

VINT has its track below the device row although it belongs to one half. The first layout
routed it above, next to the hold node, and extraction doubled the droop (see the failure
note on VINT wiring beside the hold node).

Matching
--------

The two halves are one cell, ``sampler_half``, placed twice, the second mirrored about the
axis. Each device of the signal half (xsw_h, xin_h and the rest) therefore has its twin in
the reference half at the mirror position, with the same neighbours, wells and wiring.
Magic gives both halves the same wiring capacitance within 0.2 fF on every inner node
(gate, top, bottom, pass, mid). No dummies were drawn, because the devices that must match
are twins across the axis, not neighbours in a row, and each twin sees the same edge of
the block. The only intended difference is the reference capacitor, which is 20 fF larger
than CH in the schematic, and it is drawn so.

Ports
-----

Every port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - VINT, VTOP
     - Metal2
     - left and right edge, on the track below the device row
   * - VHOLD, VREF
     - TopMetal1
     - top plates of CH and the reference capacitor
   * - TRACK
     - Metal2
     - left end of the TRACK resistor (xrin)
   * - VDD
     - Metal2
     - top track of the lower channel, reaching the left edge
   * - VSS
     - Metal2
     - bottom track of the lower channel, reaching the right edge

Checks and extracted figures
----------------------------

``make gds`` draws ``build/gds/sampler.gds`` and ``make pex`` runs ``signoff extract``,
which writes the flat extracted netlist with capacitance only. ``make layout-plots``
redraws the picture above with ``tools/layout_png.py``.

``signoff run signoff/sampler.toml`` finds no DRC violation in the kit's KLayout deck
(signoff runs no antenna rules, and density rules only on finished tiles) and an LVS
match of 37 devices and 7 ports. It ends in SIGNOFF OPEN, because the droop row is judged with the comparator as a
schematic, which has no layout yet.

The figures below were each made by one ``signoff sim`` run on the extracted sampler. The
other blocks in those benches (integrator, comparator, pixels, trim DAC) are schematics.
The schematic figures are those of the README's results table, and droop was also run
again here with ``--schematic`` (0.60 mV).

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - Command
     - Extracted
     - Schematic
   * - droop, fast (at most 3 mV)
     - ``signoff sim signoff/cedmaccolumn.toml droop --corner fast``
     - 1.08 mV
     - 0.60 mV
   * - settle, slow (at most 40 ns)
     - ``signoff sim signoff/cedmaccolumn.toml settle --corner slow``
     - 31.4 ns
     - 28.0 ns
   * - stress, fast (at most 1.32 V)
     - ``signoff sim signoff/cedmaccolumn.toml stress --corner fast``
     - 1.308 V
     - 1.29 V
   * - loop phase margin, slow (at least 45 deg)
     - ``signoff sim signoff/cedmaccolumn.toml loop --corner slow``
     - 48.6 deg
     - 48.2 deg

The same droop deck in the sampler's own configuration
(``signoff sim signoff/sampler.toml droop --corner fast``) gives the same 1.08 mV. Droop
still misses the 1 mV stretch row by 0.08 mV. Settling is 3.4 ns slower and the largest
terminal voltage 18 mV higher than on the schematic. The likely cause is the wiring on the
boost nodes, several times the 1 fF that the schematic estimated for gate_h, but no run
was made to separate it.

Wiring capacitance
------------------

signoff reports 137.7 fF of wiring capacitance in the whole block (figure
sampler.wiring_fF). Summed over every coupling that Magic gives each net, the nodes that
matter are:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Schematic estimate (fF)
   * - gate_h, gate_r
     - 5.8, 5.8
     - 1
   * - top_h, top_r
     - 4.9, 5.0
     -
   * - bottom_h, bottom_r
     - 8.7, 8.9
     -
   * - VHOLD, VREF
     - 5.3, 6.0
     -
   * - trk
     - 7.4
     - 1
   * - hold
     - 9.7
     - 2
   * - hold_late, track_late
     - 12.3, 12.9
     - 2, 2

Of the 5.8 fF on gate_h, 1.8 fF goes to bottom_h and 1.0 fF to top_h, which move with the
gate while it is boosted, and 1.7 fF goes to VSS. Between VINT and VHOLD there is 0.29 fF,
most of it in the switch's own contact strips.

Planted fault
-------------

``tests/faults/hold_plate_open.patch`` leaves out the TopMetal1 strip from each switch's
via stack to its capacitor's top plate, a slip that leaves both plates floating from their
switches. It is rebuilt with ``make gds``, and signoff's LVS catches it.
