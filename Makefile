PYTHON ?= python3
VENV := .venv
# the local package comes first, so that a copy of the project runs its own code and not the
# editable install it was copied with
VESTAT := PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m vestat
PYTEST := PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m pytest
WORKERS ?= $(shell nproc)

CELL_LISTS := cells/comb_r.txt cells/seq_r.txt
MERGED := lib/merged/vestat_asap7_RVT_TT.lib
CELL_LIBS := $(sort $(wildcard lib/*.lib))
CI_MC := build/mc/ci.csv
CI_CONSTRAINT_MC := build/mc/ci_constraint.csv
CI_VALUES := build/mc/ci_values.csv
CI_PATHS := build/paths/ci/results.json
CI_LOADED_PORT := build/paths/loaded_port/results.json
CI_DRIVING_CELL := build/paths/driving_cell/results.json
CI_LATCH_BORROW := build/paths/latch_borrow/results.json
SAMPLE_VIEWS := build/sample_views
CI_FLOP := DFFHQNx1_ASAP7_75t_R
CI_MC_CELLS := $(shell awk '!/^\#/ && NF {print $$1}' cells/ci_sample.txt) $(CI_FLOP)
SEQ_CELLS := $(shell awk '!/^\#/ && NF {print $$1}' cells/seq_r.txt)
# a cell gets its Monte Carlo and its sample view once its library is written
LIB_CELLS := $(basename $(notdir $(CELL_LIBS)))
VIEW_CELLS := $(basename $(notdir $(wildcard tests/cases/sample/*.lib)))
MC_POINTS := $(patsubst %,build/mc/points/%.csv,$(LIB_CELLS))
MC_CONSTRAINTS := $(patsubst %,build/mc/constraints/%.csv,$(filter $(SEQ_CELLS),$(LIB_CELLS)))

.PHONY: all venv lib cell means power power-report sample views mc-ci mc-report screening-report history-report \
    check-sigma check-sample check-mapping paths-ci check-paths paths-ci-loaded-port check-paths-loaded-port \
    paths-ci-driving-cell check-paths-driving-cell paths-ci-latch-borrow check-paths-latch-borrow unit signoff test \
    clean

all: lib

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

venv: $(VENV)/.installed

lib: $(MERGED)

$(MERGED): $(CELL_LIBS) | $(VENV)/.installed
	$(VESTAT) merge $(CELL_LIBS) --out $@

cell: $(VENV)/.installed
	test -n "$(CELL)" || { echo "make cell needs CELL=<cell name>"; exit 1; }
	$(VESTAT) char --cells $(CELL_LISTS) --only $(CELL) --out lib --workers $(WORKERS)

means: $(VENV)/.installed
	test -n "$(CELL)" || { echo "make means needs CELL=<cell name>"; exit 1; }
	$(VESTAT) char --cells $(CELL_LISTS) --only $(CELL) --means-only --out lib --workers $(WORKERS)

# the internal power of every cell in lib/ and of every sample view, or of CELL alone
power: $(VENV)/.installed
	$(VESTAT) power --cells $(CELL_LISTS) $(if $(CELL),--only $(CELL)) --rewrite lib tests/cases/sample \
	    --workers $(WORKERS)

power-report: $(VENV)/.installed
	$(VESTAT) bench --bench benches/power.toml --lib $(MERGED) --sweep --report reports/power.md --workers $(WORKERS)

sample: $(VENV)/.installed
	$(VESTAT) char --cells cells/ci_sample.txt --out build/sample --workers $(WORKERS)

views: $(VENV)/.installed
	$(VESTAT) char --cells cells/seq_r.txt --only $(VIEW_CELLS) --grid sample --out $(SAMPLE_VIEWS) --workers $(WORKERS)

# a view is compared with its cell's full table once that table is written
check-sample: $(VENV)/.installed
	$(VESTAT) check sample --views $(patsubst %,$(SAMPLE_VIEWS)/%.lib,$(filter $(LIB_CELLS),$(VIEW_CELLS))) --lib lib

# CI draws 200 samples a point where the committed report draws 500, to stay within its time on 2 cores
$(CI_MC): $(VENV)/.installed
	$(VESTAT) mc --cells cells/ci_sample.txt cells/seq_r.txt --only $(CI_MC_CELLS) --points middle --samples 200 \
	    --out $@ --workers $(WORKERS)

$(CI_CONSTRAINT_MC): $(VENV)/.installed
	$(VESTAT) mc --kind constraint --cells cells/seq_r.txt --only $(CI_FLOP) --points middle \
	    --tables setup_rising:rise_constraint --samples 100 --lib lib --out $@ --workers $(WORKERS)

$(CI_VALUES): $(VENV)/.installed
	$(VESTAT) mc --kind value --cells cells/seq_r.txt --only $(CI_FLOP) --points middle last --lib lib --out $@ \
	    --workers $(WORKERS)

mc-ci: $(CI_MC) $(CI_CONSTRAINT_MC) $(CI_VALUES)

# one resumable target a cell, each in its own build folder so that two may run at once
build/mc/points/%.csv: | $(VENV)/.installed
	$(VESTAT) mc --cells $(CELL_LISTS) --only $* --points middle last --out $@ --build build/mc_runs/$* \
	    --workers $(WORKERS)

build/mc/constraints/%.csv: lib/%.lib | $(VENV)/.installed
	$(VESTAT) mc --kind constraint --cells cells/seq_r.txt --only $* --points middle \
	    --tables setup:rise_constraint hold:fall_constraint --lib lib --out $@ --build build/mc_runs/$* \
	    --workers $(WORKERS)

mc-report: $(MC_POINTS) $(MC_CONSTRAINTS)
	$(VESTAT) check sigma --results $(MC_POINTS) $(MC_CONSTRAINTS) --lib lib \
	    --out reports/mc_unseen.csv --report reports/mc_unseen.md

screening-report: $(VENV)/.installed
	$(VESTAT) mc --kind screening --cells cells/seq_r.txt --points check_160_320 check_320_80 check_10_160 \
	    --tables setup_rising:rise_constraint hold_rising:fall_constraint --lib lib --out reports/screening.csv \
	    --workers $(WORKERS)
	$(VESTAT) check screening --results reports/screening.csv --report reports/screening.md

HISTORY_CELLS := ICGx2_ASAP7_75t_R DHLx1_ASAP7_75t_R DLLx1_ASAP7_75t_R
HISTORY_TABLES := setup:rise_constraint setup:fall_constraint hold:rise_constraint hold:fall_constraint

history-report: $(VENV)/.installed
	$(VESTAT) mc --kind history --cells cells/seq_r.txt --only $(HISTORY_CELLS) --points sample \
	    --tables $(HISTORY_TABLES) --out reports/history.csv --workers $(WORKERS)
	$(VESTAT) check history --results reports/history.csv --pending signoff/pending --report reports/history.md

# the path and depth reports read the release's paths unless told another results file
PATH_RESULTS ?= build/paths/release/results.json

reports: $(VENV)/.installed
	$(VESTAT) report sigma-errors --results reports/mc_unseen.csv --out reports/sigma_errors.md
	signoff run signoff/vestat.toml --only reference
	$(VESTAT) report kit --signoff build/signoff/vestat --out reports/kit.md
	$(VESTAT) report paths --results $(PATH_RESULTS) --out reports/paths.md
	$(VESTAT) report depth --results $(PATH_RESULTS) --out reports/depth.md

RELEASE := build/release
PENDING ?= signoff/pending
COMB_CELLS := $(shell awk '!/^\#/ && NF {print $$1}' cells/comb_r.txt)
RELEASE_CELLS := $(COMB_CELLS) $(SEQ_CELLS)
RELEASE_STAMPS := $(patsubst %,$(RELEASE)/cells/%.done,$(RELEASE_CELLS))
RELEASE_POINTS := $(patsubst %,$(RELEASE)/mc/points/%.csv,$(RELEASE_CELLS))
RELEASE_CONSTRAINTS := $(patsubst %,$(RELEASE)/mc/constraints/%.csv,$(SEQ_CELLS))
# a cell is characterised again after any change to these, and its unchanged runs come back from build/cache
RELEASE_INPUTS := $(wildcard vestat/*.py decks/*) config/local.toml $(CELL_LISTS)

.PHONY: reports release release-pending release-mc release-paths $(addprefix release-cell-,$(RELEASE_CELLS))
# keep the stamps, which make would otherwise delete as intermediate files, so that a stopped release resumes
# at the cell it stopped in
.SECONDARY: $(RELEASE_STAMPS)
# one cell at a time, since every make cell claims build/
.NOTPARALLEL: release-mc

release-pending:
	@test -f $(PENDING) || { echo "no $(PENDING) to check before a release"; exit 1; }
	@if grep -v '^[[:space:]]*#' $(PENDING) | grep -q '[^[:space:]]'; then \
	    echo "no release while $(PENDING) holds these rows:"; \
	    grep -v '^[[:space:]]*#' $(PENDING) | grep '[^[:space:]]'; \
	    exit 1; \
	fi

# an interrupted cell resumes from build/cache when its target runs again
$(RELEASE)/cells/%.done: $(RELEASE_INPUTS) | $(VENV)/.installed
	$(MAKE) --no-print-directory cell CELL=$*
	@mkdir -p $(@D) && touch $@

$(RELEASE)/mc/points/%.csv: $(RELEASE)/cells/%.done
	$(VESTAT) mc --cells $(CELL_LISTS) --only $* --points middle last --out $@ --build build/mc_runs/$* \
	    --workers $(WORKERS)

# after the cell's delay Monte Carlo, whose build folder it shares
$(RELEASE)/mc/constraints/%.csv: $(RELEASE)/cells/%.done | $(RELEASE)/mc/points/%.csv
	$(VESTAT) mc --kind constraint --cells cells/seq_r.txt --only $* --points middle \
	    --tables setup:rise_constraint hold:fall_constraint --lib lib --out $@ --build build/mc_runs/$* \
	    --workers $(WORKERS)

$(addprefix release-cell-,$(COMB_CELLS)): release-cell-%: $(RELEASE)/mc/points/%.csv
$(addprefix release-cell-,$(SEQ_CELLS)): release-cell-%: $(RELEASE)/mc/points/%.csv $(RELEASE)/mc/constraints/%.csv

release-mc: $(addprefix release-cell-,$(RELEASE_CELLS))
	$(VESTAT) check sigma --results $(RELEASE_POINTS) $(RELEASE_CONSTRAINTS) --lib lib \
	    --out reports/mc_unseen.csv --report reports/mc_unseen.md

release-paths: $(VENV)/.installed
	$(VESTAT) paths --design tests/cases/gated_shift.v --sdc tests/cases/gated_shift.sdc --top 20 --samples 200 \
	    --out build/paths/release --build build/paths_runs --workers $(WORKERS)

# each step is a make of its own, so that it runs in this order under -j and reads the libraries the step
# before it wrote
release: release-pending
	$(MAKE) --no-print-directory release-mc
	$(MAKE) --no-print-directory lib
	$(MAKE) --no-print-directory release-paths
	$(MAKE) --no-print-directory reports
	$(MAKE) --no-print-directory sample
	$(MAKE) --no-print-directory views
	signoff run signoff/vestat.toml --release

check-sigma: $(VENV)/.installed
	$(VESTAT) check sigma --results $(CI_MC) $(CI_CONSTRAINT_MC) --lib build/sample lib --out build/mc/ci_checked.csv
	$(VESTAT) check sigma --results reports/mc_unseen.csv --lib lib
	$(VESTAT) check constraints --results $(CI_VALUES) --lib lib
	$(VESTAT) check screening --results reports/screening.csv
	$(VESTAT) check history --results reports/history.csv --pending signoff/pending

# CI times the register path of four_stages and simulates it with 100 samples, where a release path takes 200
$(CI_PATHS): | $(VENV)/.installed
	$(VESTAT) paths --design tests/cases/four_stages.v --sdc tests/cases/four_stages.sdc --top 1 --samples 100 \
	    --out $(dir $@) --build build/paths_runs --workers $(WORKERS)

paths-ci: $(CI_PATHS)

check-paths: $(VENV)/.installed
	$(VESTAT) check paths --results $(CI_PATHS)

# CI also times two shapes of users' designs, a loaded output port on a net shared with gate inputs and an input
# port with a driving cell, with 100 samples and one path each
$(CI_LOADED_PORT): | $(VENV)/.installed
	$(VESTAT) paths --design tests/cases/loaded_port.v --sdc tests/cases/loaded_port.sdc --top 1 --samples 100 \
	    --out $(dir $@) --build build/paths_runs --workers $(WORKERS)

paths-ci-loaded-port: $(CI_LOADED_PORT)

check-paths-loaded-port: $(VENV)/.installed
	$(VESTAT) check paths --results $(CI_LOADED_PORT)

$(CI_DRIVING_CELL): | $(VENV)/.installed
	$(VESTAT) paths --design tests/cases/driving_cell.v --sdc tests/cases/driving_cell.sdc --top 1 --samples 100 \
	    --out $(dir $@) --build build/paths_runs --workers $(WORKERS)

paths-ci-driving-cell: $(CI_DRIVING_CELL)

check-paths-driving-cell: $(VENV)/.installed
	$(VESTAT) check paths --results $(CI_DRIVING_CELL)

# CI times the path that continues through latch_borrow's borrowing DHLx1, its worst path, with 100 samples
$(CI_LATCH_BORROW): | $(VENV)/.installed
	$(VESTAT) paths --design tests/cases/latch_borrow.v --sdc tests/cases/latch_borrow.sdc --top 1 --samples 100 \
	    --out $(dir $@) --build build/paths_runs --workers $(WORKERS)

paths-ci-latch-borrow: $(CI_LATCH_BORROW)

check-paths-latch-borrow: $(VENV)/.installed
	$(VESTAT) check paths --results $(CI_LATCH_BORROW)

check-mapping: $(VENV)/.installed
	$(VESTAT) map --rtl tests/cases/counter_shift.v --top counter_shift --sdc tests/cases/counter_shift.sdc \
	    --lib $(MERGED) --out build/mapping

unit: $(VENV)/.installed
	$(PYTEST) -q tests

signoff:
	signoff run signoff/vestat.toml

test: $(VENV)/.installed
	@for step in unit lib check-mapping sample views check-sample mc-ci check-sigma paths-ci check-paths \
	    paths-ci-loaded-port check-paths-loaded-port paths-ci-driving-cell check-paths-driving-cell \
	    paths-ci-latch-borrow check-paths-latch-borrow signoff; do \
	    begin=$$(date +%s); \
	    $(MAKE) --no-print-directory $$step || exit 1; \
	    echo "step $$step took $$(( $$(date +%s) - begin )) s"; \
	done

clean:
	rm -rf build
