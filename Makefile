# shrike-spot build, benches and sign-off

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl logic synth layout plot sim test check clean

all: rtl

# CONTROLLER
# The d_cosim wrapper is compiled for ngspice's Icarus bridge; the self-checking
# bench runs on its own.
rtl: $(BUILD)/rtl/shrike_ctrl_cosim.vvp

$(BUILD)/rtl/shrike_ctrl_cosim.vvp: rtl/shrike_ctrl.sv rtl/shrike_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s shrike_ctrl_cosim -o $@ rtl/shrike_ctrl.sv rtl/shrike_ctrl_cosim.sv

$(BUILD)/rtl/shrike_ctrl_tb.vvp: rtl/shrike_ctrl.sv rtl/shrike_ctrl_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ rtl/shrike_ctrl.sv rtl/shrike_ctrl_tb.sv

logic: $(BUILD)/rtl/shrike_ctrl_tb.vvp
	vvp -n $< | tee $(BUILD)/rtl/shrike_ctrl_tb.log
	grep -q '^failures = 0$$' $(BUILD)/rtl/shrike_ctrl_tb.log
	grep -q '^unknown_outputs = 0$$' $(BUILD)/rtl/shrike_ctrl_tb.log

synth: rtl/shrike_ctrl.sv
	mkdir -p $(BUILD)/rtl
	yosys -q -l $(BUILD)/rtl/synth.log -p "read_slang $<; synth -top shrike_ctrl; check -assert; stat"

# LAYOUT
# The drawn core from the kit's PCells, and its plot for the documentation.
layout: $(BUILD)/gds/shrike_core.gds

$(BUILD)/gds/shrike_core.gds: layout/shrike_core.py
	$(PYTHON_EXE) layout/shrike_core.py $@

plot: layout
	$(PYTHON_EXE) layout/plot_core.py $(BUILD)/gds/shrike_core.gds doc/core_layout.png

# ONE BENCH
# The channel's transfer at typical, with its plot.
sim: rtl
	$(SIGNOFF) sim signoff/shrike.toml transfer --corner tt | tee $(BUILD)/transfer_tt.txt
	$(PYTHON) benches/plot_transfer.py $(BUILD)/signoff $(BUILD)/transfer_tt.png

test:
	$(PYTHON) -m pytest -q tests

# EVERYTHING CI RUNS
check: layout rtl logic synth test
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	cat signoff/pending

clean:
	rm -rf $(BUILD)
