PYTHON ?= python3
YOSYS ?= yosys

ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: all logic logic-check layout merged model clean

all: logic layout merged model

# LOGIC
logic: cells/budra_logic.spice

build/logic/budra_logic.json: rtl/budra_logic.sv rtl/synth.tcl
	mkdir -p build/logic
	$(YOSYS) -q -l build/logic/yosys.log -c rtl/synth.tcl

cells/budra_logic.spice: build/logic/budra_logic.json tools/spice_netlist.py
	$(PYTHON) tools/spice_netlist.py $< --top budra_logic --rtl rtl/budra_logic.sv \
	    --kit $(STDCELL)/spice/sg13g2_stdcell.spice --script rtl/synth.tcl --target logic --out $@

# Icarus reset test and the self-checking bench around the model
logic-check: cells/budra_logic.spice
	$(PYTHON) benches/logic_reset.py
	$(PYTHON) benches/logic_bench.py

clean:
	rm -rf build/logic build/logic_reset build/logic_bench build/model

# MODEL
# Verilator builds the real-number model with the quantizer RTL, lint warnings fatal. A C++ main
# drives the substep strobe, because Verilator's timing scheduler took most of the run time.
# MODEL_DIR and MODEL_SUBSTEPS build a variant elsewhere, for the tests' check of the substep.
VERILATOR ?= verilator
MODEL_DIR ?= build/model
MODEL_SUBSTEPS ?= 100
MODEL_MAIN := models/budra_model_main.cpp
MODEL_SOURCES := models/budra_model_pkg.sv rtl/budra_logic.sv \
    $(filter-out models/budra_model_pkg.sv models/budra_model_tb.sv,$(wildcard models/*.sv)) models/budra_model_tb.sv

model: $(MODEL_DIR)/budra_model

$(MODEL_DIR)/budra_model: $(MODEL_SOURCES) $(MODEL_MAIN)
	mkdir -p $(MODEL_DIR)
	$(VERILATOR) --cc --exe --build -O3 -MAKEFLAGS "OPT_FAST=-O2 OPT_GLOBAL=-O2" --top-module budra_model_tb \
	    +define+BUDRA_SUBSTEPS=$(MODEL_SUBSTEPS) -Mdir $(MODEL_DIR)/obj -o budra_model \
	    $(MODEL_SOURCES) $(CURDIR)/$(MODEL_MAIN) > $(MODEL_DIR)/verilator.log 2>&1 \
	    || { tail -20 $(MODEL_DIR)/verilator.log; exit 1; }
	cp $(MODEL_DIR)/obj/budra_model $@

# LOGIC FLOW
# the flow bench outside sign-off, working in build/flow
.PHONY: flow
flow:
	$(PYTHON) benches/flow.py

# LAYOUT
# Magic draws budra_int1 from the kit's generators, then the GDS gets the EXTBlock that Magic leaves out
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/budra_int1.gds

build/layout/budra_int1.gds: layout/budra_int1.tcl layout/extblock.py
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/budra_int1.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s $@ || { tail -20 build/layout/magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# Magic extracts every finger and dummy as a device of its own. The benches simulate
# budra_int1 with its fingers merged (the extracted key of both configurations), so
# the extraction here sets that key empty to reach Magic's own netlist.
merged: build/merged/budra_int1.spice

build/merged/budra_int1.spice: build/layout/budra_int1.gds cells/budra_int1.spice signoff/budra_int1.toml tools/merge_fingers.py
	signoff extract signoff/budra_int1.toml budra_int1 -D merged=
	$(PYTHON) tools/merge_fingers.py build/extracted/budra_int1.spice $@

# SIGN-OFF AND TESTS
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff run results
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, printed in turn.
signoff:
	@mkdir -p build/signoff; pids=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > build/signoff/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); echo "== signoff run $$config"; cat build/signoff/$$name.log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# MAIN JOB
# the model at a corner (CORNER=tt, ss_cold or ff_hot), from the settings that the
# model bench measured there
CORNER ?= tt
run: model
	$(PYTHON) tools/model_run.py models/settings/$(CORNER).settings

# SPREAD OF ONE RECORD'S SNDR
# the model over 32 realizations of a 4096-code record, as the crossed sine records
# take it (SETTINGS=a model.settings file, DRAW=0 for none)
SETTINGS ?= models/settings/$(CORNER).settings
DRAW ?= 0
.PHONY: record-spread
record-spread: model
	$(PYTHON) tools/record_spread.py $(SETTINGS) --draw $(DRAW)

# TRANSISTOR SINE AT TT
.PHONY: sine
sine:
	signoff sim signoff/budra.toml sine --corner tt
	$(PYTHON) tools/plot_sine.py build/signoff/budra.sim.sine/spec/sine/tt/sine_decimated.txt doc/sine_tt.png

# MODEL SETTINGS AND DATASHEET CURVES FROM A SIGN-OFF RUN
RUN ?= build/signoff/budra
.PHONY: settings plots
settings:
	mkdir -p models/settings
	for corner in tt ss_cold ff_hot; do cp $(RUN)/spec/model/$$corner/model.settings models/settings/$$corner.settings; done

plots: model
	$(PYTHON) tools/datasheet_plots.py --run $(RUN)

# LOOP STUDY
.PHONY: loop
loop:
	$(PYTHON) tools/loop_study.py --doc doc/loop.md

# RESULTS OF THE LAST SIGN-OFF RUN
# doc/results.md and the generated tables of the datasheet and the README from the last
# `make test`; LABEL names the run
LABEL ?= the last local signoff run
results:
	$(PYTHON) tools/results.py --run build/signoff/budra --config signoff/budra.toml \
	    --run build/signoff/budra_int1 --config signoff/budra_int1.toml --label "$(LABEL)"

# CROSSED CORNERS, OUTSIDE CI
.PHONY: crossed
crossed:
	$(PYTHON) tools/crossed.py

# LONG TRANSISTOR SINE RECORDS AT A CROSSED CORNER, OUTSIDE CI (HOURS)
# 4096 codes at ff_hot_lv, without mismatch and with five draws, then doc/crossed_sine.md
SINE_CORNER ?= ff_hot_lv
.PHONY: crossed-sine
crossed-sine: merged model
	$(PYTHON) tools/crossed_sine.py --corner $(SINE_CORNER) --doc doc/crossed_sine.md

# PRODUCTION TRIM ON EVERY PROCESS, SUPPLY AND TEMPERATURE, OUTSIDE CI
.PHONY: room
room: merged
	$(PYTHON) tools/room_trim.py --doc doc/room_trim.md

# PULSE-RESPONSE LIMIT FROM THE LOOP STUDY
.PHONY: pulse-limit
pulse-limit:
	$(PYTHON) tools/pulse_limit.py --doc doc/loop.md

# SUPPLY AND REFERENCE RECORD AT TT, OUTSIDE CI
# the sine bench's tone with ideal sources and with 10 Ohm and 1.5 nH in series with
# VDD, VREFP and VREFN, then doc/supply_record.md
.PHONY: supply
supply: merged
	$(PYTHON) tools/supply_record.py run --note doc/supply_record.md

# LONG RECORDS AT TT, OUTSIDE CI
# the transistor sine and zero-input runs side by side, the model beside the sine, then doc/long_record.md
LONG_CYCLES ?= 5161
LONG_ZERO_CYCLES ?= 1024
LONG_FREQUENCY ?= 31e3
LONG_NOTE ?= doc/long_record.md
.PHONY: long
long: merged model
	$(PYTHON) tools/long_record.py run --cycles $(LONG_CYCLES) --zero-cycles $(LONG_ZERO_CYCLES) \
	    --frequency $(LONG_FREQUENCY) --note $(LONG_NOTE)
