# ------------------------------------------------------------------------------
# Makefile : build libcage, write the views, run the tests and sign-off
# ------------------------------------------------------------------------------

export CARGO_HOME  ?= $(CURDIR)/.cargo-home
export RUSTUP_HOME ?= /root/.rustup
export PATH        := /root/.cargo/bin:$(PATH)

LIBCAGE   := target/release/libcage
FICC      := build/ficc
SIGNOFF   := signoff/nvreg8.toml
SOURCES   := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

.PHONY: all test unit own-checks signoff clean

all: $(FICC)/ficc.gds

$(LIBCAGE): $(SOURCES)
	cargo build --release --locked
	touch $@

$(FICC)/ficc.gds: $(LIBCAGE)
	rm -rf $(FICC)
	$(LIBCAGE) cap --target 30f --kit sky130A --out $(FICC)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: unit own-checks signoff

unit:
	cargo test --release --locked

own-checks: all
	$(LIBCAGE) cage-check $(FICC)/ficc.gds
	$(LIBCAGE) cage-check $(FICC)/ficc_probe.gds
	signoff extract $(SIGNOFF) ficc ficc_probe comb_probe
	$(LIBCAGE) compare --pred $(FICC)/ficc.pred.spice --extracted build/extracted

signoff: all
	signoff run $(SIGNOFF)

clean:
	rm -rf build target
