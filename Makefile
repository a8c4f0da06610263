# ----------------------------------------------------------------------------
# Makefile : build, main job, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG   := signoff/lomfiberfrontend.toml
STIMULI  := bench/stim/stim_eye.inc bench/stim/stim_link.inc
PRBS     := tclsh scripts/prbs7_pwl.tcl

.PHONY: all tools build stimuli sim test unit signoff lock clean

all: build

# ============================================================================
# Tools
# ============================================================================
# signoff, ngspice with XSPICE and the PDK come with the machine. Debian
# packages stand in for the others where they are missing.

PACKAGES := tclsh:tcl make:make patch:patch iverilog:iverilog ngspice:ngspice

tools:
	@missing=""; for entry in $(PACKAGES); do \
	    command -v $${entry%%:*} >/dev/null 2>&1 || missing="$$missing $${entry#*:}"; \
	done; \
	if [ -n "$$missing" ]; then apt-get update -qq && apt-get install -y -qq $$missing; fi
	@command -v signoff >/dev/null 2>&1 || { echo "signoff is not installed"; exit 1; }
	@test -d "$${PDK_ROOT:-/opt/pdk}/sky130A" || { echo "no sky130A under PDK_ROOT"; exit 1; }

# ============================================================================
# Build
# ============================================================================

build: tools build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

stimuli: $(STIMULI)

bench/stim/stim_eye.inc: scripts/prbs7_pwl.tcl scripts/prbs.tcl
	$(PRBS) -name stim_eye -start 100e-9 -bits 254 -before 64/127.0 -after 64/127.0 > $@

bench/stim/stim_link.inc: scripts/prbs7_pwl.tcl scripts/prbs.tcl
	$(PRBS) -name stim_link -start 1e-6 -bits 5000 > $@

# ============================================================================
# Main job and tests
# ============================================================================

sim: build
	signoff sim $(CONFIG) link --corner tt

unit:
	tclsh tests/all.tcl

signoff: build
	signoff run $(CONFIG)

lock:
	signoff lock

test: build unit lock signoff

clean:
	rm -rf build
