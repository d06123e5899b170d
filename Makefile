# qualinea build, benches and tests

IVERILOG ?= iverilog
PYTHON   ?= python3
BUILD    := build
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out signoff/%.limits.toml,$(CONFIGS))

.PHONY: all setup rtl layout extract run test signoff pytest pending trim-sweep op crossings trim-track step-study clean touchstone model-corners plots phasor lobe
all: rtl layout extract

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

# Magic's extraction of the core, with its parallel fingers merged. The extraction holds
# capacitance only, so the main pair's source return (the Core wiring page,
# hand-calculated at 85 C) goes in as a resistor a side.
SOURCE_RETURN_OHM := 0.20

extract: $(BUILD)/extracted/qualinea_core_merged.spice

$(BUILD)/extracted/qualinea_core_merged.spice: $(BUILD)/layout/qualinea_core.gds layout/merge_fingers.py
	signoff extract -D core_netlist= signoff/qualinea_core.toml qualinea_core
	$(PYTHON) layout/merge_fingers.py --return-ohm $(SOURCE_RETURN_OHM) --return-gates gate_p,gate_n \
	  $(BUILD)/extracted/qualinea_core.spice $@

# Typical-corner benches
TT_BENCHES := twotone convergence replica_loop sparam wakeup wakeup_edge shutdown compression noise

run: setup rtl layout extract
	signoff sim signoff/qualinea.toml $(TT_BENCHES) --corner tt --samples 0

# Sign-off, the open items and the measurement tests
test: setup rtl layout extract signoff pending pytest

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout extract
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Eight trim codes at tt, outside CI
trim-sweep: setup rtl extract
	signoff sim signoff/qualinea.toml trim_sweep --corner tt

clean:
	rm -rf $(BUILD)

# Outside CI
# Each target below runs for minutes to hours, and the design notes cite the
# results that they write.

# Operating point and saturation margins at the corners and crossings
OP_SIM := signoff sim signoff/qualinea.toml op --schematic -j 1
OP_RUNS := tt ss_cold ff_hot ss_1v08_85c ff_1v32_m40c ff_1v08_85c ss_1v32_m40c

op: setup
	$(OP_SIM) --corner tt --out $(BUILD)/op/tt
	$(OP_SIM) --corner ss_cold --out $(BUILD)/op/ss_cold
	$(OP_SIM) --corner ff_hot --out $(BUILD)/op/ff_hot
	$(OP_SIM) --corner ss_cold --at vdd=1.08 --at temp=85 --out $(BUILD)/op/ss_1v08_85c
	$(OP_SIM) --corner ff_hot --at vdd=1.32 --at temp=-40 --out $(BUILD)/op/ff_1v32_m40c
	$(OP_SIM) --corner ff_hot --at vdd=1.08 --at temp=85 --out $(BUILD)/op/ff_1v08_85c
	$(OP_SIM) --corner ss_cold --at vdd=1.32 --at temp=-40 --out $(BUILD)/op/ss_1v32_m40c
	$(PYTHON) measure/op_table.py --out doc/operating_point.rst $(foreach run,$(OP_RUNS),$(run)=$(BUILD)/op/$(run))

# Shortest benches at the supply and temperature crossings and against worst and
# best passives. Run with make -j 2, one condition a core. A missed row makes
# signoff sim exit non-zero, so every condition goes on and the table marks the
# miss, while crossings_table.py fails on a run that signoff could not measure.
CROSSINGS_SIM := signoff sim --samples 0 -j 1
CROSSINGS_BENCHES := twotone sparam shutdown wakeup
CROSSINGS_RUNS := ss_1v08_85c ff_1v32_m40c ff_1v08_85c ss_1v32_m40c tt_wcs tt_bcs
crossings_ss_1v08_85c := signoff/qualinea.toml --corner ss_cold --at vdd=1.08 --at temp=85
crossings_ff_1v32_m40c := signoff/qualinea.toml --corner ff_hot --at vdd=1.32 --at temp=-40
crossings_ff_1v08_85c := signoff/qualinea.toml --corner ff_hot --at vdd=1.08 --at temp=85
crossings_ss_1v32_m40c := signoff/qualinea.toml --corner ss_cold --at vdd=1.32 --at temp=-40
crossings_tt_wcs := bench/passives.toml --corner tt_wcs --at vdd=1.2 --at temp=27
crossings_tt_bcs := bench/passives.toml --corner tt_bcs --at vdd=1.2 --at temp=27

crossings: $(addprefix crossings-,$(CROSSINGS_RUNS))
	$(PYTHON) measure/crossings_table.py --config signoff/qualinea.toml --out doc/crossings.rst $(foreach run,$(CROSSINGS_RUNS),$(run)=$(BUILD)/crossings/$(run))

$(addprefix crossings-,$(CROSSINGS_RUNS)): crossings-%: setup rtl extract
	-$(CROSSINGS_SIM) $(crossings_$*) $(CROSSINGS_BENCHES) --out $(BUILD)/crossings/$*

# Code that an unheld search picks at each corner and crossing
# Each corner's run also takes the crossing rows at that corner, so three runs
# cover the nine conditions. Run with make -j 3, one corner a core. A searched
# code away from the held one misses trim_agreement and makes signoff sim exit
# non-zero, so every corner goes on.
TRACK_SIM := signoff sim signoff/qualinea.toml twotone --samples 0 --at trim_search=1 -j 1
TRACK_RUNS := tt ss_cold ff_hot

trim-track: $(addprefix trim-track-,$(TRACK_RUNS))

$(addprefix trim-track-,$(TRACK_RUNS)): trim-track-%: setup rtl extract
	-$(TRACK_SIM) --corner $* --out $(BUILD)/trim_track/$*

# Two-tone IM3 against integration method and step, at tt
step-study: setup rtl extract
	signoff sim signoff/qualinea.toml step_study --corner tt --out $(BUILD)/step_study -j 1

# Touchstone files of the datasheet, from the sparam bench at each corner
TOUCHSTONE_CORNERS := tt ss_cold ff_hot

touchstone: setup rtl extract
	signoff sim signoff/qualinea.toml sparam --corner tt,ss_cold,ff_hot --samples 0 --out $(BUILD)/touchstone -j 3
	mkdir -p doc/sparam
	for corner in $(TOUCHSTONE_CORNERS); do \
	  { echo "! qualinea differential two-port at $$corner, 100 ohm ports, extracted core"; \
	    echo "! Generated by make touchstone (signoff sim signoff/qualinea.toml sparam) on commit $$(git rev-parse --short HEAD)"; \
	    cat $(BUILD)/touchstone/spec/sparam/$$corner/diff.s2p; } > doc/sparam/qualinea_$$corner.s2p; \
	done

# Model at each corner, for the datasheet's power and trim plots
model-corners: setup rtl extract
	signoff sim signoff/qualinea.toml model --corner tt,ss_cold,ff_hot --out $(BUILD)/model_corners -j 3

# Datasheet plots, from make touchstone and make model-corners
plots:
	mkdir -p $(BUILD)/plots
	$(IVERILOG) -g2012 -o $(BUILD)/plots/wakeup_trace.vvp tb/wakeup_trace_tb.sv rtl/qualinea_seq.sv model/qualinea_model.sv
	vvp -n $(BUILD)/plots/wakeup_trace.vvp +model_params=$(BUILD)/model_corners/spec/model/tt/model_params.txt +trace_out=$(BUILD)/plots/wakeup_trace.txt
	$(PYTHON) measure/datasheet_plots.py

# IM3 phasors of the main path and the auxiliary contribution at the corners and
# crossings, and mismatch samples at ff 1.08 V 85 C with the held code. Run with
# make -j 3 phasor, one simulation a job. A condition that fails goes on to the
# others, and phasor_table.py then fails on the run that it cannot read.
PHASOR_SIM := signoff sim signoff/qualinea.toml -j 1
PHASOR_RUNS := tt ss_cold ff_hot ss_1v08_85c ff_1v32_m40c ff_1v08_85c ss_1v32_m40c
phasor_tt := --corner tt
phasor_ss_cold := --corner ss_cold
phasor_ff_hot := --corner ff_hot
phasor_ss_1v08_85c := --corner ss_cold --at vdd=1.08 --at temp=85
phasor_ff_1v32_m40c := --corner ff_hot --at vdd=1.32 --at temp=-40
phasor_ff_1v08_85c := --corner ff_hot --at vdd=1.08 --at temp=85
phasor_ss_1v32_m40c := --corner ss_cold --at vdd=1.32 --at temp=-40

phasor: $(addprefix phasor-,$(PHASOR_RUNS)) phasor-samples
	mkdir -p doc/plots
	$(PYTHON) measure/phasor_table.py --out doc/phasor.rst --plot doc/plots/phasor.png \
	  --samples $(BUILD)/phasor/samples $(foreach run,$(PHASOR_RUNS),$(run)=$(BUILD)/phasor/$(run))

$(addprefix phasor-,$(PHASOR_RUNS)): phasor-%: setup rtl extract
	-$(PHASOR_SIM) phasor phasor_dc --samples 0 $(phasor_$*) --out $(BUILD)/phasor/$*

phasor-samples: setup rtl extract
	-$(PHASOR_SIM) twotone --samples 8 $(phasor_ff_1v08_85c) --out $(BUILD)/phasor/samples

# IM3 lobe of the auxiliary path against a forced vb_aux at the corners and
# crossings, then one window at each edge of the 6 dB window and one at its best
# point. Run with make -j 3 lobe, one condition a job. A condition takes 13
# windows in the sweep and 4 in the confirm run (2 where its window is empty),
# 119 windows at most. A condition that fails goes on to the others, and
# phasor_table.py then fails on the run that it cannot read.
LOBE_SIM := signoff sim signoff/qualinea.toml --samples 0 -j 1

lobe: $(addprefix lobe-,$(PHASOR_RUNS))
	mkdir -p doc/plots
	$(PYTHON) measure/phasor_table.py --lobe --commit $$(git rev-parse --short HEAD) --out doc/phasor_lobe.inc --plot doc/plots/lobe.png \
	  $(foreach run,$(PHASOR_RUNS),$(run)=$(BUILD)/lobe/$(run))

$(addprefix lobe-,$(PHASOR_RUNS)): lobe-%: setup rtl extract
	-$(LOBE_SIM) lobe $(phasor_$*) --out $(BUILD)/lobe/$*/sweep
	-at="$$($(PYTHON) measure/phasor.py confirm-at --dir $(BUILD)/lobe/$*/sweep/spec/lobe/*)" && \
	  $(LOBE_SIM) lobe_confirm $(phasor_$*) $$at --out $(BUILD)/lobe/$*/confirm
