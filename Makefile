VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup tables delay compensation mismatch-shares crossings supply-paths macro pulse-sweep model-fits model-sweep model-cycling logic-fits layout layout-plot layout-rules logic check test clean

all: setup

# SET-UP
setup: $(VENV)/.done cosim tables

$(VENV)/.done: requirements.txt scripts/setup
	scripts/setup $(VENV)
	touch $@

# Each temperature's finger-width table is written last, so it stands for the set.
TABLE_TEMPS := 27 -40 125

tables: $(foreach temp,$(TABLE_TEMPS),build/tables/finger_width_T$(temp).csv)

build/tables/finger_width_T%.csv: scripts/tables.py lubtick/kit.py $(VENV)/.done
	$(PYTHON) scripts/tables.py --temp $*

# The ring's delay table takes about 3 minutes a temperature, so it is not part of the set-up.
delay: $(VENV)/.done
	$(PYTHON) scripts/delay_table.py --temp 27
	$(PYTHON) scripts/delay_table.py --temp -40
	$(PYTHON) scripts/delay_table.py --temp 125

# COMPENSATION TABLE
# The core bench at every MOS corner with typical, low and high R and C, from -40 to 125 C, outside CI
# (150 runs, about 150 CPU minutes). The script writes its own configuration to build/compensation/map.toml
# from signoff/lubtick.toml, because the locked configuration holds only five corners.
COMPENSATION_JOBS ?= 6

compensation: setup
	$(PYTHON) scripts/compensation_table.py -j $(COMPENSATION_JOBS)

# MISMATCH SHARES
# The spread bench with mismatch on one group of cells at a time, 8 samples each, outside CI
# (122 CPU minutes, 17 minutes on 8 cores).
mismatch-shares: setup
	$(PYTHON) scripts/mismatch_shares.py

# CROSSINGS
# Each block bench at slow, fast at 3.0 V, slow_lowrc and sf_lowrc, outside CI, into doc/crossings.md
# (33 minutes, 35 CPU minutes: the runs go one bench and corner at a time).
crossings: setup
	$(PYTHON) scripts/crossings.py

# SUPPLY PATHS
# The supply bench with the VDD wave on one block at a time and the rest on a quiet 3.0 V, outside CI
# (eight runs of about 5 CPU minutes), into doc/supply_paths_CORNER.md.
SUPPLY_PATHS_CORNER ?= tt

supply-paths: setup layout
	$(PYTHON) scripts/supply_paths.py --corner $(SUPPLY_PATHS_CORNER)

# MAIN JOB
# The whole macro at typical, with every figure that the clock bench prints, the settled power-down
# current included (pd_settle=1). signoff names a block's netlist NAME.schematic.spice when it simulates
# the schematic and NAME.spice when it simulates the extraction, so the netlists folder tells which
# blocks come from a layout.
MACRO_RUN := build/macro

macro: setup layout
	signoff sim signoff/lubtick.toml clock --corner tt --at temp=27 --at vdd=3.3 --at pd_settle=1 --out $(MACRO_RUN)
	@cd $(MACRO_RUN)/netlists && \
	extracted=$$(ls *.spice | grep -v '\.schematic\.spice$$' | sed 's/\.spice$$//' | tr '\n' ' '); \
	schematic=$$(ls *.schematic.spice | sed 's/\.schematic\.spice$$//' | tr '\n' ' '); \
	echo "From their extraction: $${extracted:-none}"; \
	echo "From their schematics: $${schematic:-none}"

# PD pulse widths of 2 ns to 3 us at slow and fast, outside CI (about 75 CPU minutes, 12 minutes on six cores).
# The results, failures included, go into doc/pulse_sweep.md.
pulse-sweep: $(VENV)/.done cosim
	$(PYTHON) scripts/pulse_sweep.py

# MODEL RECORDS
# The model bench at tt, slow and fast at -40, 27, 60 and 125 C, outside CI (about 20 CPU minutes), then
# the model's 1 K temperature sweep and its power cycling from those fits, into doc/. Each target reruns
# the bench, so ask for both in one make.
MODEL_RUNS := build/model_records
MODEL_RUN := signoff sim signoff/lubtick.toml model --corner tt,slow,fast --at temp=-40,27,60,125 -j 2 --out $(MODEL_RUNS)

model-fits: $(VENV)/.done
	$(MODEL_RUN)

model-sweep: model-fits
	$(PYTHON) scripts/model_records.py sweep $(MODEL_RUNS) --command "$(MODEL_RUN)"
	$(PYTHON) scripts/plot_model_sweep.py doc/model_sweep.csv doc/model_sweep.png \
	    --title "Real-number model, 1 K steps, each corner at its own fit (make model-sweep, commit $$(git rev-parse --short HEAD))"

model-cycling: model-fits
	$(PYTHON) scripts/model_records.py cycling $(MODEL_RUNS) --command "$(MODEL_RUN)"

# The logic bench's model parameters: the model bench at tt, slow and fast at their own supply and
# temperature (about 6 CPU minutes), written to benches/model/fits/ and committed.
LOGIC_FITS_RUN := signoff sim signoff/lubtick.toml model --corner tt,slow,fast -j 3 --out build/logic_fits

logic-fits: $(VENV)/.done
	$(LOGIC_FITS_RUN)
	$(PYTHON) scripts/model_records.py fits build/logic_fits --command "$(LOGIC_FITS_RUN)"

# LAYOUT
# Each drawn block from the kit's PCells, one script a block, placed and wired by gdstk.
DRAWN_BLOCKS := osc_core ptat tpc replica_amp

layout: $(DRAWN_BLOCKS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/draw.py layout/pcell.py $(VENV)/.done
	$(PYTHON) layout/$*.py

layout-plot: layout
	for block in $(DRAWN_BLOCKS); do \
		$(PYTHON) scripts/plot_layout.py build/gds/$$block.gds doc/$${block}_layout.png || exit 1; \
	done

# LAYOUT RULES
# LU.b and the wide-metal spacing on every drawn block. A metal that a block does not use must be left
# out of its list, because a listed layer with no shapes fails.
METALS_osc_core := Metal1 Metal2 Metal3 Metal4 Metal5
METALS_ptat := Metal1 Metal2 Metal3 Metal4
METALS_tpc := Metal1 Metal2 Metal3 Metal4 Metal5
METALS_replica_amp := Metal1 Metal2 Metal3 Metal4

layout-rules: layout
	@status=0; \
	$(foreach block,$(DRAWN_BLOCKS),echo "== $(block)"; \
		$(PYTHON) scripts/layout_rules.py build/gds/$(block).gds $(block) --metals $(METALS_$(block)) || status=1;) \
	exit $$status

# WAKE LOGIC
# The self-checking testbench and the reset test in Icarus, as the logic bench runs them.
logic:
	benches/logic.sh

# TESTS AND SIGN-OFF
test: $(VENV)/.done
	$(PYTHON) -m pytest -q tests

# The set-up, the layout and the tests are made side by side, and so are the configurations: the macro's
# takes most of the time, and the core's short checks fit beside its last long runs. Each log is printed
# once its run has ended.
check:
	$(MAKE) --no-print-directory -j4 setup layout test
	@mkdir -p build/check
	@status=0; \
	$(MAKE) --no-print-directory layout-rules > build/check/layout-rules.log 2>&1 & rules=$$!; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config > build/check/$$name.log 2>&1 & echo $$! > build/check/$$name.pid; \
	done; \
	wait $$rules || status=1; echo "== make layout-rules"; cat build/check/layout-rules.log; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		wait $$(cat build/check/$$name.pid) || status=1; \
		echo "== signoff run $$config"; cat build/check/$$name.log; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# DATASHEET
# doc/datasheet.md, the README's results and run times and doc/clock_tt.png from one whole sign-off run and
# the drawn blocks' runs beside it, as in make datasheet RUN=build/signoff/lubtick NAME="the CI run of abc1234".
# The plot is drawn into build/ and copied only once the records are written, so that a run with a missing
# input leaves the committed records as they were.
.PHONY: datasheet

RUN ?= build/signoff/lubtick
DRAWN_RUNS ?= $(foreach block,$(DRAWN_BLOCKS),$(dir $(patsubst %/,%,$(RUN)))$(block))

datasheet: $(VENV)/.done
	@test -n "$(NAME)" || { echo 'make datasheet: name the run, as in NAME="the CI run of abc1234"'; exit 1; }
	@test -d "$(RUN)" || { echo "make datasheet: no run folder $(RUN)"; exit 1; }
	@mkdir -p build/datasheet
	$(PYTHON) scripts/plot_clock.py $(RUN)/spec/clock/tt/clock.raw build/datasheet/clock_tt.png --name "$(NAME)"
	$(PYTHON) scripts/datasheet.py $(RUN) doc/datasheet.md --name "$(NAME)" $(DRAWN_RUNS:%=--drawn %) --readme README.md
	cp build/datasheet/clock_tt.png doc/clock_tt.png

clean:
	rm -rf build

# CO-SIMULATION
# The shared library is built as ngspice's vlnggen script builds it, but into
# build/cosim and from .sv sources, which vlnggen does not accept.
VERILATOR ?= verilator
NGSPICE_SHIM ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)
COSIM_DIR := build/cosim
COSIM_OBJ := $(COSIM_DIR)/obj
COSIM_RTL := rtl/lubtick_wake_cosim.sv rtl/lubtick_wake.sv
COSIM_FLAGS := --Mdir $(COSIM_OBJ) --prefix Vlng --top-module lubtick_wake_cosim \
	--no-timing -Wno-NOLATCH --CFLAGS -fpic --build-jobs 1

.PHONY: cosim

cosim: $(COSIM_DIR)/lubtick_wake_cosim.so

$(COSIM_DIR)/lubtick_wake_cosim.so: $(COSIM_RTL)
	rm -rf $(COSIM_OBJ)
	mkdir -p $(COSIM_OBJ)
	$(VERILATOR) $(COSIM_FLAGS) --cc $(COSIM_RTL)
	sed -n 's/.*VL_INOUT\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/inouts.h
	sed -n '/VL_INOUT/!s/.*VL_IN\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/inputs.h
	sed -n 's/.*VL_OUT\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/outputs.h
	$(VERILATOR) $(COSIM_FLAGS) --CFLAGS -I$(NGSPICE_SHIM) --cc --build --exe \
		$(NGSPICE_SHIM)/verilator_main.cpp $(NGSPICE_SHIM)/verilator_shim.cpp $(COSIM_RTL)
	g++ --shared $(COSIM_OBJ)/verilator_shim.o $(COSIM_OBJ)/verilated.o \
		$(COSIM_OBJ)/verilated_threads.o $(COSIM_OBJ)/Vlng__ALL.a -pthread -o $@
