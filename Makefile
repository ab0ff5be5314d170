# ------------------------------------------------------------------------------
# Makefile : build libcage, write the views, run the tests and sign-off
# ------------------------------------------------------------------------------

export CARGO_HOME  ?= $(CURDIR)/.cargo-home
export RUSTUP_HOME ?= /root/.rustup
export PATH        := /root/.cargo/bin:$(PATH)

LIBCAGE   := target/release/libcage
NVREG8    := build/nvreg8
SIGNOFF   := signoff/nvreg8.toml
SOURCES   := Cargo.toml Cargo.lock $(shell find src -name '*.rs' -o -name '*.tsv')
EXTRACTED := ficc ficc_probe comb_probe nvpair nvslice

.PHONY: all views test unit own-checks signoff sae-room verilog-check datasheet characterise clean

all: $(NVREG8)/ficc.gds

$(LIBCAGE): $(SOURCES)
	cargo build --release --locked
	touch $@

$(NVREG8)/design.toml: $(LIBCAGE)
	rm -rf $(NVREG8)
	$(LIBCAGE) size --bits 8 --dvth 0.1 --vdd 1.8 --vcg-read 1.4 --out $(NVREG8)

$(NVREG8)/ficc.gds: $(NVREG8)/design.toml
	$(LIBCAGE) emit --views spice,gds,lef,verilog $(NVREG8)

# Writes the views again from the sized design, which a fault's build needs
# where the sizing itself would refuse the planted change
views: $(LIBCAGE)
	$(LIBCAGE) emit --views spice,gds,lef,verilog $(NVREG8)

# Writes the device table anew from the kit's models
characterise:
	python3 scripts/characterise.py

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

# The sign-off runs beside the unit tests and own checks, and the steps that
# read its run follow it. Its Monte Carlo fault runs one restore at a time,
# so the other cores are free for them.
test: all
	$(MAKE) -j3 --output-sync=target unit own-checks signoff
	$(MAKE) AFTER_SIGNOFF=1 sae-room verilog-check datasheet

# Inside test, the steps after the sign-off read the run that test made
RUN_SIGNOFF := $(if $(AFTER_SIGNOFF),,signoff)
RUN_OWN     := $(if $(AFTER_SIGNOFF),,own-checks)

unit:
	cargo test --release --locked
	python3 -m unittest discover -s tests -p 'test_*.py'

own-checks: all
	python3 scripts/characterise.py --check
	$(LIBCAGE) cage-check $(NVREG8)/ficc.gds
	$(LIBCAGE) cage-check $(NVREG8)/ficc_probe.gds
	$(LIBCAGE) cage-check $(NVREG8)/nvpair.gds
	$(LIBCAGE) cage-check $(NVREG8)/nvpair_x2.gds
	$(LIBCAGE) cage-check $(NVREG8)/nvslice.gds
	$(LIBCAGE) cage-check $(NVREG8)/nvslice_x2.gds
	python3 scripts/antenna.py $(NVREG8)/nvslice.gds
	$(LIBCAGE) cage-check $(NVREG8)/nvreg8.gds
	python3 scripts/antenna.py $(NVREG8)/nvreg8.gds > $(NVREG8)/antenna.txt || \
		{ cat $(NVREG8)/antenna.txt; rm -f $(NVREG8)/antenna.txt; exit 1; }
	tail -n 1 $(NVREG8)/antenna.txt
	$(LIBCAGE) leak-check $(NVREG8)
	signoff extract --out build/signoff_extract $(SIGNOFF) $(EXTRACTED)
	$(LIBCAGE) compare --pred $(NVREG8)/ficc.pred.spice --extracted build/extracted
	$(LIBCAGE) compare --pairs build/extracted/nvpair.spice
	$(LIBCAGE) compare --pairs build/extracted/nvslice.spice
	$(LIBCAGE) compare --bitlines build/extracted/nvslice.spice --pred $(NVREG8)/nvslice.pred.spice
	$(LIBCAGE) pair-check $(NVREG8) build/extracted/nvpair.spice

signoff: all
	signoff run $(SIGNOFF)

# The register's SAE edge inside the slice's window, from the restore runs
sae-room: $(RUN_SIGNOFF)
	python3 scripts/sae_room.py

# The Verilog model against the Q that the pattern bench gave at each corner,
# and against the Q of restores at tt outside the datasheet's sequence: RE
# shorter than its least width, and CG at the read level for part of RE
PATTERN_STEPS = build/signoff/nvreg8/spec/pattern/*/pattern_steps.txt
MODEL_CASES = build/model_cases
verilog-check: $(RUN_SIGNOFF)
	@set -e; files=$$(ls $(PATTERN_STEPS) 2>/dev/null || true); \
	corners=$$(grep -c '^\[\[corner\]\]' signoff/nvreg8.limits.toml); \
	test "$$(echo $$files | wc -w)" -eq "$$corners" || { echo "verilog-check: $$(echo $$files | wc -w) of $$corners corners in $(PATTERN_STEPS)" >&2; exit 1; }; \
	for f in $$files; do python3 scripts/verilog_check.py $(NVREG8)/nvreg8.v $$f; done
	signoff sim $(SIGNOFF) short_restore partial_cg --corner tt -j 2 --out $(MODEL_CASES)
	python3 scripts/verilog_check.py $(NVREG8)/nvreg8.v $(MODEL_CASES)/spec/short_restore/tt/short_restore_steps.txt
	python3 scripts/verilog_check.py $(NVREG8)/nvreg8.v $(MODEL_CASES)/spec/partial_cg/tt/partial_cg_steps.txt

# The datasheet with the figures of the run and the antenna report of own-checks
datasheet: $(RUN_SIGNOFF) $(RUN_OWN)
	$(LIBCAGE) emit --views datasheet $(NVREG8) --run build/signoff/nvreg8

clean:
	rm -rf build target
