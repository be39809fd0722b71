# ======================================================================
# Makefile  sweep5v library build and checks
# ======================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
STAGE   := tools/stage
SOURCES := $(wildcard sweepflop/*.py)

SLICES  := sweep5v_flop_r sweep5v_flop_i sweep5v_flop_ii
ARRAYS  := sweep5v_shift3_r sweep5v_shift3_i sweep5v_shift3_ii sweep5v_shift3_rir sweep5v_shift3_r_ii_i
CELLS   := $(SLICES) $(ARRAYS)
NETLISTS := $(SLICES:%=build/extracted/%.spice)
GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := $(CELLS:%=build/lef/%.lef)
DOCS    := doc/frame.rst
CIRCUITS := r i ii
DRAWN   := r i ii
BENCHES := $(CIRCUITS:%=benches/slice_%.sp) $(CIRCUITS:%=benches/energy_%.sp) $(DRAWN:%=benches/edges_%.sp)
JOBS    ?= $(shell nproc)

# The Verilog specify block is read from the typical corner's Liberty.
TIMING_CORNER := tt_025C_5v00
VERILOG := $(SLICES:%=build/verilog/%.v)

.PHONY: all deps views docs lef liberty lib corners benches readings seeds steps deadband montecarlo \
        deadband-runs cold test sim-test built-test signoff datasheets study-test check check-signoff check-beside clean
.DELETE_ON_ERROR:

# The column orders and track plans come from pattern rules, and make
# would delete them as intermediate files once the GDS is drawn.
.SECONDARY: $(SLICES:%=build/place/%.toml) $(SLICES:%=build/route/%.toml)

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

# The placer gives its best column order that the router can route, the
# router its track plan, and the generator draws the slice from both; the
# grid check reads the frame only.
build/route/sweep5v_flop_%.toml build/place/sweep5v_flop_%.toml &: cells/flop_%.cdl $(SOURCES) | deps
	$(PYTHON) -m sweepflop.route --cell sweep5v_flop_$* --cdl $< \
	    --placement-out build/place/sweep5v_flop_$*.toml --out build/route/sweep5v_flop_$*.toml

build/gds/sweep5v_flop_%.gds: build/route/sweep5v_flop_%.toml cells/flop_%.cdl $(SOURCES)
	$(PYTHON) -m sweepflop.draw $< --gds $@
	$(PYTHON) -m sweepflop.gridcheck --gds $@ --cell sweep5v_flop_$*

# Three slices of one circuit, then R, I, R and R, II, I for the seams
# between circuits.
build/gds/sweep5v_shift3_%.gds build/cdl/sweep5v_shift3_%.cdl &: build/gds/sweep5v_flop_%.gds cells/flop_%.cdl $(SOURCES)
	$(PYTHON) -m sweepflop.macro --slice sweep5v_flop_$* --slice-gds build/gds/sweep5v_flop_$*.gds \
	    --slice-cdl cells/flop_$*.cdl --count 3 --name sweep5v_shift3_$* \
	    --gds build/gds/sweep5v_shift3_$*.gds --cdl build/cdl/sweep5v_shift3_$*.cdl

build/gds/sweep5v_shift3_rir.gds build/cdl/sweep5v_shift3_rir.cdl &: build/gds/sweep5v_flop_r.gds build/gds/sweep5v_flop_i.gds \
                                                                     cells/flop_r.cdl cells/flop_i.cdl $(SOURCES)
	$(PYTHON) -m sweepflop.macro --slices sweep5v_flop_r sweep5v_flop_i sweep5v_flop_r \
	    --slice-gds build/gds/sweep5v_flop_r.gds build/gds/sweep5v_flop_i.gds \
	    --slice-cdl cells/flop_r.cdl cells/flop_i.cdl --name sweep5v_shift3_rir \
	    --gds build/gds/sweep5v_shift3_rir.gds --cdl build/cdl/sweep5v_shift3_rir.cdl

build/gds/sweep5v_shift3_r_ii_i.gds build/cdl/sweep5v_shift3_r_ii_i.cdl &: build/gds/sweep5v_flop_r.gds build/gds/sweep5v_flop_ii.gds \
                                                                         build/gds/sweep5v_flop_i.gds \
                                                                         cells/flop_r.cdl cells/flop_ii.cdl cells/flop_i.cdl $(SOURCES)
	$(PYTHON) -m sweepflop.macro --slices sweep5v_flop_r sweep5v_flop_ii sweep5v_flop_i \
	    --slice-gds build/gds/sweep5v_flop_r.gds build/gds/sweep5v_flop_ii.gds build/gds/sweep5v_flop_i.gds \
	    --slice-cdl cells/flop_r.cdl cells/flop_ii.cdl cells/flop_i.cdl --name sweep5v_shift3_r_ii_i \
	    --gds build/gds/sweep5v_shift3_r_ii_i.gds --cdl build/cdl/sweep5v_shift3_r_ii_i.cdl

build/lef/%.lef build/mag/%.mag &: build/gds/%.gds magic/views.tcl sweepflop/views.py
	$(PYTHON) -m sweepflop.views --cell $* --gds $< --mag build/mag/$*.mag --lef build/lef/$*.lef

views: $(GDS) $(LEF) $(ARRAYS:%=build/cdl/%.cdl)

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
CHARACTERISED := $(foreach slice,$(SLICES),--slice $(slice) build/extracted/$(slice).spice build/lef/$(slice).lef)

build/characterise/ci.done: $(NETLISTS) $(SLICES:%=build/lef/%.lef) $(SOURCES) sweepflop/step_comparison.csv \
                            signoff/sweep5v.limits.toml
	$(PYTHON) -m sweepflop.characterise $(CHARACTERISED) --corners ci --jobs $(JOBS) \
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
corners: $(NETLISTS) $(SLICES:%=build/lef/%.lef) | deps
	$(PYTHON) -m sweepflop.characterise $(CHARACTERISED) --corners other --jobs $(JOBS) \
	    --lib build/lib_other --report build/characterise_other
	@mkdir -p build/log
	$(SIGNOFF) run signoff/sweep5v_corners.toml --only liberty,arcs | tee build/log/corners.txt
	@tail -n 1 build/log/corners.txt | grep -Eq '^SIGNOFF (PASS|PARTIAL)'

# The chains and retention of circuits I and II at the cold and slow 3 V
# corners that the CI corners leave out, checked by a third configuration.
cold: build/gds/sweep5v_flop_i.gds build/gds/sweep5v_flop_ii.gds | deps
	@mkdir -p build/log
	$(SIGNOFF) run signoff/sweep5v_cold.toml --only spec | tee build/log/cold.txt
	@tail -n 1 build/log/cold.txt | grep -Eq '^SIGNOFF (PASS|PARTIAL)'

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

benches/edges_%.sp: sweepflop/edges.py sweepflop/characterise.py sweepflop/bench.py sweepflop/steps.py \
                    sweepflop/step_comparison.csv | deps
	$(PYTHON) -m sweepflop.edges write --circuit $* --deck $@

benches/energy_%.sp: sweepflop/energy.py sweepflop/bench.py | deps
	$(PYTHON) -m sweepflop.energy write --circuit $* --deck $@

# Every reading of I and II at the study's sizing and the four CI corners,
# with width sweeps of two readings at tt_025C_5v00. CI does not run it.
readings: deps
	$(PYTHON) -m sweepflop.readings --study --jobs $(JOBS) --rst doc/readings_figures.rst --sweep i_a ii_one

# The least-change search for the seeds of I and II (architecture Section
# 2), which writes its part of the same figures file. CI does not run it.
seeds: deps
	$(PYTHON) -m sweepflop.seeds --jobs $(JOBS) --rst doc/readings_figures.rst

# Both ramps of each chain search's bracket at a fiftieth and a thousandth
# of the period (architecture Section 7), which set the searches' time
# steps through sweepflop/step_comparison.csv. STEP_CELLS, if given,
# names the cells to run again, and the others keep their rows of the
# table. CI does not run it.
steps: $(NETLISTS) | deps
	$(PYTHON) -m sweepflop.steps compare --jobs $(JOBS) $(if $(STEP_CELLS),--cells $(STEP_CELLS))

# The slice benches of every drawn slice at every CI corner, with 4 mismatch samples
# at each typical one. signoff's spec check runs the sampled rows at
# tt_025C_5v00 only, in samples 1 to 4, so deadband-runs makes the other
# runs beside the signoff run, and deadband then reads signoff's runs with
# its own, judges the binding rows in every run and takes the worst-case
# dead band. deadband needs the last signoff run's spec runs.
DEADBAND := --samples 4 --out build/deadband --signoff-out build/signoff/sweep5v

deadband-runs: build/deadband/runs.done

build/deadband/runs.done: $(NETLISTS) $(DRAWN:%=benches/slice_%.sp) signoff/sweep5v.limits.toml \
                          sweepflop/deadband.py sweepflop/bench.py sweepflop/measure.py | deps
	$(PYTHON) -m sweepflop.deadband $(DEADBAND) --jobs $(JOBS) --runs-only
	@touch $@

deadband: build/deadband/figures.json

build/deadband/figures.json: build/deadband/runs.done build/signoff/sweep5v/report.json signoff/pending \
                             sweepflop/deadband.py sweepflop/measure.py sweepflop/readings.py | deps
	$(PYTHON) -m sweepflop.deadband $(DEADBAND) --gather --json $@ --rst build/deadband/figures.rst

# The spread of the quasi-static dead band over 200 mismatch samples at
# each typical corner (architecture Section 5). CI does not run it.
montecarlo: $(NETLISTS) | deps
	$(PYTHON) -m sweepflop.deadband --typical-only --samples 200 --jobs $(JOBS) --out build/montecarlo \
	    --json build/montecarlo/figures.json --summary-rst doc/montecarlo_figures.rst

# ----------------------------------------------------------------------
# Datasheets
# ----------------------------------------------------------------------

# One page per drawn slice from the Liberty, the GDS, the dead band runs
# and the last signoff run, whose spec check left the edges and energy
# figures in build/signoff/sweep5v/spec. It does not start signoff
# itself, which would run every check again.
datasheets: liberty deadband | deps
	$(PYTHON) -m sweepflop.datasheet --cells $(SLICES)

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

test: deps
	$(PYTHON) -m pytest -q tests --ignore=tests/built --ignore=tests/study --ignore=tests/simulation

# Second simulations of the bench figures, which need the kit but not
# the built library.
sim-test: deps
	$(PYTHON) -m pytest -q tests/simulation

# Tests that read the built library: the max_transition chain and the
# figures that signoff does not simulate again.
built-test: liberty
	$(PYTHON) -m pytest -q tests/built

# Tests that read what signoff's spec check and the datasheets left: an
# edges bracket run again, and each datasheet page.
study-test: deps
	$(PYTHON) -m pytest -q tests/study

# The whole run's last line is its verdict; SIGNOFF OPEN passes here,
# since every item that fails stands in signoff/pending with its reason.
signoff: views liberty
	@mkdir -p build/log
	$(SIGNOFF) run signoff/sweep5v.toml | tee build/log/signoff.txt
	@tail -n 1 build/log/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

check: deps
	@rm -f build/log/stages.txt
	@$(STAGE) "unit tests" $(MAKE) --no-print-directory test
	@rm -rf build/place build/route build/gds build/mag build/lef build/cdl build/extracted build/lib build/verilog build/characterise \
	    build/deadband build/datasheet
	@$(STAGE) "layout, .mag and LEF" $(MAKE) --no-print-directory views
	@$(STAGE) "extraction" $(MAKE) --no-print-directory $(NETLISTS)
	@$(STAGE) "characterisation" $(MAKE) --no-print-directory liberty
	@$(MAKE) --no-print-directory -j2 --output-sync=target check-signoff check-beside
	@$(STAGE) "dead band figures" $(MAKE) --no-print-directory deadband
	@$(STAGE) "datasheets" $(MAKE) --no-print-directory datasheets
	@$(STAGE) "study tests" $(MAKE) --no-print-directory study-test
	@$(STAGE) --table
	@echo "signoff/pending:"
	@cat signoff/pending

# The signoff run is the longest stage, so it starts as soon as the views
# and Liberty that it judges are built, and the other simulation stages
# run beside it.
check-signoff:
	@$(STAGE) "signoff run" $(MAKE) --no-print-directory signoff

check-beside:
	@$(STAGE) "characterisation tests" $(MAKE) --no-print-directory built-test
	@$(STAGE) "simulation tests" $(MAKE) --no-print-directory sim-test
	@$(STAGE) "slice benches at every corner" $(MAKE) --no-print-directory deadband-runs
	@$(STAGE) "chains at the cold corners" $(MAKE) --no-print-directory cold

clean:
	rm -rf build
