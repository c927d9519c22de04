# yelenv: build, tests and sign-off

PYTHON ?= python3
# Every configuration in signoff/, less the limits files that they include
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test signoff decode-tt lock sources

all: cosim tables gds extracted model

include mk/logic.mk
include mk/tables.mk
include mk/layout.mk
include mk/model.mk
include mk/flow.mk
include mk/comparator.mk

# Committed generated source: it must equal what its generator writes now.
sources:
	mkdir -p build
	$(PYTHON) -m yelenv.prbs --preamble 4 --bits 32 --output build/decode_source.inc
	cmp build/decode_source.inc benches/decode_source.inc

test: all sources
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, which saves the minute that signoff/core.toml takes
# on its own. Each log is printed once both are done.
signoff: all
	@mkdir -p build/ci
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > build/ci/$$name.log 2>&1; echo $$? > build/ci/$$name.status ) & \
	done; wait; \
	failed=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/ci/$$name.log; \
		[ "$$(cat build/ci/$$name.status)" = 0 ] || failed=1; \
	done; exit $$failed

check: test signoff

# Main job: the whole circuit decoding at typical, with its plot. Its configuration holds the
# decode bench alone, so only the one run at tt is made.
decode-tt: all
	signoff sim signoff/main_job/decode.toml decode --corner tt
	$(PYTHON) -m yelenv.plot_decode build/signoff/decode_main.sim.decode/spec/decode/tt doc/decode_tt.png \
		--title "decode bench, extracted core, tt 1.8 V 27 C"

# Refresh the copy of the locked limits (run by hand, never in CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .
