KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

export TMPDIR ?= /tmp

.PHONY: all build test unit signoff pending typical ron-sweep clean

all: build

# SEQUENCER
build: build/seq/chopper_seq.spice

build/seq/chopper_seq.json: rtl/chopper_seq.sv flow/synth.tcl
	yosys -q -c flow/synth.tcl

build/seq/chopper_seq.spice: build/seq/chopper_seq.json scripts/netlist_spice.tcl
	tclsh scripts/netlist_spice.tcl $< $(KIT_CELLS) $@

# CHECKS
test: build signoff pending unit

unit:
	tclsh tests/run.tcl

signoff: build
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run -j $(JOBS) $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# MAIN JOB AT THE TYPICAL CORNER
typical: build
	signoff sim signoff/kerchop.toml modulator --corner tt

# SWITCH ON-RESISTANCE SWEEP
ron-sweep:
	tclsh scripts/ron_sweep.tcl tt
	tclsh scripts/ron_sweep.tcl ss_cold

clean:
	rm -rf build
