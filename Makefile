# =============================================================================
# Makefile : Busrill sign-off, tests and single-bench runs
# =============================================================================
SHELL   := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= function
CORNER  ?= tt

.PHONY: signoff test check sim setup clean

# ---------------------------------------------------------------------------
# Setup
# ---------------------------------------------------------------------------
setup:
	python3 -m pip install --quiet -r requirements.txt

# ---------------------------------------------------------------------------
# Main job: every bench through signoff, then the results table
# ---------------------------------------------------------------------------
signoff: setup
	set -o pipefail; mkdir -p build; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).log || exit 1; \
	done
	cat build/signoff/busrill/spec/table.md
	cat signoff/pending

# ---------------------------------------------------------------------------
# Tests: measurement code, then sign-off of every configuration
# ---------------------------------------------------------------------------
test:
	python3 -m pytest -q

check: test
	set -o pipefail; mkdir -p build; for config in $(CONFIGS); do \
	  signoff run $$config 2>&1 | tee build/$$(basename $$config .toml).log || exit 1; \
	  tail -n 1 build/$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || exit 1; \
	done

# ---------------------------------------------------------------------------
# One bench at one corner, while designing
# ---------------------------------------------------------------------------
sim:
	signoff sim signoff/busrill.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
