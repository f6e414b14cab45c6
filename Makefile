# ---------------------------------------------------------------------------
# Makefile  -  SOPRA controller build and sign-off runs
# ---------------------------------------------------------------------------
IVERILOG ?= iverilog
SIGNOFF  ?= signoff
CONFIG   := signoff/sopra.toml
VVP      := build/rtl/sopra_ctrl.vvp

.PHONY: ctrl conversion test clean

ctrl: $(VVP)

# Icarus image for d_cosim's ivlng
$(VVP): rtl/sopra_ctrl.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

conversion: ctrl
	$(SIGNOFF) sim $(CONFIG) conversion --corner typical --at fraction=0.5

test: ctrl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
