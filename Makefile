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

# The Verilog specify block is read from the typical corner's Liberty.
TIMING_CORNER := tt_025C_5v00
VERILOG := $(SLICES:%=build/verilog/%.v)

.PHONY: all deps views docs lef liberty lib corners benches readings seeds schematics test built-test \
        signoff check clean
.DELETE_ON_ERROR:

all: deps views liberty docs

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

# The placer writes the column order, the router its track plan, and the
# generator draws the slice from both; the grid check reads the frame only.
build/place/sweep5v_flop_r.toml: cells/flop_r.cdl $(SOURCES) | deps
	$(PYTHON) -m sweepflop.place --cell sweep5v_flop_r --cdl $< --out $@

build/route/%.toml: build/place/%.toml $(SOURCES)
	$(PYTHON) -m sweepflop.route $< --out $@

build/gds/sweep5v_flop_r.gds: build/route/sweep5v_flop_r.toml cells/flop_r.cdl $(SOURCES)
	$(PYTHON) -m sweepflop.draw $< --gds $@
	$(PYTHON) -m sweepflop.gridcheck --gds $@ --cell sweep5v_flop_r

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
# Extraction, characterisation and timing views
# ----------------------------------------------------------------------

# signoff extract writes the very netlist that its own checks simulate.
build/extracted/%.spice: build/gds/%.gds
	$(SIGNOFF) extract signoff/sweep5v.toml $* --out build/extract/$*

# The characteriser empties build/lib and build/characterise, so a corner
# that it leaves out has no stale Liberty there.
build/characterise/ci.done: build/extracted/sweep5v_flop_r.spice build/lef/sweep5v_flop_r.lef \
                            $(SOURCES) signoff/sweep5v.limits.toml
	$(PYTHON) -m sweepflop.characterise --netlist build/extracted/sweep5v_flop_r.spice \
	    --lef build/lef/sweep5v_flop_r.lef --corners ci --jobs $(JOBS) \
	    --lib build/lib --report build/characterise --rst build/characterise/figures.rst
	@touch $@

build/verilog/%.v: build/characterise/ci.done
	@mkdir -p $(@D)
	$(PYTHON) -m sweepflop.verilog --lib build/lib/sweep5v__$(TIMING_CORNER).lib --cell $* --out $@

liberty: build/characterise/ci.done $(VERILOG)

# Committed Liberty and Verilog are renewed only on request, as LEF is.
lib: liberty
	rm -f lib/*.lib
	cp build/lib/*.lib lib/
	cp $(VERILOG) verilog/
	cp build/characterise/figures.rst doc/characterisation_figures.rst

# The four corners that CI leaves out, checked by a second configuration.
corners: build/extracted/sweep5v_flop_r.spice build/lef/sweep5v_flop_r.lef | deps
	$(PYTHON) -m sweepflop.characterise --netlist build/extracted/sweep5v_flop_r.spice \
	    --lef build/lef/sweep5v_flop_r.lef --corners other --jobs $(JOBS) \
	    --lib build/lib_other --report build/characterise_other
	@mkdir -p build/log
	$(SIGNOFF) run signoff/sweep5v_corners.toml --only liberty,arcs | tee build/log/corners.txt
	@tail -n 1 build/log/corners.txt | grep -Eq '^SIGNOFF (PASS|PARTIAL)'

# ----------------------------------------------------------------------
# Generated documents
# ----------------------------------------------------------------------

docs: $(DOCS)

doc/frame.rst: sweepflop/frame.py | deps
	$(PYTHON) -m sweepflop.frame --rst $@

# ----------------------------------------------------------------------
# Benches and the readings study
# ----------------------------------------------------------------------

# The decks are committed; a unit test holds them equal to the generator's.
benches: $(BENCHES)

benches/slice_%.sp: sweepflop/bench.py | deps
	$(PYTHON) -m sweepflop.bench write --circuit $* --deck $@

# Every reading of I and II at the study's sizing and the four CI corners,
# with width sweeps of two readings at tt_025C_5v00. CI does not run it.
readings: deps
	$(PYTHON) -m sweepflop.readings --study --jobs $(JOBS) --rst doc/readings_figures.rst --sweep i_a ii_one

# The least-change search for the seeds of I and II (architecture Section
# 2), which writes its part of the same figures file. CI does not run it.
seeds: deps
	$(PYTHON) -m sweepflop.seeds --jobs $(JOBS) --rst doc/readings_figures.rst

# Bench figures of R, I and II on their schematics at every CI corner,
# for the log; signoff run judges the rows.
schematics: deps
	@mkdir -p build/log
	set -o pipefail; $(PYTHON) -m sweepflop.readings --jobs $(JOBS) --readings r i_a ii_one \
	    --out build/schematics --text | tee build/log/schematics.txt

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

test: deps
	$(PYTHON) -m pytest -q tests --ignore=tests/built

# Tests that read the built library: the max_transition chain and the
# figures that signoff does not simulate again.
built-test: liberty
	$(PYTHON) -m pytest -q tests/built

# The whole run's last line is its verdict; SIGNOFF OPEN passes here,
# since every item that fails stands in signoff/pending with its reason.
signoff: views liberty
	@mkdir -p build/log
	$(SIGNOFF) run signoff/sweep5v.toml | tee build/log/signoff.txt
	@tail -n 1 build/log/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

check: deps
	@$(STAGE) "unit tests" $(MAKE) --no-print-directory test
	@rm -rf build/place build/route build/gds build/mag build/lef build/cdl build/extracted build/lib build/verilog build/characterise
	@$(STAGE) "layout, .mag and LEF" $(MAKE) --no-print-directory views
	@$(STAGE) "extraction" $(MAKE) --no-print-directory build/extracted/sweep5v_flop_r.spice
	@$(STAGE) "characterisation" $(MAKE) --no-print-directory liberty
	@$(STAGE) "characterisation tests" $(MAKE) --no-print-directory built-test
	@$(STAGE) "schematic benches" $(MAKE) --no-print-directory schematics
	@$(STAGE) "signoff run" $(MAKE) --no-print-directory signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
