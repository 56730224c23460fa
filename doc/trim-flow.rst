Trim logic through the OpenROAD flow
====================================

The trim search (``rtl/trim_sar.sv``) is taken from RTL to a routed block by the stock
OpenROAD-flow-scripts on ihp-sg13g2, with sg13g2_stdcell. ``tools/flow.sh`` runs the flow
in a folder of its own, then runs OpenSTA once at each corner on the final database and
reads the flow's reports. The flow bench of the models configuration calls it, and
``make flow`` runs it alone in build/flow.

Settings
--------

The design configuration is ``flow/config.mk`` and the constraints ``flow/trim_sar.sdc``.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - setting
     - value
   * - clock
     - clk at 10 MHz (100 ns), 0.2 ns setup and 0.05 ns hold uncertainty
   * - derate
     - 5% on every cell and net delay, early and late, in the SDC, so the flow repairs
       against it too
   * - corners
     - CORNERS = slow fast: sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C
   * - I/O budgets
     - inputs 30 ns late and 0 ns early, outputs 20 ns and 0 ns, counted from the clock
       tree's mean arrival (``at_mean_arrival`` from signoff's sdc.tcl); inputs driven by
       sg13g2_buf_1 and outputs loaded with 10 fF, as in ``ip/trim_sar_io.spice``
   * - repair
     - timing repaired once after the clock tree, with the SDC read again there
       (``flow/post_cts.tcl``); hold margin 0.25 ns, setup margin 0.5 ns
   * - clock tree
     - clusters of 8 at most, buffers every 100 um
   * - floorplan
     - 35% utilisation, placement density 0.60
   * - routing
     - Metal2 to Metal5 on the cells' 0.48 x 0.42 um grid, layer adjustment 0.3
   * - fillers
     - sg13g2_fill_1 and sg13g2_fill_2 only
   * - seed
     - OR_SEED = 7 for the detailed router; the other steps are deterministic
   * - cores
     - NUM_CORES = 2

The inputs CAL, EXP and RD pass through two-stage synchronisers and RST_N is an
asynchronous reset, but all of them come from logic on the same clock, so each keeps a
budget rather than a false path.

Figures
-------

``flow/sta.tcl`` reads 6_final.odb with one Liberty corner, extracts the routed wiring with
the platform's OpenRCX rules, scales it by 1.1 at slow and 0.9 at fast, reads the SDC and
reports the worst slack over all path groups, including recovery and removal of the reset.
``tools/measure.py flow`` adds the detailed router's violations (5_route_drc.rpt, checked
against the router's last count in its log) and the antenna nets of the last check after
routing.

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - limit
     - value
   * - flow.violations
     - flow_violations
     - at most 0
     - 0
   * - flow.setup_slack_ns (slow, derated)
     - flow_setup
     - at least 0
     - 66.95 ns
   * - flow.hold_slack_ns (fast, derated)
     - flow_hold
     - at least 0
     - 0.214 ns

These come from the flow bench of the CI run of commit 2106e98 on a clean clone, which
reran the flow after the release of PRST moved to cycle 2 and RD was taken in any cycle of
an exposure (``make flow`` on commit 73e89d0 gave the same). Before that change, commit
fd2ed2f gave 66.62 and 0.186 ns. The worst
setup path runs from OVER, after its 30 ns input budget, into the trim register. The worst
hold path is the feedback of a search register onto itself (result[5]) at fast, and the
reset's removal check has 0.314 ns. The block holds 260 cells after synthesis and
5429 um² of cells after repair (47% of the core), including 57 hold buffers.
The cell counts are from commit fd2ed2f. In the CI run the bench ran OpenROAD on one core
and its tools took 54 s of CPU time (tools/cpu_watch.py).

Supply current of the logic
---------------------------

In the column benches trim_sar runs in Icarus through d_cosim and draws no current, so the
supply row sees only the sg13g2 buffers of ``ip/trim_sar_io.spice`` on VDDD. The flow bench
therefore also prints an estimate of the routed block's own current, flow.logic_current_ua
(no row). ``flow/power.tcl`` reads 6_final.odb with the kit's typical Liberty
(sg13g2_stdcell_typ_1p20V_25C), extracts the routed wiring at nominal RC, reads the SDC and
runs OpenSTA's ``report_power``. ``tools/measure.py flow`` divides the total by the Liberty's
nominal voltage (1.2 V).

OpenSTA gives the clock two transitions per cycle. Every other input is given 0.133
transitions per cycle, which is EXP and RD in back-to-back reads (two transitions in a
15-cycle frame), and OpenSTA carries that through the gates and registers. The figure is
therefore an estimate from activities, not a simulation of the netlist.

.. list-table::
   :header-rows: 1

   * - input activity (per cycle)
     - power
     - current at 1.2 V
   * - 0, the clock alone
     - 28.9 uW
     - 24.1 uA
   * - 0.05
     - 50.3 uW
     - 41.9 uA
   * - 0.133, as the flow bench sets it
     - 51.6 uW
     - 43.0 uA
   * - 0.2
     - 53.4 uW
     - 44.5 uA

These come from the database of one ``make flow`` run with this power step, made on top of
commit 62fa19c (trim_sar and the flow settings as in 044fead), with ``flow/power.tcl`` run
again on that database for each activity. That run printed 44.5 uA with the power step's first setting of 0.2. The clock
alone costs 24 uA, mostly the clock pins of the 44 registers (22.8 uW) and the clock tree
(6.1 uW), so the estimate is not much lower for quieter inputs. ``make flow`` took 82 s of
wall time and 100 s of CPU time with other work on the machine.
