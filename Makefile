# qualinea build targets

IVERILOG ?= iverilog
BUILD    := build

.PHONY: all rtl clean
all: rtl

# Sequencer for ngspice d_cosim
SEQUENCER_SOURCES := rtl/qualinea_seq.sv

rtl: $(BUILD)/qualinea_seq.vvp

$(BUILD)/qualinea_seq.vvp: $(SEQUENCER_SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s qualinea_seq -o $@ $(SEQUENCER_SOURCES)

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
