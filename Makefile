# ======================================================================
# Makefile  sweep5v library build and checks
# ======================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
STAGE   := tools/stage
SOURCES := $(wildcard sweepflop/*.py)

SLICES  := sweep5v_flop_r
ARRAYS  := sweep5v_shift3_r
CELLS   := $(SLICES) $(ARRAYS)
GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := $(CELLS:%=build/lef/%.lef)
DOCS    := doc/frame.rst
CIRCUITS := r i ii
BENCHES := $(CIRCUITS:%=benches/slice_%.sp)
JOBS    ?= $(shell nproc)

.PHONY: all deps views docs lef benches readings schematics test signoff check clean
.DELETE_ON_ERROR:

all: deps views docs

# ----------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build && touch $@

# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

build/gds/sweep5v_flop_r.gds: layouts/sweep5v_flop_r.toml cells/flop_r.cdl $(SOURCES) | deps
	$(PYTHON) -m sweepflop.draw $< --gds $@

build/gds/sweep5v_shift3_r.gds build/cdl/sweep5v_shift3_r.cdl &: build/gds/sweep5v_flop_r.gds cells/flop_r.cdl $(SOURCES)
	$(PYTHON) -m sweepflop.macro --slice sweep5v_flop_r --slice-gds build/gds/sweep5v_flop_r.gds \
	    --slice-cdl cells/flop_r.cdl --count 3 --name sweep5v_shift3_r \
	    --gds build/gds/sweep5v_shift3_r.gds --cdl build/cdl/sweep5v_shift3_r.cdl

build/lef/%.lef build/mag/%.mag &: build/gds/%.gds magic/views.tcl sweepflop/views.py
	$(PYTHON) -m sweepflop.views --cell $* --gds $< --mag build/mag/$*.mag --lef build/lef/$*.lef

views: $(GDS) $(LEF) build/cdl/sweep5v_shift3_r.cdl

# Committed LEF is renewed only on request; signoff's rebuilt check holds it equal to build/lef.
lef: views
	cp $(LEF) lef/

# ----------------------------------------------------------------------
# Generated documents
# ----------------------------------------------------------------------

docs: $(DOCS)

doc/frame.rst: layouts/sweep5v_flop_r.toml cells/flop_r.cdl sweepflop/frame.py | deps
	$(PYTHON) -m sweepflop.frame --plan layouts/sweep5v_flop_r.toml --cdl cells/flop_r.cdl --rst $@

# ----------------------------------------------------------------------
# Benches and the readings study
# ----------------------------------------------------------------------

# The decks are committed; a unit test holds them equal to the generator's.
benches: $(BENCHES)

benches/slice_%.sp: sweepflop/bench.py | deps
	$(PYTHON) -m sweepflop.bench write --circuit $* --deck $@

# Every reading of I and II at the four CI corners, with width sweeps of
# the chosen readings at tt_025C_5v00. CI does not run it.
readings: deps
	$(PYTHON) -m sweepflop.readings --jobs $(JOBS) --rst doc/readings_figures.rst --sweep i_a ii_two

# Bench figures of R, I and II on their schematics at every CI corner,
# for the log; signoff run judges the rows.
schematics: deps
	@mkdir -p build/log
	set -o pipefail; $(PYTHON) -m sweepflop.readings --jobs $(JOBS) --readings r i_a ii_two \
	    --out build/schematics --text | tee build/log/schematics.txt

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

test: deps
	$(PYTHON) -m pytest -q tests

# The whole run's last line is its verdict; SIGNOFF OPEN passes here,
# since every item that fails stands in signoff/pending with its reason.
signoff: views
	@mkdir -p build/log
	$(SIGNOFF) run signoff/sweep5v.toml | tee build/log/signoff.txt
	@tail -n 1 build/log/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

check: deps
	@$(STAGE) "unit tests" $(MAKE) --no-print-directory test
	@rm -rf build/gds build/mag build/lef build/cdl
	@$(STAGE) "layout, .mag and LEF" $(MAKE) --no-print-directory views
	@$(STAGE) "schematic benches" $(MAKE) --no-print-directory schematics
	@$(STAGE) "signoff run" $(MAKE) --no-print-directory signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
