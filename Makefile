# cedmaccolumn: build, benches and sign-off

SIGNOFF ?= signoff
CONFIG := signoff/cedmaccolumn.toml
SEEDS ?= 40
PYTHON ?= python3
SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT is not set; the kit is read from $$PDK_ROOT/ihp-sg13g2)
endif
KLAYOUT ?= klayout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

RTL := rtl/trim_sar.sv rtl/trim_sar_cosim.sv
COSIM := build/rtl/trim_sar_cosim.vvp
WEIGHT := build/models/weight.osdi
JUNCTION := build/models/junction.osdi

# drawn blocks, each with layout/NAME.py and signoff/NAME.toml
DRAWN := sampler integrator
GDS := $(DRAWN:%=build/gds/%.gds)

.PHONY: all build typ cal mc blocks crossings test unit signoff plots layout-plots gds pex model clean

all: build

build: $(COSIM) $(WEIGHT) $(JUNCTION) $(GDS)

$(COSIM): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

build/models/%.osdi: bench/models/%.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# layouts from their KLayout scripts and the kit's PCells
gds: $(GDS)

build/gds/%.gds: layout/%.py layout/drawing.py
	@mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd output=$@ -r $<

# Magic's extraction and match, into build/extracted/NAME.spice
pex: $(GDS)
	@set -e; for block in $(DRAWN); do $(SIGNOFF) extract signoff/$$block.toml $$block; done

# whole column at 1.2 V and 27 C on the four patterns
typ: build
	$(SIGNOFF) sim $(CONFIG) column --corner tt

# power-up calibration of the dark column, slow corner, nominal devices
cal: build
	$(SIGNOFF) sim $(CONFIG) cal --corner slow --samples 0 --at maxweights=0 --at weightsigma=0

# calibration under mismatch, fixed seeds, JOBS runs at once; each corner keeps its own folder
CORNER ?= slow
JOBS ?= 4
mc: build
	$(SIGNOFF) sim $(CONFIG) cal --corner $(CORNER) --samples $(SEEDS) -j $(JOBS) --out build/signoff/mc-$(CORNER)

# benches that no row uses, at every corner and under mismatch; figures in build/blocks.log
blocks: build
	@mkdir -p build; set -o pipefail; { \
		$(SIGNOFF) sim $(CONFIG) integ --corner tt,slow,fast && \
		$(SIGNOFF) sim $(CONFIG) comp --corner tt,slow,fast && \
		$(SIGNOFF) sim $(CONFIG) comp --corner tt,slow,fast --samples 20 && \
		$(SIGNOFF) sim $(CONFIG) dac --corner tt,slow,fast && \
		$(SIGNOFF) sim $(CONFIG) dac --corner tt,slow,fast --samples 8; \
	} 2>&1 | tee build/blocks.log

# each block's shortest bench at the crossings of the ranges; figures in build/crossings.log
CROSSINGS := slow,ff_hot_low,ss_hot,ss_bcs,ff_wcs
CROSSING_BENCHES := loop settle droop stress pixel dac
crossings: build
	@mkdir -p build; set -o pipefail; { \
		for bench in $(CROSSING_BENCHES); do \
			$(SIGNOFF) sim bench/crossings.toml $$bench --corner $(CROSSINGS) || exit 1; \
		done; \
	} 2>&1 | tee build/crossings.log

unit:
	$(PYTHON) -m unittest discover -s tests -p "test_*.py" -v

signoff: build
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "== $$config"; $(SIGNOFF) run $$config; done

test: unit signoff

# waveforms of pattern 1 from the last make typ; needs matplotlib and numpy
PLOT_PYTHON ?= python3
plots:
	$(PLOT_PYTHON) tools/plot_column.py build/signoff/cedmaccolumn.sim.column/spec/column/tt/pattern1 \
		build/signoff/cedmaccolumn.sim.column/spice doc/plots/column_tt_pattern1.png \
		--title "column bench, pattern 1, tt, schematic (tools/plot_column.py)"

# pictures of the drawn blocks, 1000 pixels wide unless given here
PLOT_WIDTH_integrator := 700
layout-plots: $(GDS)
	@set -e; $(foreach block,$(DRAWN), \
		KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd gds=build/gds/$(block).gds \
			-rd png=doc/plots/$(block)_layout.png -rd width=$(or $(PLOT_WIDTH_$(block)),1000) \
			-r tools/layout_png.py;)

# stepped weights of the model bench's transistor column
build: build/models/weight_step.osdi

# real-number model against the short transistor column, typical corner
model: build
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# the model's block runs and fit at every corner
.PHONY: fit
fit: build
	$(SIGNOFF) sim $(CONFIG) fit --corner tt,slow,fast

clean:
	rm -rf build

# trim_sar through the OpenROAD flow, 2 cores, in build/flow; prints the flow bench's figures
.PHONY: flow
flow:
	rm -rf build/flow
	FLOW_CORES=2 bash tools/flow.sh build/flow

# small-signal noise of the integrator and the estimate of one read, at every corner
.PHONY: noise
noise: build
	$(SIGNOFF) sim $(CONFIG) noise --corner tt,slow,fast

# shift of a dark read for 5 mV steps of VDD and VDDD at three instants of its frame
.PHONY: psr
psr: build
	$(SIGNOFF) sim $(CONFIG) psr --corner tt,slow,fast -j 3 --out build/signoff/psr

# datasheet plots from a finished signoff run folder (the one that holds spec/); needs matplotlib and numpy
RUN ?= build/signoff/cedmaccolumn
.PHONY: datasheet-plots
datasheet-plots:
	$(PLOT_PYTHON) tools/plot_sums.py $(RUN) doc/plots/column_sums.png
	$(PLOT_PYTHON) tools/plot_linearity.py $(RUN) doc/plots/pixel_linearity.png
	$(PLOT_PYTHON) tools/plot_residuals.py $(RUN) doc/plots/residual_offsets.png
	$(PLOT_PYTHON) tools/plot_settle.py $(RUN) doc/plots/hold_settling.png
	$(PLOT_PYTHON) tools/plot_loop.py $(RUN) doc/plots/loop_gain.png

# Logic bench of the trim search in Icarus, as the logic row runs it, into build/logic
.PHONY: logic-bench model-linearity model-calsweep timing-plot
logic-bench:
	$(PYTHON) tools/logic_bench.py

# Model sweeps for the datasheet, one run for each parameter file in MODEL_PARAMS ('design'
# for the model's own values); tables and summaries in build/model-sweeps
MODEL_PARAMS ?= design
model-linearity model-calsweep: model-%:
	@set -e; for params in $(MODEL_PARAMS); do $(PYTHON) tools/model_sweep.py $* $$params; done

# frame timing diagram from an Icarus run of the column model; needs matplotlib
TIMING_VCD := build/logic/frame_timing.vcd
timing-plot:
	@mkdir -p build/logic
	: > build/logic/column_model_params.svh
	iverilog -g2012 -I build/logic -I bench/logic -o build/logic/frame_timing.vvp \
		rtl/trim_sar.sv rtl/column_model.sv bench/logic/frame_timing_tb.sv
	cd build/logic && vvp -n frame_timing.vvp +vcd=frame_timing.vcd
	$(PLOT_PYTHON) tools/plot_timing.py $(TIMING_VCD) doc/plots/frame_timing.png

# the datasheet's table of rows from a finished `make signoff` (RUN_ROOT holds a folder a
# configuration); RUN_NAME says which run that was, and SCHEMATIC_RUN, SCHEMATIC_NAME add a
# `signoff sim --schematic` run folder. Each table's netlist is read from its run.
RUN_ROOT ?= build/signoff
RUN_NAME ?= signoff run of commit $(shell git rev-parse --short HEAD)
.PHONY: datasheet
datasheet:
	$(PYTHON) tools/datasheet.py doc/datasheet.md --areas $(RUN_ROOT) \
		--set "$(RUN_NAME), models configuration=$(RUN_ROOT)/cedmaccolumn" \
		--set "$(RUN_NAME), integrator's configuration (kind analog)=$(RUN_ROOT)/integrator" \
		--set "$(RUN_NAME), sampler's configuration (kind analog)=$(RUN_ROOT)/sampler" \
		$(if $(SCHEMATIC_RUN),--set "$(SCHEMATIC_NAME)=$(SCHEMATIC_RUN)")
