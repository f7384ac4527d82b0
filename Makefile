PYTHON ?= python3
YOSYS ?= yosys

ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: all logic clean

all: logic

# LOGIC
logic: cells/budra_logic.spice

build/logic/budra_logic.json: rtl/budra_logic.sv rtl/synth.tcl
	mkdir -p build/logic
	$(YOSYS) -q -l build/logic/yosys.log -c rtl/synth.tcl

cells/budra_logic.spice: build/logic/budra_logic.json tools/spice_netlist.py
	$(PYTHON) tools/spice_netlist.py $< --top budra_logic --rtl rtl/budra_logic.sv \
	    --kit $(STDCELL)/spice/sg13g2_stdcell.spice --script rtl/synth.tcl --target logic --out $@

clean:
	rm -rf build/logic

# SIGN-OFF AND TESTS
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff run results
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# MAIN JOB
run:
	signoff sim signoff/budra.toml sine --corner tt
	$(PYTHON) tools/plot_sine.py build/signoff/budra.sim.sine/spec/sine/tt/sine_decimated.txt doc/sine_tt.png

# LOOP STUDY
.PHONY: loop
loop:
	$(PYTHON) tools/loop_study.py --doc doc/loop.md

# RESULTS OF THE LAST SIGN-OFF RUN
results:
	$(PYTHON) tools/results.py build/signoff/budra/spec/table.md doc/results.md
