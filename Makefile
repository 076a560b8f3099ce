# budlna build and checks

IVERILOG ?= iverilog
SIGNOFF ?= signoff
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL = rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: all cosim top test signoff pending clean noise-table

all: cosim

# Build the co-simulated sequencer
cosim: build/sequencer.vvp

build/sequencer.vvp: $(RTL)
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -s sequencer_cosim -o $@ $(RTL)

# Run the whole circuit at the typical corner
top: cosim
	$(SIGNOFF) sim signoff/budlna.toml top --corner typical

# Run every check of every configuration
test: cosim
	bash tests/run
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

# Print the per-device noise split at typical and slow_hot
NOISE_CORNERS ?= typical slow_hot
noise-table: cosim
	@for corner in $(NOISE_CORNERS); do \
	  echo "== noise split at $$corner (schematic)"; \
	  $(SIGNOFF) sim signoff/budlna.toml noise --corner $$corner | head -n 1 || exit 1; \
	  python3 tools/noise_table.py build/signoff/budlna.sim.noise/spec/noise/$$corner/noise_split.raw || exit 1; \
	done

# Check the drawn core against the latch-up and wide-metal spacing rules
PYTHON_EXE ?= python3
LAYOUTS = $(sort build/layout/lna_input.gds build/layout/bias.gds $(wildcard build/layout/*.gds))

.PHONY: rules
rules:
	$(PYTHON_EXE) tools/rules.py $(LAYOUTS)

# Run each block's shortest bench at the crossing corners, outside CI
CROSSINGS ?= slow_cold_bcs fast_hot_bcs typical_wcs typical_bcs
CROSSING_BENCHES ?= sparam noise input_stage compression testmode bias_start

.PHONY: crossings
crossings: cosim
	python3 tools/crossings.py --corners $(CROSSINGS) --benches $(CROSSING_BENCHES)
