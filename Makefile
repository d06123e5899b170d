# qualinea build, benches and tests

IVERILOG ?= iverilog
PYTHON   ?= python3
BUILD    := build
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out signoff/%.limits.toml,$(CONFIGS))

.PHONY: all setup rtl layout run test signoff pytest pending trim-sweep clean
all: rtl layout

# Python packages the measurements import
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# Sequencer for ngspice d_cosim
SEQUENCER_SOURCES := rtl/qualinea_seq.sv

rtl: $(BUILD)/qualinea_seq.vvp

$(BUILD)/qualinea_seq.vvp: $(SEQUENCER_SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s qualinea_seq -o $@ $(SEQUENCER_SOURCES)

$(BUILD):
	mkdir -p $@

# Matched core, drawn from the sizes in its netlist
layout: $(BUILD)/layout/qualinea_core.gds

$(BUILD)/layout/qualinea_core.gds: layout/core.py netlist/qualinea_core.spice
	$(PYTHON) layout/core.py $@

# Typical-corner benches
TT_BENCHES := twotone convergence replica_loop sparam wakeup shutdown compression noise

run: setup rtl layout
	signoff sim signoff/qualinea.toml $(TT_BENCHES) --corner tt --samples 0

# Sign-off, the open items and the measurement tests
test: setup rtl layout signoff pending pytest

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Eight trim codes at tt, outside CI
trim-sweep: setup rtl
	signoff sim signoff/qualinea.toml trim_sweep --corner tt

clean:
	rm -rf $(BUILD)
