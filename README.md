# cedmaccolumn

cedmaccolumn is a self-calibrating readout column for an in-sensor multiply-and-accumulate
image sensor on IHP SG13G2. Four current-mode pixels each multiply a photodiode drop by a
stored weight conductance, the column line sums their currents, and a folded-cascode
integrator integrates the sum for 1 us. A bootstrapped track-and-hold passes the result to
the chip's first CNN layer. At power-up a successive-approximation search trims a 6-bit
current DAC on the column line, so that a dark column reads zero.

```
 VDD ──┬──────────┬──────────┬──────────┐
      [G1]       [G2]       [G3]       [G4]        weights (bench models)
 PD1─┤pixel    PD2─┤pixel   PD3─┤pixel  PD4─┤pixel  photodiodes (bench models)
       └──────────┴─────┬────┴──────────┘
                        COL (held at VCOL)
   trimdac (sinks) ─────┤            ┌──── Cf 10.56 pF ────┐
   replica of a pixel   └────────────┤ folded-cascode OTA  ├── VINT ── sampler ─┬── VHOLD
                              VCOL ──┤                     │      (bootstrapped) │
                                     └─────────────────────┘      VTOP ─────────┼── VREF
                                                                                │
      TRIM[5:0] ◄── trim_sar (SystemVerilog) ◄── StrongARM comparator ◄────────┘
```

Everything is a hand-written SPICE subcircuit on sg13_lv devices, cap_cmim and rppd, one
block a file under `ip/`. The trim search is synthesisable SystemVerilog under `rtl/`,
simulated inside ngspice through d_cosim and Icarus Verilog, and its outputs reach the
analog blocks through sg13g2 standard-cell buffers.

## Results

The integrator and the sampler are drawn (`layout/`) and extracted with their wiring
capacitance; the pixels, trim DAC and comparator are schematics with junction areas and
estimated wire loads. Every bench that holds the integrator or the sampler simulates their
extracted netlists. signoff labels these rows "on the schematic", because it calls a run
schematic while any cell of it is undrawn. The figures come from one run of `.ci/run` on a
clean clone of commit 5bee859 with an empty HOME (`make test`, 1834 s of wall time on 8
cores). It ended in SIGNOFF PASS for signoff/cedmaccolumn.toml and in SIGNOFF OPEN for the
integrator's and sampler's configurations, whose one row each stands in signoff/pending
until the blocks of their benches are drawn (below). The datasheet, doc/datasheet.md,
tables every row from that run's values.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| column-sum error after calibration and one gain (sum_typ, sum) | at most 5 %FS | 0.85 | 0.49 | 1.43 | met |
| fitted gain (printed) | | 84.7% | 74.7% | 94.1% | |
| supply current, readout frame (trim_sar's own current left out, see Open) | at most 80 uA | 60.1 | | | met as simulated |
| offset before trim, 40 seeds (printed) | | | 27.3 to 28.6 %FS | | |
| offset inside the trim range, 40 seeds | 38 of 40 | | 40 of 40 | | met |
| residual offset within 2% FS, 40 seeds | 38 of 40 | | 40 of 40 (-0.63 to +1.13 %FS) | | met |
| residual offset within 1% FS (stretch) | 38 of 40 | | 39 of 40 | | met |
| hold settling to 0.5% of a 0.5 V step | at most 40 ns | | 31.96 | | met |
| hold droop over 2 us | at most 3 mV (stretch 1) | | | 0.918 | met; stands in for sampler:spec:droop |
| largest Vgs, Vgd or Vds while boosting | at most 1.32 V | | | 1.289 | met |
| largest gate-to-bulk while boosting (printed) | | | | 1.78 V | |
| integrator loop phase margin, worse phase | at least 45 deg | 66.7 | 62.7 | 74.3 | met; stands in for integrator:spec:stability |
| model against transistors, largest difference of the four reads | at most 2 %FS | 0.18 | 0.72 | 0.13 | met (model in Icarus against the transistor column) |
| logic bench failures; unknown outputs after reset | 0; 0 | 0; 0 | | | met (Icarus) |
| routing and antenna violations; setup slack at slow; hold slack at fast, 5% derate | 0; 0 ns; 0 ns | 0; 66.95 ns; 0.214 ns | | | met (routed trim_sar) |
| calibration with four 6 uS weights ends in range (own row) | CAL_ERR low | code 43 | code 46 | code 40 | met |
| achieved photodiode drops against the patterns', worst of sixteen (own row) | at most 2 % | 0.34 | 1.05 | 0.75 | met |
| dark read after a pattern's read against its calibration's residual frame (own row) | at most 0.2 %FS | 0.065 | 0.033 | 0.039 | met |
| residual offset, pattern 2 weights, nominal devices (own row, printed) | | -0.18 %FS | +0.32 %FS | -1.23 %FS | |
| pixel linearity, four pixels at the worst point (own row) | at most 2.5 %FS | 1.46 | 1.95 | 1.21 | met |
| power-up: code of a CAL 2 us after the supplies against a second CAL on the settled column (own row) | within 1 LSB | | 0 | 0 | met |
| trim DAC's worst DNL, nominal devices, from the fit (own row) | at most 0.25 LSB | 0.0005 | 0.0014 | 0.0013 | met |
| fitted Cf against sixteen cap_cmim units (own row) | 0 to 1.5% | 0.78 | 0.71 | 0.87 | met |

The own rows are the project's, not the specification's. The model, logic and flow rows are
judged at tt only in name: the model bench runs at every corner, the logic runs in Icarus at
no corner, and the flow judges its own slow and fast Liberty corners.

The column bench takes each photodiode drop over the integration window and sets each
photocurrent from the PD node's capacitance measured at the corner, so the patterns are
driven to within 1.05 % of their products (doc/failures/column-drops.rst). trim_sar
releases PRST at the start of cycle 2, which keeps the read's shift against its calibration
within 0.07 %FS (doc/failures/pixel-release-coupling.rst).

### Open

signoff/pending holds three rows.

- integrator:spec:stability and sampler:spec:droop. signoff judges a row on the layout only
  when every cell of its bench is drawn, and the loop and droop benches keep their real
  loads (pixels, trim DAC, comparator), which are schematics until they are drawn. The
  rows are met on the extracted integrator and sampler with those schematic loads (the
  figures above), and both blocks pass DRC and LVS.
- supply_with_logic. The supply row counts VDDD only through the standard-cell buffers,
  because trim_sar runs in Icarus through d_cosim and draws no current in ngspice. The flow
  bench's OpenSTA estimate of the routed trim_sar at tt and 10 MHz is 43.0 uA (24 uA with the
  clock alone), which would take the column to about 103 uA against the specification's
  80 uA. The clock pins of its 44 registers and the clock tree take most of it. No fix has
  been tried yet (doc/failures/logic-supply-current.rst).

Both drawn blocks pass the kit's DRC deck with zero errors and match in LVS
(signoff/integrator.toml, signoff/sampler.toml, same run). That deck, as signoff runs it,
does not flag a notch beside a wide Metal5 plate (rules M5.e and M5.f) or an N+ active that
is only in part out of a substrate tie's reach (LU.b). The integrator is drawn to these
rules, and they were measured apart, by a script run by hand and not in CI
(doc/layout-integrator.rst):

| block | area (signoff's figure) | matching |
|---|---|---|
| integrator | 16231 um² (96.6 x 168.0 um) | Cf as 16 cap_cmim units in a 4 x 4 array, input pair in a common centroid |
| sampler | 4458 um² (64.3 x 69.4 um) | signal and reference halves as mirror images, CH and the reference capacitor side by side |

![sampler layout](doc/plots/sampler_layout.png) ![integrator layout](doc/plots/integrator_layout.png)

The plots are drawn from the GDS by `tools/layout_png.py` (`make layout-plots`). How each
block is drawn, and what its extraction changed, is in doc/layout-integrator.rst and
doc/layout-sampler.rst.

The column bench reads each pattern after its own calibration. The plot below comes from
`tools/plot_column.py` on pattern 1 of `make typ` at commit 4a1f9a7 (all schematic, tt,
before the layouts): the nine calibration frames, the trim code settling at 30, the read
and the dark read.

![column bench, pattern 1, tt](doc/plots/column_tt_pattern1.png)

Known limits. The verify frame does not see a search bit that was kept wrongly; the logic
bench keeps that case as a listed miss (logic.known_misses = 1,
doc/failures/verify-misses-kept-bit.rst). A step of VDD after the release of PRST moves a
read by up to 0.23 %FS per mV, because the photodiodes float from the release on, so VDD
must hold within about 2 mV from the release to the end of TRACK (`make psr`,
doc/supply-and-corners.rst). At fast the LSB is 2.6 %FS, and 26 of 40 mismatch seeds
calibrate to within 1 %FS (`make mc CORNER=fast`, same note).

### The model, the logic and the flow

The real-number model, `rtl/column_model.sv`, runs the real trim_sar around the column's
equations, and every parameter is fitted at each corner from short block runs
(doc/model.rst). The model bench runs those block runs beside one transistor column (one
calibration with pattern 1's weights, then the four patterns read back to back with the
weights stepped by a bench model), runs the fitted model in Icarus through the same
sequence, and compares the reads with no gain in between. Both calibrations end at the same
code at every corner. The fit bench runs the same block runs and holds two fitted figures
against the design's own values. The logic bench (doc/logic-bench.rst) runs 234 checks of
trim_sar around the model and the reset test 801 resets, and the flow (doc/trim-flow.rst)
takes trim_sar through the stock OpenROAD flow with CORNERS = slow fast. The datasheet has
the model's linearity over the whole plane and its calibration over a sweep of dark
offsets, with a comparison at a few points against the transistors.

### Faults planted by CI

| fault | patch | what it plants | caught by |
|---|---|---|---|
| pixel_multiplier_narrow | tests/faults/pixel_multiplier_narrow.patch | the pixel's multiplier at 2u of width instead of 8u | pixel_linearity (2.42 to 3.47 %FS, missed at slow and one more corner) |
| dac_bit_short | tests/faults/dac_bit_short.patch | trim DAC bit 4 drawn with 15 units instead of 16 | fit_dac_dnl (1.019 to 1.026 LSB) |
| verify_sign_inverted | tests/faults/verify_sign_inverted.patch | the verify frame's check in trim_sar.sv with its sign inverted | logic_bench (79 failures) |
| hold_plate_open | tests/faults/hold_plate_open.patch | the TopMetal1 strip from each switch up to its capacitor's top plate left out of the sampler's layout script (`build = "make gds"`) | LVS of the sampler |

All four were caught in the run above (faults check of signoff/cedmaccolumn.toml, 3 of 3,
196 s; of signoff/sampler.toml, 1 of 1).

### Benches that no row uses

`make blocks` runs the integ, comp and dac benches at every corner, and comp and dac under
mismatch; its log is build/blocks.log. The figures below are from `make blocks` on commit
0473feb (integrator and sampler extracted, the rest schematic).

| bench | figure | tt | slow | fast |
|---|---|---|---|---|
| integ | gain error of a full-scale frame against Cf's nominal 10.56 pF | -0.78% | -9.69% | +10.04% |
| integ | dark frame; its change after a full-scale frame | 1.37 mV; 0.001 mV | 7.36 mV; 0.012 mV | 0.09 mV; 0.001 mV |
| integ | largest VINT in the over-trimmed frame; supply current | 0.823 V; 39.3 uA | 0.812 V; 35.4 uA | 0.829 V; 43.8 uA |
| comp | offset; decision time for 1 mV | 0 mV; 5.06 ns | 0 mV; 7.28 ns | 0 mV; 5.68 ns |
| comp | supply current at one decision per 1.5 us (+1 mV after -20 mV) | 0.176 uA | 0.148 uA | 0.294 uA |
| comp | offset under mismatch, 20 seeds (range; sigma) | -2.50 to +3.25 mV; 1.43 mV | -2.75 to +3.25 mV; 1.51 mV | -2.50 to +3.50 mV; 1.43 mV |
| comp | decision time under mismatch, 20 seeds | 4.96 to 5.16 ns | 7.07 to 7.49 ns | 5.55 to 5.81 ns |
| dac | LSB; full range | 79.0 nA; 5.02 uA | 49.1 nA; 3.11 uA | 128.4 nA; 8.16 uA |
| dac | half-LSB sink, in LSB | 0.515 | 0.464 | 0.548 |
| dac | worst DNL; worst INL, nominal devices | 0.0005; 0.0010 LSB | 0.0014; 0.0014 LSB | 0.0013; 0.0046 LSB |
| dac | worst DNL; worst INL under mismatch, 8 seeds | 0.21; 0.12 LSB | 0.26; 0.15 LSB | 0.15; 0.09 LSB |

The comparator's offset steps are 0.25 mV, so an offset of 0 means within 0.125 mV. The
corners put Cf at its worst-case (slow) and best-case (fast) value, so most of the
integrator's gain error there is Cf's; the gain fit of the row sum takes it out. The make
target took about 12 minutes of wall time on 8 cores. The comparator bench's mismatch runs
converge only with the operating-point guesses described in
doc/failures/comp-bench-convergence.rst.

### Crossings

`make crossings` runs the loop, settle, droop, stress, pixel and dac benches at slow and at
four crossings of the ranges (ff at 1.08 V and 85 C, ss at 85 C, ss with bcs passives, ff
with wcs passives). On commit 0825462 (integrator and sampler extracted) nothing missed a
limit: phase margin 61.4 deg or more, settling 32.0 ns or less, droop 0.77 mV or less,
stress 1.284 V or less, pixel linearity 1.95 %FS or less. The integrator's loop gain at
1 kHz falls to 49 dB at 1.08 V and 85 C, under its own 60 dB aim; doc/crossings.rst has
every figure and what that costs.

### CPU time

The CI run above took 1834 s of wall time on 8 cores, over the aim of 30 minutes: 1537 s
for the spec check of the models configuration, 196 s for its faults check, and the rest
for the unit tests, the build and the two drawn blocks' configurations. `/usr/bin/time`
gave 208 minutes of user CPU time for the whole of `.ci/run` (182 in the run of 2106e98),
against an aim of 150. The flow bench, which nothing since 2106e98 touches, took 69.5 s of
CPU against 54 s in the run of 2106e98. An earlier CI run of the same layout on this machine
the same day, stopped in the loop bench, gave 49 s for the flow, 99.9 minutes for the cal
bench and 14.9 for the model bench. So much of the rise is the machine's speed in this run,
which this README does not measure further. CI starts
`tools/cpu_watch.py` beside `make test`. It reads every simulator and layout process from
/proc every 2 s, with its run folder and CPU time, and prints the table below, how many ran
at once, and the load, to the CI log. In this run 8 ran at once for the first 24 minutes
and never more, with a one-minute load average of 8.0 to 8.2. A command bench (column, model,
fit) runs its own ngspice runs one after the other, because signoff counts it as one run,
and the flow bench gives OpenROAD one core for the same reason.

| bench | runs in CI | CPU of one run | CPU in all |
|---|---|---|---|
| cal | 40 seeds at slow, and range_max_weights at 3 corners | 2.5 min | 109.3 min |
| column | 3 corners, each 4 photodiode charge runs and 4 pattern runs, one after the other | 3.4 min a pattern, 0.1 min a charge run | 42.5 min |
| model | 3 corners, each 6 block runs and the transistor column, then Icarus | 6.3 min a corner | 19.0 min |
| powerup | 1 run of 32.3 us at slow and fast | 5.4 and 6.5 min | 11.9 min |
| fit | 3 corners, each 6 block runs | 1.7 min a corner | 5.2 min |
| loop | 3, and 3 more in the integrator's configuration | 0.6 to 1.2 min | 5.5 min |
| settle, stress, droop, pixel | 1, 1, 2 (once in the sampler's configuration) and 3 | 1.8, 1.2, 0.3, 0.25 min | 4.3 min |
| flow | 1 (OpenROAD on one core, OpenSTA at slow, fast and typical) | 1.2 min | 1.2 min |
| logic | 1 (Icarus) | 3 s | 3 s |
| DRC, LVS, extraction | integrator and sampler | | 0.4 min |
| faults | fit at 3 corners, pixel at 3 corners, logic once | | 5.6 min |

That is 205 minutes in simulator and layout processes. The cal bench is more than half of
the total: its 43 runs of 14.45 us each simulate the extracted integrator, which Magic writes as 215 transistors,
one a finger, against 65 in the schematic. KLU in place of the default sparse solver saved 3 to 6 % of
a cal run at slow, with the same figures to six digits in that one run, and is not in use
there because a change of solver must first be compared on every row. The loop bench uses
KLU, compared on its row at every corner, because its 1 GH inductor stalls the sparse
solver's transient (doc/simulator-settings.rst). `set xtrtol=7` moved the
drops and codes (doc/simulator-settings.rst). The aim of 150 minutes is not met. The
watcher misses processes shorter than 2 s, such as Magic's extraction and Netgen's LVS.

The column, cal, power-up and model column decks set `.option reltol=1e-3` over the
configuration's 1e-4; doc/simulator-settings.rst compares every figure that they feed at
both settings (largest change 0.022 %FS, under a tenth of each margin). Giving trtol back
to 7 with the logic in the circuit (`set xtrtol=7`) would have halved these runs, but it
moved the photodiode drops by 2% and two trim codes, so it is not used.

## Ports

| port | dir | meaning |
|---|---|---|
| VDD, VSS | supply | analog and pixel supply, 1.08 to 1.32 V |
| VDDD | supply | logic supply, same voltage |
| IBIAS | in | 1.0 uA into the column from the chip's bias generator |
| VCOL | in | 0.35 V, the column line level |
| VCOLP | in | 0.35 V, precharge level for Cf, kept apart so that VCOL is not kicked |
| VTOP | in | 0.80 V, the integrator's start level |
| VRST | in | VDD - 0.50 V, pixel reset level |
| CLK, RST_N | in | 10 MHz clock, asynchronous reset |
| CAL | in | rising edge starts the power-up calibration |
| EXP | in | rising edge releases the pixels for exposure |
| RD | in | rising edge reads one frame |
| VHOLD, VREF | out | held result and its reference. The column result is VREF - VHOLD, 0.5 V for 5.28 uA over 1 us |
| TRIM[5:0] | out | trim code |
| CAL_DONE, CAL_ERR | out | end of calibration, dark offset outside the trim range |
| PD1 to PD4, S1 to S4 | pixel | photodiode and weight terminals of the four pixels |

VHOLD and VREF are sampled together through matched bootstrapped switches onto matched
capacitors, so the pedestal and the comparator's kickback are common to both. Read the
result as the difference, never against VTOP.

## Frames

A frame is 15 cycles of the 10 MHz clock. In the first two cycles PRST holds the
photodiodes at VRST while SEL rises, and PRST is released at the start of the third, which
is the first of the 13 cycles of the integrator frame: precharge of Cf, unity-gain reset,
nine cycles of integration, one of track and one in which the comparator decides. SEL
stays high from the pixel reset cycles to the end of the
read, so the multiplier's drain never moves while a photodiode floats. Calibration runs nine
dark frames: an offset frame at code 0, six search frames from the MSB down, a verify frame
at the final code plus one with the half-LSB sink on, and a residual frame at the final code
with the sink on, as a read uses it. A read is EXP (PRST released, exposure), then RD (one
frame with the final code and the half-LSB sink on).

## Using it

Two commands:

- `make typ` runs the whole column at the typical corner (tt, 1.2 V, 27 C): calibration and
  read of the four test patterns, the gain fit and the supply current.
- `make test` builds the logic, the bench models and the two layouts from source, runs the
  measurement module's tests, and runs `signoff run` on every configuration in `signoff/`.

The datasheet, doc/datasheet.md, gives the ports, modes, frame timing, the delay from the
supplies to CAL, every row with its figures over the corners, the main curves, the model's
sweeps, a noise estimate and the limits of use. Its table of rows is written by
`make datasheet` from a finished `make signoff`.

Other targets:

| target | what it does |
|---|---|
| `make model` | the model bench at tt: block runs, fit, the transistor column and the fitted model on the same sequence, model.agree_pct |
| `make fit` | the fit bench at every corner: fitted parameters against the design's values |
| `make logic-bench` | the self-checking bench of trim_sar around the model, and the reset test, in Icarus |
| `make flow` | trim_sar through the stock OpenROAD flow and OpenSTA at slow and fast, in build/flow |
| `make model-linearity MODEL_PARAMS="..."` | the model's linearity over the whole weight and drop plane, one run for each fitted parameter file |
| `make model-calsweep MODEL_PARAMS="..."` | the model's calibration over a sweep of dark offsets across and beyond the trim range |
| `make noise` | the noise bench at every corner (an estimate, doc/noise.rst) |
| `make datasheet` | the datasheet's table of rows from a finished `make signoff` (RUN_ROOT, RUN_NAME) |
| `make datasheet-plots RUN=...`, `make timing-plot` | the datasheet's curves from a run folder, and the frame timing diagram |
| `make gds` | draws build/gds/integrator.gds and build/gds/sampler.gds from the KLayout scripts |
| `make pex` | extracts both blocks with `signoff extract` |
| `make layout-plots` | redraws the two layout PNGs from the GDS |
| `make cal`, `make mc SEEDS=40` | one calibration at slow with nominal devices, or under mismatch (CORNER=tt or fast for another corner, JOBS runs at once) |
| `make psr` | the supply rejection bench at every corner: dark reads with 5 mV steps of VDD and VDDD at three instants of the frame |
| `make blocks` | the integ, comp and dac benches at every corner and under mismatch |
| `make crossings` | the shortest benches at the crossings of the ranges |
| `make plots` | the waveform plot from the last `make typ` (needs matplotlib and numpy) |

The fit bench writes each corner's fitted parameters to its run folder
(build/signoff/cedmaccolumn.sim.fit/spec/fit/CORNER/column_model_params.txt), which is the
file that the model sweeps take.

Power-up. CAL must come at least 2 us after the supplies are up, with VCOL, VCOLP, VTOP,
VRST and IBIAS at their levels within 1 us of the supplies. The trim DAC's reference
(about 30 pF of sink gates) charges from the replica's current; the power-up bench ramps
every source and ends, at slow and fast, in the same code within one as a second
calibration on the settled column, which stands for a CAL that comes late (row powerup,
doc/power-up.rst).
Delays down to 0.6 us gave the same code at slow; at fast only 2 us was run.

The comparator must only be clocked in calibration frames, because after a decision both
hold nodes sit 110 to 170 mV low until the next track.

## Tools

The project needs these, installed on the machine:

- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with XSPICE, d_cosim and OSDI, Icarus Verilog 13 (ivlng for d_cosim, and the
  model, logic bench and reset test), OpenVAF, Yosys with read_slang, OpenROAD with
  OpenSTA and OpenROAD-flow-scripts in $FLOW_HOME (the flow of trim_sar), KLayout 0.30 (the
  layout scripts and DRC), Magic and Netgen (extraction and LVS, through `signoff`),
  Python 3, and matplotlib for the plots.
- The IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | the five blocks, the column top and the logic interface |
| layout/ | the KLayout scripts of the integrator and the sampler, and their drawing primitives |
| rtl/ | the trim search, its d_cosim wrapper and the real-number model of the column |
| flow/ | the OpenROAD flow's design configuration, SDC and OpenSTA script for trim_sar |
| bench/ | ngspice benches, the weight and photodiode bench models; bench/logic/ the Icarus testbenches |
| tools/ | the measurement module, the runners of the column, model and fit benches, the datasheet generator, the CPU watch of CI and the plot scripts |
| tests/ | unit tests of the measurement module, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (models, integrator, sampler), the locked limits (also of the pixel, trim DAC and comparator, for their configurations to come) and the pending list |
| doc/ | design review, layout and design notes, design failures met on the way (doc/failures/) |
