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
clean clone of commit 3e95a44 with an empty HOME (`make test`, 1551 s of wall time on 8
cores), which ended in SIGNOFF OPEN for each configuration. The clean-clone run of commit
0473feb, before the pixel and power-up benches were shortened, gave the same figures to
the digits shown, except pixel linearity at fast (1.22; doc/pixel-linearity.rst).

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| column-sum error after calibration and one gain (sum_typ, sum) | at most 5 %FS | 1.18 | 1.08 | 1.57 | met |
| fitted gain (printed) | | 83.3% | 74.1% | 93.9% | |
| supply current, readout frame | at most 80 uA | 60.0 | | | met |
| offset before trim, 40 seeds (printed) | | | 27.2 to 28.4 %FS | | |
| offset inside the trim range, 40 seeds | 38 of 40 | | 40 of 40 | | met |
| residual offset within 2% FS, 40 seeds | 38 of 40 | | 40 of 40 (-1.10 to +0.93 %FS) | | met |
| residual offset within 1% FS (stretch) | 38 of 40 | | 39 of 40 | | met |
| hold settling to 0.5% of a 0.5 V step | at most 40 ns | | 31.96 | | met, integrator and sampler extracted |
| hold droop over 2 us | at most 3 mV (stretch 1) | | | 0.918 | met, sampler extracted; stands in for sampler:spec:droop |
| largest Vgs, Vgd or Vds while boosting | at most 1.32 V | | | 1.289 | met, sampler extracted |
| largest gate-to-bulk while boosting (printed) | | | | 1.78 V | |
| integrator loop phase margin, worse phase | at least 45 deg | 66.6 | 62.6 | 74.2 | met, integrator and sampler extracted; stands in for integrator:spec:stability |
| calibration with four 6 uS weights ends in range (own row) | CAL_ERR low | code 43 (63.6 %FS before trim) | code 47 (38.3 %FS) | code 40 (107.0 %FS) | met |
| pixel linearity, four pixels at the worst point (own row) | at most 2.5 %FS | 1.46 | 1.95 | 1.21 | met |
| power-up: code of a CAL 2 us after the supplies against a CAL on a settled column (own row) | within 1 LSB | | 0 | 0 | met |
| model against transistors | at most 2 %FS | | | | not built |
| logic bench, reset test, flow | | | | | not built |

The own rows (range_max_weights, pixel_linearity, powerup) are the project's, not the
specification's. The figures that stand in for the two rows with a 'tool:' reason in
`signoff/pending` are in the table: signoff holds a row to the schematic while any cell of
its bench has no layout, and the loop and droop benches keep their real, undrawn loads.

Both drawn blocks pass the kit's DRC with zero errors and match in LVS (signoff/integrator.toml,
signoff/sampler.toml, same run):

| block | area (signoff's figure) | matching |
|---|---|---|
| integrator | 16118 um² (96.6 x 166.9 um) | Cf as 16 cap_cmim units in a 4 x 4 array, input pair in a common centroid |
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

Known limit. With the 8u/0.5u multiplier a read sits 0.44 to 0.50 %FS below the
calibration's residual frame at slow, over the 0.2% that the error budget gives
feedthrough, because COL is still settling when PRST is released in back-to-back
calibration frames (doc/failures/pixel-release-coupling.rst). It stays inside the
column-sum error of the row sum.

### Faults planted by CI

| fault | patch | what it plants | caught by |
|---|---|---|---|
| pixel_multiplier_narrow | tests/faults/pixel_multiplier_narrow.patch | the pixel's multiplier at 2u of width instead of 8u | pixel_linearity (models configuration) |
| hold_plate_open | tests/faults/hold_plate_open.patch | the TopMetal1 strip from each switch up to its capacitor's top plate left out of the sampler's layout script (`build = "make gds"`) | LVS of the sampler |

Both were caught in the run above. The circuit fault that must move a figure of the model
and the logic fault stand in `signoff/pending` until the model and the logic bench exist.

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

In the CI run above the spec check of the models configuration took 1438 s of wall time, its
faults check 21 s, and the whole of `.ci/run` 1551 s, on 8 cores. Each ngspice run is
single-threaded. The table gives each run's time from its run folder's file times in that
CI run. The cal, power-up and short runs ran at most eight side by side, so their times are
close to CPU time. The column bench's twelve runs started together beside the first cal
seeds, so their 7.8 to 8.5 minutes there are wall time; one of them (tt, pattern 1), rerun
alone from the same deck under /usr/bin/time, took 196 s of CPU time. The machine's speed
varies from run to run: the cal seeds that ran without the column beside them took 2.6 to
3.5 minutes here and 2.1 to 2.6 minutes in the CI run of 0473feb.

| bench | runs in CI | time of one run | CPU time in all |
|---|---|---|---|
| column | 12 (4 patterns at 3 corners) | 3.3 min CPU (tt, alone) | about 40 min |
| cal | 40 seeds at slow, and range_max_weights at 3 corners | 2.6 to 3.5 min | about 130 min |
| powerup | 4 (early and late CAL at slow and fast) | 3.4 to 3.9 min | 14.5 min |
| pixel | 3 | 0.3 to 0.4 min | 1.1 min |
| loop | 3, and 3 more in the integrator's configuration | 1.0 to 1.5 min | about 7 min |
| settle, stress, droop | 1 each, droop again in the sampler's configuration | 1.7, 1.0, 0.4 min | 3.5 min |
| fault pixel_multiplier_narrow | the pixel bench at 3 corners | under 0.4 min | 1 min |

The runs of the own rows start after those of the specification's rows, in the order of
the rows; in this run the last of them, the power-up and range_max_weights runs, ended the
spec check 24 minutes after it began. Until commit 0473feb the power-up bench was one run
of 33.5 us with two CALs, which took 5.6 to 6.3 minutes at the end of CI, and the pixel
bench solved each point as an operating point of its own (doc/power-up.rst,
doc/pixel-linearity.rst).

The column, cal and power-up decks set `.option reltol=1e-3` over the configuration's
1e-4; doc/simulator-settings.rst compares every figure that they feed at both settings
(largest change 0.022 %FS, under a tenth of each margin).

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

A frame is 15 cycles of the 10 MHz clock. In the first cycle PRST holds the photodiodes at
VRST while SEL rises, in the second PRST is released, and the next 13 are the integrator
frame: precharge of Cf, unity-gain reset, nine cycles of integration, one of track and one
in which the comparator decides. SEL stays high from the pixel reset cycle to the end of the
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
| `make cal`, `make mc SEEDS=40` | one calibration at slow with nominal devices, or under mismatch |
| `make blocks` | the integ, comp and dac benches at every corner and under mismatch |
| `make crossings` | the shortest benches at the crossings of the ranges |
| `make plots` | the waveform plot from the last `make typ` (needs matplotlib and numpy) |

The fit bench writes each corner's fitted parameters to its run folder
(build/signoff/cedmaccolumn.sim.fit/spec/fit/CORNER/column_model_params.txt), which is the
file that the model sweeps take.

Power-up. CAL must come at least 2 us after the supplies are up, with VCOL, VCOLP, VTOP,
VRST and IBIAS at their levels within 1 us of the supplies. The trim DAC's reference
(about 30 pF of sink gates) charges from the replica's current; the power-up bench ramps
every source and ends, at slow and fast, in the same code within one as a calibration on
a settled column, which stands for a CAL that comes late (row powerup, doc/power-up.rst).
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
| tools/ | the measurement module, the column and power-up benches' runners and the plot scripts |
| tests/ | unit tests of the measurement module, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (models, integrator, sampler), the locked limits and the pending list |
| doc/ | design review, layout and design notes, design failures met on the way (doc/failures/) |
