# ---------------------------------------------------------------------------
# Makefile  set-up, main job and tests of paceline
# ---------------------------------------------------------------------------

export CARGO_HOME ?= $(CURDIR)/.cargo-home
CARGO    := cargo
PACELINE := target/release/paceline
# wall and CPU seconds of each step, for reports/budget.md
TIMED    := /usr/bin/time -a -o build/steps.txt -f "%C | %e s wall | %U s user | %S s sys"

.PHONY: install build flow test

install:
	bash .ci/install
	mkdir -p build
	rm -f build/steps.txt

build: install
	$(TIMED) $(CARGO) build --release --locked

# main job: the fixed sample, kit to Liberty
flow: build
	$(TIMED) $(PACELINE) flow

# unit and integration tests, the flow, the temperature sweep of the
# datasheet, then signoff's verdict on the CI configurations at the typical
# and at the automotive corners
test: build
	$(TIMED) $(CARGO) test --release --locked
	$(TIMED) $(PACELINE) flow
	$(TIMED) $(PACELINE) temperature
	$(TIMED) bash .ci/verdict signoff/paceline.toml signoff/paceline-corners.toml
	cat build/steps.txt
