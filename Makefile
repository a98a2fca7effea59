KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

export TMPDIR ?= /tmp

.PHONY: all build test release unit signoff pending typical ron-sweep crossings sine-headroom sndr-rates plots clean

all: build

# SEQUENCER
build: build/seq/chopper_seq.spice build/layout/integrator1.gds build/extracted/integrator1_merged.spice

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

# RELEASE
# The release bars on every configuration: nothing may stand open.
release: build
	@for config in $(CONFIGS); do \
	  echo "signoff run --release $$config"; \
	  signoff run --release -j $(JOBS) $$config || exit 1; \
	done
	$(MAKE) pending unit

# MAIN JOB AT THE TYPICAL CORNER
typical: build
	signoff sim signoff/kerchop.toml modulator --corner tt

# SWITCH ON-RESISTANCE SWEEP
ron-sweep:
	tclsh scripts/ron_sweep.tcl tt
	tclsh scripts/ron_sweep.tcl ss_cold

# CROSSED CORNERS
# Each block's shortest bench at the crossings of sweeps/crossed.toml, outside
# CI. Run with -j to use the cores; the logs stay in build/crossed.
CROSSED_CORNERS := ss_cold_passives_low ff_hot_low_supply ff_cold_high_supply ss_hot_high_supply tt_hot_low_supply
CROSSED_BENCHES := ota1 ota2 bias comparator clockgen noise
CROSSED_LOGS := $(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSED_CORNERS),build/crossed/$(bench).$(corner).log))

crossings: $(CROSSED_LOGS)
	@grep -h '^row ' $^

build/crossed/%.log: build/seq/chopper_seq.spice build/extracted/integrator1_merged.spice
	@mkdir -p $(@D)
	signoff sim sweeps/crossed.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) --samples 0 \
	  --out build/crossed/$* > $@ 2>&1 || { cat $@; exit 1; }

# LONG SINE
# The -6 dBFS 5 kHz sine over 1100 cycles at ss_cold, for the headroom of both
# integrators and OTA1's output cascodes (about two hours on one core).
sine-headroom: build/long/modulator_sine.ss_cold.log
	@grep -h ' = ' $<

build/long/modulator_sine.ss_cold.log: build/seq/chopper_seq.spice build/extracted/integrator1_merged.spice
	@mkdir -p $(@D)
	signoff sim sweeps/long.toml modulator_sine --corner ss_cold --samples 0 \
	  --out build/long/modulator_sine > $@ 2>&1 || { cat $@; exit 1; }

# MODEL SWEEPS AT EVERY CHOPPER RATE
# The model's amplitude sweep at fs/2, fs/4, fs/8 and fs/16 at each corner,
# with its block runs. Run with -j4; the logs stay in build/rates.
RATE_CORNERS := tt ss_cold ss_hot ff_hot
RATE_LOGS := $(foreach corner,$(RATE_CORNERS),build/rates/sndr_rates.$(corner).log)

sndr-rates: $(RATE_LOGS)
	@grep -H 'sndr_db\|dr_db\|peak_amplitude\|inband_noise' $^

build/rates/sndr_rates.%.log: build/extracted/integrator1_merged.spice
	@mkdir -p $(@D)
	signoff sim sweeps/long.toml sndr_rates --corner $* --samples 0 \
	  --out build/rates/$* > $@ 2>&1 || { cat $@; exit 1; }

# DATASHEET CURVES
# From the sndr runs of the last signoff run of signoff/kerchop.toml.
plots:
	tclsh scripts/plots.tcl build/signoff/kerchop

clean:
	rm -rf build

# LAYOUT
# Magic draws integrator1 with its ota1 and bootswitch cells. The picture is
# rendered by the klayout module of $(PYTHON_EXE).
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

layout: build/layout/integrator1.gds

build/layout/integrator1.gds: $(filter-out layout/plot.tcl,$(wildcard layout/*.tcl))
	$(MAGIC) layout/integrator1.tcl

# The benches simulate Magic's extraction with each drawn device's fingers
# merged. merged= lets signoff extract the layout before that file exists.
build/extracted/integrator1_merged.spice: build/layout/integrator1.gds scripts/merge_fingers.tcl
	signoff extract -D merged= signoff/integrator1.toml integrator1
	tclsh scripts/merge_fingers.tcl build/extracted/integrator1.spice $@

layout-png: build/layout/integrator1.gds
	tclsh layout/plot.tcl
