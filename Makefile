# =============================================================================
# Makefile : Busrill sign-off, tests and single-bench runs
# =============================================================================
SHELL   := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= function
CORNER  ?= tt

SAMPLES ?= 300
JOBS    ?= 2

.PHONY: signoff test check sim setup clean crossings mismatch split layout yield model-psrr datasheet noise logic flow

# ---------------------------------------------------------------------------
# Setup
# ---------------------------------------------------------------------------
setup:
	python3 -m pip install --quiet -r requirements.txt

# ---------------------------------------------------------------------------
# Main job: every bench through signoff, then the results table
# ---------------------------------------------------------------------------
signoff: setup layout
	set -o pipefail; mkdir -p build; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).log || exit 1; \
	done
	cat build/signoff/busrill/spec/table.md
	cat signoff/pending

# ---------------------------------------------------------------------------
# Tests: measurement code, then sign-off of every configuration. The finger
# test extracts the drawn cells, so the layout is built first.
# ---------------------------------------------------------------------------
test: layout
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

# ---------------------------------------------------------------------------
# Generated split copy of the wiring for the iq bench
# ---------------------------------------------------------------------------
split:
	python3 benches/make_split.py

# ---------------------------------------------------------------------------
# Crossings that no sign-off corner holds (benches/crossings/crossings.toml),
# JOBS ngspice runs at once; results table in build/crossings/table.rst
# ---------------------------------------------------------------------------
crossings:
	python3 benches/make_split.py --check
	JOBS=$(JOBS) python3 benches/crossings/run.py

# ---------------------------------------------------------------------------
# Mismatch: output_error_mismatch over SAMPLES samples (300 by default), and
# 30 seeds of the pair alone against sqrt(2) A / sqrt(WL), on JOBS cores
# ---------------------------------------------------------------------------
mismatch:
	set -o pipefail; mkdir -p build/mismatch; \
	signoff sim signoff/busrill.toml static --corner tt --samples $(SAMPLES) -j $(JOBS) \
	  --out build/mismatch/static | tee build/mismatch/static.log; \
	status=$$?; [ $$status -le 1 ] || exit $$status
	set -o pipefail; signoff sim benches/mismatch/pair.toml pair_offset --corner tt --samples 30 -j $(JOBS) --schematic \
	  --out build/mismatch/pair | tee build/mismatch/pair.log; \
	status=$$?; [ $$status -le 1 ] || exit $$status
	python3 benches/mismatch/pelgrom.py build/mismatch/pair

# ---------------------------------------------------------------------------
# Accuracy yield at tt: the static model, each matched device's spread under
# the kit's mismatch models (two samples) and the pair's gm weight, then
# 200,000 draws of the model (build/yield/yield.txt)
# ---------------------------------------------------------------------------
yield:
	set -o pipefail; mkdir -p build/yield; \
	signoff sim signoff/busrill.toml model --corner tt --out build/yield/model | tee build/yield/model.log; \
	status=$$?; [ $$status -le 1 ] || exit $$status
	python3 benches/yield/make_spread.py --check
	set -o pipefail; signoff sim benches/yield/yield.toml spread --corner tt --samples 2 -j $(JOBS) \
	  --out build/yield/spread | tee build/yield/spread.log
	set -o pipefail; signoff sim benches/mismatch/pair.toml pair_offset --corner tt --schematic \
	  --out build/yield/pair | tee build/yield/pair.log
	python3 -m busrill.model_yield build/yield

# ---------------------------------------------------------------------------
# Supply rejection of the model, |1 + T| / |A_s|, against the psrr testbench
# at the five corners (build/model/psrr/model_psrr.txt)
# ---------------------------------------------------------------------------
model-psrr:
	set -o pipefail; mkdir -p build/model; \
	signoff sim signoff/busrill.toml psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j $(JOBS) \
	  --out build/model/psrr | tee build/model/psrr.log; \
	status=$$?; [ $$status -le 1 ] || exit $$status
	python3 -m busrill.model_psrr build/model/psrr

# ---------------------------------------------------------------------------
# Output noise at tt: block and whole-circuit .noise runs, two at a time, and
# the noise model against the whole circuit, into build/noise
# ---------------------------------------------------------------------------
noise:
	python3 benches/noise/run.py

# ---------------------------------------------------------------------------
# ctrl: bench and reset test in Icarus, stock OpenROAD flow to routed
# ---------------------------------------------------------------------------
logic:
	python3 benches/logic/run.py

flow:
	python3 flow/run.py

# ---------------------------------------------------------------------------
# Drawn cells: GDS into build/gds, plots into doc
# ---------------------------------------------------------------------------
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# The kit's PCell library writes its preprocessed modules under fixed names
# in TMPDIR, so each build takes a folder of its own: the planted faults
# build their copies at the same time.
layout:
	set -e; tmp=$$(mktemp -d); trap 'rm -rf "$$tmp"' EXIT; \
	for cell in pair divider buffer; do TMPDIR=$$tmp $(KLAYOUT) -r layout/$$cell.py; done

# ---------------------------------------------------------------------------
# Datasheet curves and tables into doc/datasheet, and the README's results
# table, from one run's build folder: sign-off, noise, yield and crossings.
# RUN names that run.
# ---------------------------------------------------------------------------
RUN ?= the last runs in build/

datasheet:
	python3 doc/make_datasheet.py --run "$(RUN)"

clean:
	rm -rf build
