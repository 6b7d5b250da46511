# achroma-linestore

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# one linestore job per 5 GB of free memory, at most one per core: a
# macro-level run holds about 3 GB after the kit's devices are expanded, and
# more of them side by side contend for memory (five took a quarter longer
# each than two)
JOBS ?= $(shell awk -v cores=$$(nproc) '/MemAvailable/ {jobs = int($$2 / 5e6); if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs}' /proc/meminfo)

# kit and flow locations come from the environment; .ci/run sets both
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: point it at the folder that holds sky130A)
endif
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BLOCKS := bitcell precharge bitline_hold write_driver sense_amp decoder_row predecoder \
	replica_cell output_bit
ASSEMBLED := column row_decoder replica core

.PHONY: all build benches layout macro check test signoff crossings clean sequencer_flow \
	signoff-linestore

all: macro

include rtl/sequencer.mk

build: sequencer benches layout

# layout: one Magic script a block, run in build/layout, each writing NAME.gds and NAME.mag there
layout: $(LAYOUT_BLOCKS:%=build/layout/%.gds) $(ASSEMBLED:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/slice.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && $(MAGIC) ../../layout/$*.tcl > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; exit 1; }

build/layout/column.gds: $(addprefix build/layout/,bitcell.gds precharge.gds bitline_hold.gds \
	write_driver.gds sense_amp.gds)
build/layout/row_decoder.gds: build/layout/decoder_row.gds build/layout/predecoder.gds
build/layout/replica.gds: build/layout/replica_cell.gds
build/layout/core.gds: $(addprefix build/layout/,row_decoder.gds replica.gds column.gds output_bit.gds)

# decks typed out by the generator must match what is committed
benches:
	@mkdir -p build/benches
	$(PYTHON) benches/generate.py --out build/benches
	@for deck in build/benches/*.sp; do \
	  cmp -s $$deck benches/$$(basename $$deck) || { echo "benches/$$(basename $$deck) differs from benches/generate.py"; exit 1; }; \
	done
	$(PYTHON) -m model.offset_deck --check

# main job: store and return at typical
macro: build
	$(SIGNOFF) sim signoff/linestore.toml macro --corner tt

test: build
	$(PYTHON) -m pytest -q tests

# Configurations run side by side, each printing its report when it ends.
# linestore takes the jobs that memory allows and every other one a single
# job, which the column's 200 short runs finish well within linestore's time.
SIDE_JOBS ?= 1
signoff: build
	@$(MAKE) --no-print-directory -k -O -j $(words $(CONFIGS)) $(CONFIGS:signoff/%.toml=signoff-%)

signoff-linestore:
	$(SIGNOFF) run -j $(JOBS) signoff/linestore.toml

signoff-%:
	$(SIGNOFF) run -j $(SIDE_JOBS) signoff/$*.toml

check: test signoff

# sequencer through the stock OpenROAD flow, into build/sequencer_flow
sequencer_flow:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set: point it at OpenROAD-flow-scripts' flow folder"; exit 1; }
	PDK_ROOT=$(PDK_ROOT) FLOW_HOME=$(FLOW_HOME) $(PYTHON) -m flow.run

# Crossings of the specification's ranges that the five corners leave out, run
# once outside CI; each bench's output lands in build/crossings and the figures
# are recorded in the datasheet
SECTIONS := tt:tt ss:ss_cold ff:ff_hot sf:sf_cold fs:fs_hot
SIM := $(SIGNOFF) sim signoff/linestore.toml

crossings: build
	@mkdir -p build/crossings
	@for section in $(SECTIONS); do corner=$${section#*:}; \
	  for temp in -40 125; do for vdd in 1.62 1.98; do \
	    echo "snm $${section%%:*} $$temp C $$vdd V"; \
	    $(SIM) snm --corner $$corner --at temp=$$temp --at vdd=$$vdd --samples 40 \
	      > build/crossings/snm_$${section%%:*}_$${temp}_$${vdd}.txt || exit 1; \
	  done; done; done
	$(SIM) access --corner ss_cold --at temp=125 > build/crossings/access_ss_125_1.62.txt
	$(SIM) macro --corner ff_hot --at temp=-40 > build/crossings/macro_ff_-40_1.98.txt
	$(SIM) wakeup --corner ff_hot --at temp=-40 > build/crossings/wakeup_ff_-40_1.98.txt
	@grep -h "mismatch:\|^row" build/crossings/*.txt

clean:
	rm -rf build
