# ---------------------------------------------------------------------------
# Makefile  -  SOPRA controller build, conversion, sign-off and plots
# ---------------------------------------------------------------------------
IVERILOG ?= iverilog
SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIG   := signoff/sopra.toml
VVP      := build/rtl/sopra_ctrl.vvp
VENV     := build/venv

# every configuration in signoff/, without the locked limits
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

STARTUP  := build/signoff/sopra.sim.ref_startup/spec/ref_startup/typical/startup.txt

.PHONY: ctrl conversion test plots clean

ctrl: $(VVP)

# Icarus image for d_cosim's ivlng
$(VVP): rtl/sopra_ctrl.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

# one conversion at half the reference, typical corner
conversion: ctrl
	$(SIGNOFF) sim $(CONFIG) conversion --corner typical --at fraction=0.5 --samples 0

# the sign-off of every configuration; a failed one fails the test
test: ctrl
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# datasheet plot of the reference start-up
plots: doc/ref_startup.png

$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib numpy

doc/ref_startup.png: scripts/plot_startup.py $(wildcard analog/*.sp) benches/ref_startup.sp | $(VENV)/bin/python
	$(SIGNOFF) sim $(CONFIG) ref_startup --corner typical --samples 0
	$(VENV)/bin/python scripts/plot_startup.py $(STARTUP) $@

clean:
	rm -rf build
