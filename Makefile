# achroma-linestore

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# one signoff job per 5 GB of free memory, at most one per core: a macro-level
# run holds about 3 GB after the kit's devices are expanded
JOBS ?= $(shell awk -v cores=$$(nproc) '/MemAvailable/ {jobs = int($$2 / 5e6); if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs}' /proc/meminfo)

.PHONY: all build benches macro check test signoff clean

all: macro

include rtl/sequencer.mk

build: sequencer benches

# decks typed out by the generator must match what is committed
benches:
	@mkdir -p build/benches
	$(PYTHON) benches/generate.py --out build/benches
	@for deck in build/benches/*.sp; do \
	  cmp -s $$deck benches/$$(basename $$deck) || { echo "benches/$$(basename $$deck) differs from benches/generate.py"; exit 1; }; \
	done

# main job: store and return at typical
macro: build
	$(SIGNOFF) sim signoff/linestore.toml macro --corner tt

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) $$config || exit 1; done

check: test signoff

clean:
	rm -rf build
