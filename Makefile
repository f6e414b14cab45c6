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

# the kit's PCells register through KLAYOUT_PATH
PDK_ROOT ?= /opt/pdk
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# every configuration in signoff/, without the locked limits
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

STARTUP  := build/signoff/sopra.sim.ref_startup/spec/ref_startup/typical/startup.txt

.PHONY: ctrl layout conversion test plots crossings mismatch clean

ctrl: $(VVP)

layout: $(LAYOUT)

# Icarus image for d_cosim's ivlng
$(VVP): rtl/sopra_ctrl.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

# drawn reference from the kit's PCells
$(LAYOUT): layout/sopra_ref.py
	$(KLAYOUT) -r layout/sopra_ref.py -rd out=$@

# one conversion at half the reference, typical corner
conversion: ctrl layout
	$(SIGNOFF) sim $(CONFIG) conversion --corner typical --at fraction=0.5 --samples 0

# the layout rule script's own tests, then the sign-off of every
# configuration; a failed one fails the test
test: ctrl layout
	@status=0; $(PYTHON) tests/test_layout_rules.py || status=1; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# block benches once at the crossing corners, outside CI
CROSS_CONFIG  := sweeps/crossings.toml
CROSS_CORNERS := slow_cold fast_hot_low fast_cold_wcs slow_hot_bcs slow_fast_cold fast_slow_cold
CROSS_BENCHES := ref_startup ref_tempco ref_branches ref_loops ground_crossing power_down

crossings: ctrl layout
	@for corner in $(CROSS_CORNERS); do \
	    mkdir -p build/crossings/$$corner; \
	    for bench in $(CROSS_BENCHES); do \
	        $(SIGNOFF) sim $(CROSS_CONFIG) $$bench --corner $$corner --samples 0 \
	            --out build/crossings/$$corner/$$bench > build/crossings/$$corner/$$bench.log 2>&1 & \
	    done; wait; \
	done
	$(PYTHON) scripts/crossings_table.py build/crossings > doc/crossings_table.rst

# whole conversion with 10 fixed seeds at typical, outside CI; one fraction
# at a time, since a starved conversion passes signoff's 30 minutes
mismatch: ctrl layout
	@for fraction in 0.1 0.9; do \
	    $(SIGNOFF) sim $(CONFIG) conversion --corner typical --at fraction=$$fraction --samples 10 \
	        --out build/mismatch/fraction_$$fraction > build/mismatch_$$fraction.log 2>&1; \
	done
	$(PYTHON) scripts/mismatch_table.py build/mismatch > doc/mismatch_table.rst

# datasheet plots: reference start-up, drawn reference
plots: doc/ref_startup.png doc/sopra_ref_layout.png

doc/sopra_ref_layout.png: scripts/plot_layout.py $(LAYOUT)
	$(KLAYOUT) -r scripts/plot_layout.py -rd gds=$(LAYOUT) -rd png=$@

$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib numpy

doc/ref_startup.png: scripts/plot_startup.py $(wildcard analog/*.sp) benches/ref_startup.sp $(LAYOUT) | $(VENV)/bin/python
	$(SIGNOFF) sim $(CONFIG) ref_startup --corner typical --samples 0
	$(VENV)/bin/python scripts/plot_startup.py $(STARTUP) $@

clean:
	rm -rf build
