# ---------------------------------------------------------------------------
# Makefile  set-up, main job and tests of paceline
# ---------------------------------------------------------------------------

export CARGO_HOME ?= $(CURDIR)/.cargo-home
CARGO := cargo
PACELINE := target/release/paceline

.PHONY: install build flow test

install:
	bash .ci/install

build: install
	$(CARGO) build --release --locked

# main job: the fixed sample, kit to Liberty
flow: build
	$(PACELINE) flow

# unit and integration tests, the flow, then signoff's verdict
test: build
	$(CARGO) test --release --locked
	$(PACELINE) flow
	bash .ci/verdict signoff/paceline.toml
