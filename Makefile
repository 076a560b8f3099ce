# budlna build and checks

IVERILOG ?= iverilog
SIGNOFF ?= signoff
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL = rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: all cosim top test signoff pending clean noise-table

all: cosim extract

# Build the co-simulated sequencer
cosim: build/sequencer.vvp

build/sequencer.vvp: $(RTL)
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -s sequencer_cosim -o $@ $(RTL)

# Run the whole circuit at the typical corner
top: cosim extract
	$(SIGNOFF) sim signoff/budlna.toml top --corner typical

# Run every check of every configuration
# The tests simulate the extracted input stage, so extract comes first.
test: cosim extract
	bash tests/run
	$(MAKE) --no-print-directory rules
	$(MAKE) --no-print-directory signoff

signoff: cosim
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# Print what is not met or not built yet
pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

# Print each device group's term of F - 1 at typical and slow_hot
# (make noise-table NOISE_FLAGS=--schematic for the schematic of the core)
NOISE_CORNERS ?= typical slow_hot
NOISE_FLAGS ?=
noise-table: cosim extract
	@for corner in $(NOISE_CORNERS); do \
	  echo "== terms of F - 1 at $$corner ($(if $(NOISE_FLAGS),schematic,extracted core))"; \
	  $(SIGNOFF) sim signoff/budlna.toml noise --corner $$corner $(NOISE_FLAGS) | head -n 1 || exit 1; \
	  python3 tools/noise_table.py build/signoff/budlna.sim.noise/spec/noise/$$corner/noise_split.raw || exit 1; \
	done

# Check the drawn core against the latch-up and wide-metal spacing rules
PYTHON_EXE ?= python3
LAYOUTS = $(sort build/layout/lna_input.gds build/layout/bias.gds $(wildcard build/layout/*.gds))

.PHONY: rules
rules: layout
	$(PYTHON_EXE) tools/rules.py $(LAYOUTS)

# Draw the core from its netlists
KLAYOUT ?= klayout
CORE = lna_input bias

.PHONY: layout
layout: $(CORE:%=build/layout/%.gds)

build/layout/%.gds: layout/core.py circuits/%.sp
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -rd cell=$* -rd output=$@ -r layout/core.py

# Build the drawn core before signoff judges it
signoff: layout

# Extract the drawn core and merge its fingers for simulation
# Magic writes each gate finger as a device of its own, which makes the
# transient benches several times slower. The fingers of a device are joined
# into one instance with m, which simulates the same as the fingers apart.
.PHONY: extract
extract: layout
	$(SIGNOFF) extract layout/extract.toml $(CORE)
	@for cell in $(CORE); do \
	  python3 tools/merge_fingers.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice circuits/$$cell.sp || exit 1; \
	done

signoff: extract

# Run each block's shortest bench at the crossing corners, outside CI
CROSSINGS ?= slow_cold_bcs fast_hot_bcs typical_wcs typical_bcs
CROSSING_BENCHES ?= sparam noise input_stage compression testmode bias_start

.PHONY: crossings
crossings: cosim extract
	python3 tools/crossings.py --corners $(CROSSINGS) --benches $(CROSSING_BENCHES)

# Print gm of the signal devices at the CI and crossing corners, outside CI
.PHONY: gm-table
gm-table: cosim
	python3 tools/gm_table.py

# Draw the datasheet plots in doc/plots from their own runs
# The detector plot needs build/model/detector_curve.csv from make model-detector.
PLOTS ?= sparam noise compression detector core

.PHONY: plots
plots: cosim extract
	python3 tools/plots.py --klayout-python $(PYTHON_EXE) $(PLOTS)

# Regenerate the model's typical parameters from the block runs
.PHONY: model-params model-linearity model-detector
model-params: cosim extract
	$(SIGNOFF) sim signoff/budlna.toml model --corner typical
	cp build/signoff/budlna.sim.model/spec/model/typical/budlna.params model/typical.params

# Model records too long for CI, each corner's block runs first
# (make model-linearity MODEL_CORNERS=typical for one corner)
MODEL_CORNERS ?= typical slow_cold slow_hot fast_cold
model-linearity: cosim extract
	python3 model/records.py linearity --corners $(MODEL_CORNERS)

model-detector: cosim extract
	python3 model/records.py detector --corners $(MODEL_CORNERS)

# Print the wiring capacitance and resistance of the input stage's RF nets
.PHONY: wiring wiring-cost
wiring: extract
	$(PYTHON_EXE) tools/wiring.py --json build/wiring/figures.json

# Run sparam and noise at typical with the drawn wiring resistance, and without
wiring-cost: cosim wiring
	python3 tools/wiring_cost.py --corner typical
