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

.PHONY: all venv lib cell sample mc-ci mc-report check-sigma unit signoff test clean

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

sample: $(VENV)/.installed
	$(VESTAT) char --cells cells/ci_sample.txt --out build/sample --workers $(WORKERS)

$(CI_MC): $(VENV)/.installed
	$(VESTAT) mc --cells cells/ci_sample.txt cells/seq_r.txt --points middle --out $@ --workers $(WORKERS)

mc-ci: $(CI_MC)

mc-report: $(VENV)/.installed
	$(VESTAT) mc --cells $(CELL_LISTS) --points middle last --out build/mc/points.csv --workers $(WORKERS)
	$(VESTAT) check sigma --results build/mc/points.csv --lib lib --out reports/mc_unseen.csv --report reports/mc_unseen.md

check-sigma: $(VENV)/.installed
	$(VESTAT) check sigma --results $(CI_MC) --lib build/sample lib --out build/mc/ci_checked.csv
	$(VESTAT) check sigma --results reports/mc_unseen.csv --lib lib

unit: $(VENV)/.installed
	$(PYTEST) -q tests

signoff:
	signoff run signoff/vestat.toml

test: $(VENV)/.installed
	@for step in unit lib sample mc-ci check-sigma signoff; do \
	    begin=$$(date +%s); \
	    $(MAKE) --no-print-directory $$step || exit 1; \
	    echo "step $$step took $$(( $$(date +%s) - begin )) s"; \
	done

clean:
	rm -rf build
