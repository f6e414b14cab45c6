# ---------------------------------------------------------------------------
# Makefile  -  SOPRA controller build, conversion, sign-off and plots
# ---------------------------------------------------------------------------
IVERILOG ?= iverilog
SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIG   := signoff/sopra.toml
VVP      := build/rtl/sopra_ctrl.vvp
VENV     := build/venv
LAYOUT   := build/layout/sopra_ref.gds
LAYOUTS  := $(LAYOUT) build/layout/sopra_comp.gds build/layout/sopra_ramp.gds

# the kit's PCells register through KLAYOUT_PATH
PDK_ROOT ?= /opt/pdk
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# every configuration in signoff/, without the locked limits
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

STARTUP  := build/signoff/sopra.sim.ref_startup/spec/ref_startup/typical/startup.txt

.PHONY: ctrl layout conversion test plots crossings mismatch sweep clean

ctrl: $(VVP)

layout: $(LAYOUTS)

# Icarus image for d_cosim's ivlng
$(VVP): rtl/sopra_ctrl.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

# Verilator image for d_cosim, by ngspice's vlnggen in build/verilator,
# with the compiler's temporary files there too. vlnggen names its output
# after a .v source only, so this build comes out as .so beside _obj_dir,
# and ngspice exits 0 when it fails. d_cosim reads the output halves in
# the order of _obj_dir/outputs.h.
NGSPICE      ?= ngspice
VERILATOR_SO := build/verilator/sopra_ctrl_vector.so
VECTOR_RTL   := rtl/sopra_ctrl_vector.sv rtl/sopra_ctrl.sv

.PHONY: ctrl_verilator
ctrl_verilator: $(VERILATOR_SO)

$(VERILATOR_SO): $(VECTOR_RTL)
	rm -rf $(dir $@)
	mkdir -p $(dir $@)
	cd $(dir $@) && TMPDIR=$$PWD $(NGSPICE) vlnggen -- --top-module sopra_ctrl_vector $(abspath $^) \
	    > vlnggen.log 2>&1; \
	test -f .so && grep -A1 outputs_upper _obj_dir/outputs.h | grep -q outputs_lower \
	    || { cat vlnggen.log; echo "vlnggen build failed"; exit 1; }
	mv $(dir $@).so $@

# drawn cells from the kit's PCells, each by its own floorplan script
# The kit's PCell library writes fixed names in the temporary folder while
# it loads, so each build has a folder of its own.
build/layout/%.gds: layout/%.py layout/drawing.py analog/%.sp
	mkdir -p build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(KLAYOUT) -r $< -rd out=$@

# one conversion at half the reference, typical corner
conversion: ctrl layout
	$(SIGNOFF) sim $(CONFIG) conversion --corner typical --at fraction=0.5 --samples 0

# the own scripts' tests, then the sign-off of every configuration; a
# failed one fails the test
TESTS := tests/test_layout_rules.py tests/test_model.py tests/test_flow_figures.py \
         tests/test_controller_runner.py tests/test_sweep_table.py tests/test_ref_loops.py

test: ctrl ctrl_verilator layout
	@status=0; for test in $(TESTS); do $(PYTHON) $$test || status=1; done; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# block benches once at the crossing corners, outside CI; then the branch
# currents with 30 mismatch samples at the crossings at -40 C and at
# fast_hot_low, one corner at a time on two cores
CROSS_CONFIG   := sweeps/crossings.toml
CROSS_CORNERS  := slow_cold fast_hot_low fast_cold_wcs slow_hot_bcs slow_fast_cold fast_slow_cold
CROSS_BENCHES  := ref_startup ref_tempco ref_branches ref_loops ground_crossing comp_delay power_down
CROSS_MISMATCH := slow_cold fast_cold_wcs slow_fast_cold fast_slow_cold fast_hot_low

crossings: ctrl layout
	@for corner in $(CROSS_CORNERS); do \
	    mkdir -p build/crossings/$$corner; \
	    for bench in $(CROSS_BENCHES); do \
	        $(SIGNOFF) sim $(CROSS_CONFIG) $$bench --corner $$corner --samples 0 \
	            --out build/crossings/$$corner/$$bench > build/crossings/$$corner/$$bench.log 2>&1 & \
	    done; wait; \
	done
	@for corner in $(CROSS_MISMATCH); do \
	    $(SIGNOFF) sim $(CROSS_CONFIG) ref_branches --corner $$corner --samples 30 -j 2 \
	        --out build/crossings/$$corner/ref_branches_mismatch \
	        > build/crossings/$$corner/ref_branches_mismatch.log 2>&1 \
	        || echo "ref_branches mismatch at $$corner failed a row, see its log"; \
	done
	$(PYTHON) scripts/crossings_table.py build/crossings > doc/crossings_table.rst
	$(PYTHON) scripts/crossings_table.py --branches build/crossings > doc/crossings_branches.rst

# whole conversion with 10 fixed seeds at typical, outside CI; one fraction
# at a time, since a starved conversion passes signoff's 30 minutes
mismatch: ctrl layout
	@for fraction in 0.1 0.9; do \
	    $(SIGNOFF) sim $(CONFIG) conversion --corner typical --at fraction=$$fraction --samples 10 \
	        --out build/mismatch/fraction_$$fraction > build/mismatch_$$fraction.log 2>&1; \
	done
	$(PYTHON) scripts/mismatch_table.py build/mismatch > doc/mismatch_table.rst

# whole conversion at 12 fractions over 0 to 1.1 of the reference, none of
# them CI's, at the three corners, four runs at a time, outside CI. A run
# that stops or misses is a listed miss in the table; a missing or garbled
# log fails the table.
SWEEP_FRACTIONS := 0.02,0.13,0.21,0.27,0.35,0.44,0.58,0.66,0.74,0.83,0.94,1.05
SWEEP_CORNERS   := typical,slow_cold,fast_hot
SWEEP_COMMIT     = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- . || echo ' with uncommitted changes')

sweep: ctrl layout
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) conversion --corner $(SWEEP_CORNERS) --at fraction=$(SWEEP_FRACTIONS) \
	    --samples 0 -j 4 --out build/sweep > build/sweep.log 2>&1 \
	    || echo "signoff sim reported a failed run, see build/sweep.log and the table"
	$(PYTHON) scripts/sweep_table.py build/sweep --corners $(SWEEP_CORNERS) \
	    --fractions $(SWEEP_FRACTIONS) --commit "$(SWEEP_COMMIT)" > build/sweep_table.rst
	mv build/sweep_table.rst doc/sweep_table.rst

# datasheet plots: reference start-up, drawn cells
plots: doc/ref_startup.png doc/sopra_ref_layout.png doc/sopra_comp_layout.png doc/sopra_ramp_layout.png

doc/%_layout.png: scripts/plot_layout.py build/layout/%.gds
	$(KLAYOUT) -r scripts/plot_layout.py -rd gds=build/layout/$*.gds -rd png=$@

$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib numpy

doc/ref_startup.png: scripts/plot_startup.py $(wildcard analog/*.sp) benches/ref_startup.sp $(LAYOUT) | $(VENV)/bin/python
	$(SIGNOFF) sim $(CONFIG) ref_startup --corner typical --samples 0
	$(VENV)/bin/python scripts/plot_startup.py $(STARTUP) $@

# controller through the stock OpenROAD flow, in build/flow
.PHONY: flow
flow:
	bash flow/run.sh build/flow

# datasheet tables and curves from the last signoff run of every
# configuration, named by DATASHEET_RUN
DATASHEET_RUN ?= signoff run of signoff/sopra.toml and signoff/sopra_ref.toml

.PHONY: datasheet
datasheet: | $(VENV)/bin/python
	$(VENV)/bin/python scripts/datasheet.py build/signoff "$(DATASHEET_RUN)"

clean:
	rm -rf build
