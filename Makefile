# shrike-spot build, benches and sign-off

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
BUILD := build

# A pipeline fails where any of its commands fails, so a tee never hides an error.
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl model logic synth flow plot_logic layout plot placement plots sim test check sweeps crossings montecarlo clean

all: rtl

# LOGIC
# The d_cosim wrappers are compiled for ngspice's Icarus bridge; the self-checking
# benches and the reset test run on their own.
LOGIC_SOURCES := rtl/shrike_ctrl.sv rtl/shrike_trim.sv rtl/shrike_logic.sv

rtl: $(BUILD)/rtl/shrike_ctrl_cosim.vvp $(BUILD)/rtl/shrike_logic_cosim.vvp

$(BUILD)/rtl/shrike_ctrl_cosim.vvp: rtl/shrike_ctrl.sv rtl/shrike_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s shrike_ctrl_cosim -o $@ rtl/shrike_ctrl.sv rtl/shrike_ctrl_cosim.sv

$(BUILD)/rtl/shrike_logic_cosim.vvp: $(LOGIC_SOURCES) rtl/shrike_logic_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s shrike_logic_cosim -o $@ $(LOGIC_SOURCES) rtl/shrike_logic_cosim.sv

$(BUILD)/rtl/shrike_ctrl_tb.vvp: rtl/shrike_ctrl.sv rtl/shrike_ctrl_model.sv rtl/shrike_ctrl_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s shrike_ctrl_tb -o $@ rtl/shrike_ctrl.sv rtl/shrike_ctrl_model.sv rtl/shrike_ctrl_tb.sv

$(BUILD)/rtl/shrike_logic_tb.vvp: $(LOGIC_SOURCES) rtl/shrike_ctrl_model.sv rtl/shrike_logic_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s shrike_logic_tb -o $@ $(LOGIC_SOURCES) rtl/shrike_ctrl_model.sv rtl/shrike_logic_tb.sv

$(BUILD)/rtl/shrike_logic_reset_tb.vvp: $(LOGIC_SOURCES) rtl/shrike_logic_reset_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(LOGIC_SOURCES) rtl/shrike_logic_reset_tb.sv

logic: $(BUILD)/rtl/shrike_ctrl_tb.vvp $(BUILD)/rtl/shrike_logic_tb.vvp $(BUILD)/rtl/shrike_logic_reset_tb.vvp
	vvp -n $(BUILD)/rtl/shrike_ctrl_tb.vvp | tee $(BUILD)/rtl/shrike_ctrl_tb.log
	grep -q '^failures = 0$$' $(BUILD)/rtl/shrike_ctrl_tb.log
	grep -q '^unknown_outputs = 0$$' $(BUILD)/rtl/shrike_ctrl_tb.log
	vvp -n $(BUILD)/rtl/shrike_logic_tb.vvp | tee $(BUILD)/rtl/shrike_logic_tb.log
	grep -q '^failures = 0$$' $(BUILD)/rtl/shrike_logic_tb.log
	grep -q '^unknown_outputs = 0$$' $(BUILD)/rtl/shrike_logic_tb.log
	vvp -n $(BUILD)/rtl/shrike_logic_reset_tb.vvp | tee $(BUILD)/rtl/shrike_logic_reset_tb.log
	grep -q '^unknown_outputs = 0$$' $(BUILD)/rtl/shrike_logic_reset_tb.log

synth: $(LOGIC_SOURCES)
	mkdir -p $(BUILD)/rtl
	yosys -q -l $(BUILD)/rtl/synth.log -p "read_slang $(LOGIC_SOURCES); synth -top shrike_logic; check -assert; stat"

# OPENROAD FLOW
# The logic through the kit's stock flow, from synthesis to the routed GDS, into build/flow.
flow: $(LOGIC_SOURCES)
	$(PYTHON) benches/flow.py --out $(BUILD)/flow

plot_logic: flow
	$(PYTHON_EXE) flow/plot_layout.py $(BUILD)/flow/results/ihp-sg13g2/shrike_logic/base/6_final.gds doc/logic_layout.png

# MODEL
# The channel in Verilog-A, compiled for ngspice's OSDI loader.
model: $(BUILD)/model/shrike_channel.osdi

$(BUILD)/model/shrike_channel.osdi: model/shrike_channel.va
	mkdir -p $(@D)
	openvaf $< -o $@

# LAYOUT
# The drawn core from the kit's PCells, and its plot for the documentation.
layout: $(BUILD)/gds/shrike_core.gds

$(BUILD)/gds/shrike_core.gds: layout/shrike_core.py
	$(PYTHON_EXE) layout/shrike_core.py $@

plot: layout
	$(PYTHON_EXE) layout/plot_core.py $(BUILD)/gds/shrike_core.gds doc/core_layout.png

# Placement figures of the drawn core under linear gradients, traced from its GDS.
placement: layout
	$(PYTHON) layout/placement.py $(BUILD)/gds/shrike_core.gds

# ONE BENCH
# The channel's transfer at typical, with its plot.
sim: layout rtl model
	$(SIGNOFF) sim signoff/shrike.toml transfer --corner tt | tee $(BUILD)/transfer_tt.txt
	$(PYTHON) benches/plot_transfer.py $(BUILD)/signoff $(BUILD)/transfer_tt.png

test:
	$(PYTHON) -m pytest -q tests

# EVERYTHING CI RUNS
check: layout rtl model logic synth test
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	cat signoff/pending

# RECORDS OUTSIDE CI
# Runs too long for CI, kept in doc/ by their generators. A missed row or a failed run
# is recorded, so each run's exit status is kept beside its output in place of stopping.
# The crossings run JOBS corners at once, one run each, since a run has no samples.
JOBS ?= 2
REVISION = git rev-parse --short HEAD; git status --porcelain -- cells top benches trim signoff records

CROSSINGS ?= ss_3v0_0c ff_3v0_70c ss_3v0_70c ff_3v6_0c ss_bcs_3v0_0c ff_wcs_3v6_70c sf_3v0_70c fs_3v0_0c
CROSSING_BENCHES ?= loop_input loop_string loop_buffer loop_network transfer trim dark startup settle code_change supply scale ac vref_first receiver error inject \
	cell_settle cell_startup cell_dark
CROSSING_RECORD ?= doc/crossings.md

crossings: layout rtl model
	mkdir -p $(BUILD)/crossings
	($(REVISION)) > $(BUILD)/crossings/revision.txt
	@running=0; \
	for corner in $(CROSSINGS); do \
		if [ $$running -ge $(JOBS) ]; then wait -n || true; running=$$((running - 1)); fi; \
		( for bench in $(CROSSING_BENCHES); do \
			run=$(BUILD)/crossings/$${corner}_$$bench; \
			rm -f $$run.status; \
			echo "== $(SIGNOFF) sim records/crossings.toml $$bench --corner $$corner --samples 0"; \
			status=0; \
			$(SIGNOFF) sim records/crossings.toml $$bench --corner $$corner --samples 0 -j 1 \
				--out $$run > $$run.txt 2>&1 || status=$$?; \
			echo $$status > $$run.status; \
		done ) & \
		running=$$((running + 1)); \
	done; \
	wait
	$(PYTHON) records/crossings.py --build $(BUILD)/crossings --corners "$(CROSSINGS)" \
		--benches "$(CROSSING_BENCHES)" --output $(CROSSING_RECORD)

# The model over fine sweeps of spot position, width and background, with the parameters
# that the model bench takes at tt.
SWEEPS_RECORD ?= doc/sweeps.md

sweeps: layout rtl model
	mkdir -p $(BUILD)/sweeps
	($(REVISION) model) > $(BUILD)/sweeps/revision.txt
	rm -f $(BUILD)/sweeps/model_tt.status $(BUILD)/sweeps/sweeps.status $(BUILD)/sweeps/sweeps.json
	status=0; $(SIGNOFF) sim signoff/shrike.toml model --corner tt --samples 0 -j $(JOBS) \
		--out $(BUILD)/sweeps/model_tt > $(BUILD)/sweeps/model_tt.txt 2>&1 || status=$$?; \
		echo $$status > $(BUILD)/sweeps/model_tt.status
	status=0; $(PYTHON) records/sweeps.py run --build $(BUILD)/sweeps > $(BUILD)/sweeps/sweeps.txt 2>&1 || status=$$?; \
		echo $$status > $(BUILD)/sweeps/sweeps.status
	$(PYTHON) records/sweeps.py record --build $(BUILD)/sweeps --output $(SWEEPS_RECORD) --plots doc

# A run is BENCH:CORNER:SAMPLES, with a fourth field naming the configuration where
# signoff/shrike.toml does not define the corner. signoff sim takes 2 samples or more.
MC_SAMPLES ?= 100
MC_CORNER_SAMPLES ?= 30
MC_CELL_SAMPLES ?= 30
MC_RUNS = error:tt:$(MC_SAMPLES) error:ss_cold:$(MC_CORNER_SAMPLES) error:ff_hot:$(MC_CORNER_SAMPLES) \
	trim:tt:$(MC_SAMPLES) trim:ss_3v0_70c:$(MC_CORNER_SAMPLES):records/crossings.toml \
	cell_error:tt:$(MC_CELL_SAMPLES)
MC_RECORD ?= doc/montecarlo.md

# The run list is read before the runs, so that a bad entry fails at once and not after hours.
montecarlo: layout rtl model
	$(PYTHON) records/montecarlo.py --runs "$(MC_RUNS)" --check
	mkdir -p $(BUILD)/montecarlo
	($(REVISION)) > $(BUILD)/montecarlo/revision.txt
	@for spec in $(MC_RUNS); do \
		bench=$${spec%%:*}; rest=$${spec#*:}; corner=$${rest%%:*}; rest=$${rest#*:}; \
		samples=$${rest%%:*}; config=signoff/shrike.toml; \
		case $$rest in *:*) config=$${rest#*:};; esac; \
		run=$(BUILD)/montecarlo/$${bench}_$$corner; \
		rm -f $$run.status; \
		echo "== $(SIGNOFF) sim $$config $$bench --corner $$corner --samples $$samples"; \
		status=0; \
		$(SIGNOFF) sim $$config $$bench --corner $$corner --samples $$samples -j $(JOBS) \
			--out $$run > $$run.txt 2>&1 || status=$$?; \
		echo $$status > $$run.status; \
	done
	$(PYTHON) records/montecarlo.py --build $(BUILD)/montecarlo --runs "$(MC_RUNS)" --output $(MC_RECORD)

# Datasheet curves: nominal runs at the three corners, with the records' runs above.
PLOT_RUNS = error:tt error:ss_cold error:ff_hot trim:tt trim:ss_cold trim:ff_hot settle:tt ac:tt ac:ss_cold ac:ff_hot

plots: layout rtl model plot
	mkdir -p $(BUILD)/plots
	($(REVISION)) > $(BUILD)/plots/revision.txt
	@for spec in $(PLOT_RUNS); do \
		bench=$${spec%%:*}; corner=$${spec#*:}; run=$(BUILD)/plots/$${bench}_$$corner; \
		rm -f $$run.status; \
		echo "== $(SIGNOFF) sim signoff/shrike.toml $$bench --corner $$corner --samples 0"; \
		status=0; \
		$(SIGNOFF) sim signoff/shrike.toml $$bench --corner $$corner --samples 0 -j $(JOBS) \
			--out $$run > $$run.txt 2>&1 || status=$$?; \
		echo $$status > $$run.status; \
	done
	$(PYTHON) records/plots.py --build $(BUILD)/plots --montecarlo $(BUILD)/montecarlo \
		--crossings $(BUILD)/crossings --crossing-names "$(CROSSINGS)" --output doc

clean:
	rm -rf $(BUILD)

# COLUMN DESIGN BENCHES
# Each benches/*_col_design.sp at the three corners, behind the sign-off's header, into
# build/col_design/DECK/CORNER. A run fails on any flag that voids an operating point.
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
COL_DECKS := $(basename $(notdir $(wildcard benches/*_col_design.sp)))
COL_CORNERS := tt ss_cold ff_hot
CORNER_tt := mos_tt res_typ cap_typ hbt_typ dio_tt 27 3.3 1.2
CORNER_ss_cold := mos_ss res_wcs cap_wcs hbt_wcs dio_ss 0 3.0 1.08
CORNER_ff_hot := mos_ff res_bcs cap_bcs hbt_bcs dio_ff 70 3.6 1.32
SPICE_FLAGS := singular matrix|pivot|vmax|[Tt]imestep too small|Error|failed|[Nn]o convergence

.PHONY: col_design FORCE
col_design: $(foreach d,$(COL_DECKS),$(foreach c,$(COL_CORNERS),$(BUILD)/col_design/$(d)/$(c)/run.log))

$(BUILD)/col_design/.spiceinit:
	mkdir -p $(@D)
	{ echo "set num_threads=1"; echo "set ng_nomodcheck"; echo "set numdgt=10"; \
	  for osdi in $(MODELS)/../osdi/*.osdi; do echo "osdi $$osdi"; done; } > $@

$(BUILD)/col_design/%/run.log: $(BUILD)/col_design/.spiceinit FORCE
	mkdir -p $(@D)
	set -- $(CORNER_$(*F)); { head -n 1 benches/$(*D).sp; \
	  for lib in MOSlv:$$1 MOShv:$$1 RES:$$2 CAP:$$3 HBT:$$4 DIO:$$5; do \
	    echo ".lib $(MODELS)/corner$${lib%%:*}.lib $${lib#*:}"; done; \
	  echo ".option seed=1 gear reltol=1e-4 abstol=1e-14"; \
	  echo ".temp $$6"; echo ".param vdd=$$7 vddd=$$8"; \
	  tail -n +2 benches/$(*D).sp; } > $(@D)/run.sp
	SPICE_USERINIT_DIR=$(BUILD)/col_design OMP_NUM_THREADS=1 ngspice -b $(@D)/run.sp > $@ 2>&1
	! grep -E '$(SPICE_FLAGS)' $@
	grep -E '^[a-z_0-9]+ += ' $@ | sed 's/^/$(*D) $(*F): /'
