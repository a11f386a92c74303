# the main job characterises CELLS at CORNER and writes lib/; make test is what CI runs

PYTHON ?= python3
VENV := .venv
STRECOV := $(VENV)/bin/strecov
PYTEST := $(VENV)/bin/pytest
WORKERS ?= $(shell env -u OMP_NUM_THREADS nproc)
CORNER := tt_025C_1v80
CELLS := dfrtp_1 dlrtn_1
KIT_CELLS := $(addprefix sky130_fd_sc_hd__,$(CELLS))
DATA ?= reports/data
CONFIGS := signoff/strecov.toml signoff/strecov_extracted.toml

.PHONY: lib test extract characterise write signoff kit-gate plain-acceptance report bench sample clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

extract: $(VENV)/installed
	signoff extract signoff/strecov.toml $(KIT_CELLS)

characterise: extract
	$(STRECOV) characterise $(CELLS) --corner $(CORNER) --netlists extracted plain --workers $(WORKERS) --data $(DATA)

# lib/ holds the committed library, build/lib the copy that signoff's rebuilt check compares with it
write: $(VENV)/installed
	$(STRECOV) write $(CELLS) --corner $(CORNER) --data $(DATA) --lib build/lib
	$(STRECOV) write $(CELLS) --corner $(CORNER) --netlists plain --data $(DATA) --lib build/lib

signoff:
	set -e; for config in $(CONFIGS); do signoff run $$config; done

kit-gate: $(VENV)/installed
	$(STRECOV) kit-gate build/signoff/strecov/models/reference.$(CORNER).csv --data $(DATA)

plain-acceptance: $(VENV)/installed
	$(VENV)/bin/python -m strecov.plain --corner $(CORNER) --lib build/lib

report: $(VENV)/installed
	$(STRECOV) report $(CELLS) --corner $(CORNER) --plain-figure build/plain/figure.json

lib: characterise write
	$(STRECOV) write $(CELLS) --corner $(CORNER) --data $(DATA) --lib lib
	$(MAKE) signoff kit-gate plain-acceptance report

sample: extract
	$(STRECOV) characterise $(CELLS) --corner $(CORNER) --netlists extracted plain --workers $(WORKERS) --data build/data
	$(MAKE) write DATA=build/data

STEP := .ci/step

test: $(VENV)/installed
	$(STEP) unit-tests $(PYTEST) -q
	$(STEP) sample $(MAKE) --no-print-directory sample
	$(STEP) signoff $(MAKE) --no-print-directory signoff
	$(STEP) kit-gate $(MAKE) --no-print-directory kit-gate DATA=build/data
	$(STEP) plain-acceptance $(MAKE) --no-print-directory plain-acceptance
	$(STEP) pending $(VENV)/bin/python -m strecov.pending

bench: extract
	$(STRECOV) bench --cell dfrtp_1 --corner $(CORNER)

clean:
	rm -rf build
