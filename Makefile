PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ldo.toml
CORE := signoff/ldo_core.toml
REVIEW := design/review.toml
BUILD := build/generated
ROUTED := build/flow/results/ihp-sg13g2/ldo_ctrl/base

.PHONY: all deps tools sim-tools generated layout extract plot plots sim check test signoff pending review crossings clean

all: sim

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Every tool the flow needs must be on the machine, since a missing one must stop the run
tools: sim-tools
	@for tool in openvaf iverilog vvp yosys openroad; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -f "$(FLOW_HOME)/Makefile" || { echo "missing OpenROAD flow: FLOW_HOME=$(FLOW_HOME)"; exit 1; }

# Tools of one function run
# Every bench simulates the extracted core, so the run draws it with KLayout's
# module and extracts it with Magic and netgen first.
sim-tools:
	@for tool in ngspice magic netgen $(SIGNOFF) $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models" || { echo "missing kit: $(PDK_ROOT)/ihp-sg13g2"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/python" || { echo "missing kit PCells: $(PDK_ROOT)/ihp-sg13g2"; exit 1; }
	@$(PYTHON) -c "import klayout.db" || { echo "missing tool: the klayout module of $(PYTHON)"; exit 1; }

# GENERATED FILES
# The committed tables and netlists must be what their scripts make now.
generated: deps tools
	mkdir -p $(BUILD)
	$(PYTHON) design/cout.py $(BUILD)/ldo_cout.sp
	cmp $(BUILD)/ldo_cout.sp ip/ldo_cout.sp
	$(PYTHON) design/gmid.py --out $(BUILD)
	for table in design/gmid_*.csv; do cmp $$table $(BUILD)/$$(basename $$table) || exit 1; done
	$(PYTHON) flow/run.py --work build/flow
	$(PYTHON) flow/to_spice.py $(ROUTED)/6_final.v $(ROUTED)/6_final.spef --out $(BUILD)/ldo_ctrl.sp
	cmp $(BUILD)/ldo_ctrl.sp ip/ldo_ctrl.sp

# DRAWN CORE
layout: deps
	$(PYTHON) layout/core.py

# Magic's extraction with the parallel fingers merged, which every bench simulates
extract: layout
	$(SIGNOFF) extract layout/extract.toml ldo_core --to build/magic
	mkdir -p build/extracted
	$(PYTHON) layout/fingers.py build/magic/ldo_core.spice build/extracted/ldo_core.fingers.spice

plot: layout
	$(PYTHON) layout/plot.py doc/ldo_core.png

# Datasheet plots from mismatch-free runs at the three corners
plots: deps tools extract
	$(PYTHON) doc/plots.py

sim: deps sim-tools extract
	$(SIGNOFF) sim $(CONFIG) function --corner tt

test: deps
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

signoff: generated
	$(SIGNOFF) run $(CONFIG)

check: test generated extract pending
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CORE)

# DESIGN RUNS OUTSIDE CI
review: deps tools
	$(SIGNOFF) sim $(REVIEW) hcc_sign --corner tt
	$(SIGNOFF) sim $(REVIEW) pass_leak --corner ff_hot

CROSSINGS := ss_hot,ff_cold,ff_hot_low,tt_rc_wcs,tt_rc_bcs
BENCHES := function accuracy stability loadstep fast_loadstep psrr noise startup readout quiescent buffer_loop model

crossings: deps tools extract
	mkdir -p build
	$(SIGNOFF) sim $(REVIEW) $(BENCHES) --corner $(CROSSINGS) --samples 0 > build/crossings.log 2>&1; \
	  status=$$?; cat build/crossings.log; exit $$status

clean:
	rm -rf build
