# ----------------------------------------------------------------------------
# Makefile : build, main job, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG   := signoff/lomfiberfrontend.toml
STIMULI  := bench/stim/stim_eye.inc bench/stim/stim_link.inc
PRBS     := tclsh scripts/prbs7_pwl.tcl

.PHONY: all build stimuli sim test unit signoff lock clean

all: build

# ============================================================================
# Build
# ============================================================================

build: build/sequencer.vvp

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
