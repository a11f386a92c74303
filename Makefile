# the main job (make lib) characterises CELLS at every corner and writes lib/; make test is what CI runs

PYTHON ?= python3
# progress lines reach a log or a CI console as they are printed
export PYTHONUNBUFFERED := 1
VENV := .venv
STRECOV := $(VENV)/bin/python -m strecov.cli
PYTEST := $(VENV)/bin/pytest
STEP := .ci/step
WORKERS ?= $(shell env -u OMP_NUM_THREADS nproc)
CORNER := tt_025C_1v80
VALIDATION := ss_n40C_1v60 ff_100C_1v95
ADDED := ss_n55C_1v60 ff_125C_1v95
CORNERS := $(CORNER) $(VALIDATION)
ALL_CORNERS := $(CORNERS) $(ADDED)
WRITE_CORNERS ?= $(ALL_CORNERS)
CELLS := dfrtp_1 dfrtp_4 dfstp_2 dfbbn_2 sdfrtn_1 dlrtn_1
SAMPLE := dfrtp_1 dlrtn_1
REST := $(filter-out $(SAMPLE),$(CELLS))
DATA ?= reports/data
PLAIN_DATA ?= $(DATA)
CONFIGS := signoff/strecov.toml signoff/strecov_extracted.toml

.PHONY: lib studies cell test extract characterise write signoff kit-gate admission netlist-check plain-acceptance report \
        unseen unseen-ci delays delays-ci grid-scan histograms conventions load-study trend crossing corners bench sample fault-lib sta \
        mismatch mismatch-ci clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

extract: $(VENV)/installed
	signoff extract signoff/strecov.toml $(addprefix sky130_fd_sc_hd__,$(CELLS))

# the plain netlists are the acceptance run at tt only; every other corner measures every constraint class
# and the delay and slew tables, since an added corner's admission rests on the unseen-pair gate of each class
characterise: extract
	$(STEP) characterise-$(CORNER) \
	    $(STRECOV) characterise $(CELLS) --corner $(CORNER) --netlists extracted plain --workers $(WORKERS) --data $(DATA)
	set -e; for corner in $(VALIDATION) $(ADDED); do \
	    $(STEP) characterise-$$corner \
	        $(STRECOV) characterise $(CELLS) --corner $$corner --netlists extracted --workers $(WORKERS) --data $(DATA); \
	done

# one cell at one corner: its measurements into DATA and its Liberty into build/lib
cell: extract
	$(STRECOV) characterise $(CELL) --corner $(AT) --workers $(WORKERS) --data $(DATA)
	$(STRECOV) write $(CELL) --corner $(AT) --data $(DATA) --lib build/lib

# lib/ holds the committed library, build/lib the copy that signoff's rebuilt check compares with it
write: $(VENV)/installed
	set -e; for corner in $(WRITE_CORNERS); do \
	    $(STRECOV) write $(CELLS) --corner $$corner --data $(DATA) --lib build/lib; \
	done
	$(if $(filter $(CORNER),$(WRITE_CORNERS)),$(STRECOV) write $(CELLS) --corner $(CORNER) --netlists plain --data $(PLAIN_DATA) --lib build/lib)

signoff:
	set -e; for config in $(CONFIGS); do signoff run $$config; done

kit-gate: $(VENV)/installed
	set -e; for corner in $(CORNERS); do $(STRECOV) kit-gate $(CELLS) --corner $$corner --data $(DATA); done

# no kit table exists at an added corner: a class is written there where it meets the kit at tt and passes
# the unseen-pair gate at the neighbour and at the added corner (reports/unseen_CORNER.csv)
admission: $(VENV)/installed
	set -e; for corner in $(ADDED); do $(STRECOV) admission $(CELLS) --corner $$corner; done

netlist-check: extract
	$(STRECOV) netlist-check $(CELLS)

# the wiring study measures dfrtp_1 and dlrtn_1 on the extracted netlist without its capacitors, at the kit's points
plain-acceptance: extract
	$(STRECOV) wiring-study dfrtp_1 dlrtn_1 --corner $(CORNER) --workers $(WORKERS) --data $(DATA)
	$(VENV)/bin/python -m strecov.plain --corner $(CORNER) --lib build/lib --data $(DATA)

report: $(VENV)/installed
	set -e; for corner in $(ALL_CORNERS); do \
	    $(STRECOV) report $(CELLS) --corner $$corner --plain-figure build/plain/figure.json; \
	done
	$(VENV)/bin/python -m strecov.corners

# direct runs at slew pairs off every written grid, and the fixed subset CI runs; away from tt every
# measured table is judged, written or not, because the admission at an added corner rests on it
unseen: $(VENV)/installed
	set -e; for corner in $(ALL_CORNERS); do \
	    measured=$$([ $$corner = $(CORNER) ] || echo --measured); \
	    $(STEP) unseen-$$corner $(VENV)/bin/python -m strecov.unseen $(CELLS) --corner $$corner --workers $(WORKERS) \
	        $$measured --report reports/unseen_$$corner.md; \
	done

unseen-ci: $(VENV)/installed
	$(VENV)/bin/python -m strecov.unseen --ci --corner $(CORNER) --workers $(WORKERS)
	$(VENV)/bin/python -m strecov.unseen dfrtp_1 --ci --corner ss_n40C_1v60 --workers $(WORKERS) \
	    --report build/unseen/report_ss_n40C_1v60.md --table build/unseen/report_ss_n40C_1v60.csv
	$(VENV)/bin/python -m strecov.unseen dfrtp_1 --ci --corner ss_n55C_1v60 --workers $(WORKERS) \
	    --report build/unseen/report_ss_n55C_1v60.md --table build/unseen/report_ss_n55C_1v60.csv

# direct runs in the middle of every interval of the written delay and slew tables that have more than
# one side state, at every corner, against the state that each group's when allows; CI takes the first and
# last interval of each axis at tt and at ss_n55C_1v60 for dfbbn_2 and dfrtp_4, with the fixed points
delays: $(VENV)/installed
	set -e; for corner in $(ALL_CORNERS); do \
	    $(STEP) delays-$$corner $(VENV)/bin/python -m strecov.delaygate $(CELLS) --corner $$corner --workers $(WORKERS); \
	done

delays-ci: $(VENV)/installed
	$(VENV)/bin/python -m strecov.delaygate $(CELLS) --corner $(CORNER) --ci --workers $(WORKERS)
	$(VENV)/bin/python -m strecov.delaygate dfbbn_2 dfrtp_4 --corner ss_n55C_1v60 --ci --workers $(WORKERS)

grid-scan: $(VENV)/installed
	set -e; for corner in $(CORNERS) ss_n55C_1v60; do $(VENV)/bin/python -m strecov.gridscan $(CELLS) --corner $$corner; done

histograms: $(VENV)/installed
	set -e; for corner in $(CORNERS); do $(VENV)/bin/python -m strecov.histograms --corner $$corner; done

load-study: $(VENV)/installed
	set -e; for corner in $(CORNERS); do $(STRECOV) load-study dfrtp_1 --corner $$corner --workers $(WORKERS); done

# removal of three points from -40 C to 140 C at ff and 1.95 V, written to reports/trend_ff_1v95.md
trend: $(VENV)/installed
	$(VENV)/bin/python -m strecov.trend --workers $(WORKERS)

# the kit's conventions at three corners and the adopted ones at three more; hours of core time
conventions: extract
	$(STRECOV) convention-study --workers $(WORKERS)

corners: $(VENV)/installed
	$(VENV)/bin/python -m strecov.corners

# the studies that chose the conventions are not part of it: their committed results are the reports' inputs
lib: characterise write
	set -e; for corner in $(ALL_CORNERS); do $(STRECOV) write $(CELLS) --corner $$corner --data $(DATA) --lib lib; done
	$(MAKE) netlist-check kit-gate unseen delays admission signoff plain-acceptance grid-scan histograms report mismatch
	$(MAKE) sta STA_PENDING=signoff/pending

# dfrtp_1 recovery under mismatch at the kit's middle point: 200 explicit samples paired with ngspice's
# own draws in 8 decks of 25 copies, an unpaired explicit run and the first sigma at ss_n55C_1v60
mismatch: extract
	$(STEP) mismatch $(STRECOV) mismatch dfrtp_1 --corner $(CORNER) --samples 200 --seed 1 --unpaired 200 \
	    --unpaired-seed 1001 --workers $(WORKERS) --report reports/mismatch.md

# one reference deck and its 25 paired samples afresh, and the gates of the committed 200-sample run
mismatch-ci: extract
	$(STRECOV) mismatch dfrtp_1 --corner $(CORNER) --samples 25 --seed 1 --unpaired 0 --workers $(WORKERS) \
	    --report build/mismatch/ci.md
	$(VENV)/bin/python -m strecov.variation.mismatch_report reports/mismatch.md

# pass and fail in lattice steps around the values that moved with their seed, and every table against
# the measurements of BEFORE, the last commit whose search had no guard; writes reports/search.md
BEFORE ?= 45c66e3
crossing: $(VENV)/installed
	$(VENV)/bin/python -m strecov.crossing --workers $(WORKERS) --before $(BEFORE)

# the load and convention studies, hours of core time, the temperature runs at ff and the crossing study;
# they rewrite reports/data/CORNER/load_study.csv, reports/conventions_tt_025C_1v80.md,
# reports/trend_ff_1v95.md and reports/search.md
studies: load-study conventions trend crossing

# CI characterises a sample afresh at tt: the constraint, capacitance and delay tables of dlrtn_1 and
# dfrtp_1 (dlrtn_1 on the plain netlist too). Their setup and hold tables, dfrtp_1's plain run, its run at
# ss_n55C_1v60 and the other cells and corners are written from reports/data, to keep CI under 80 core-minutes
FRESH_KINDS := recovery removal clock_pulse async_pulse capacitance delay
sample: extract
	mkdir -p build/data/$(CORNER)
	cp $(foreach cell,$(SAMPLE),reports/data/$(CORNER)/$(cell).csv) build/data/$(CORNER)/
	$(STRECOV) characterise $(SAMPLE) --corner $(CORNER) --netlists extracted --only $(FRESH_KINDS) --workers $(WORKERS) --data build/data
	$(STRECOV) characterise dlrtn_1 --corner $(CORNER) --netlists plain --workers $(WORKERS) --data build/data
	$(MAKE) --no-print-directory write CELLS=dlrtn_1 DATA=build/data WRITE_CORNERS=$(CORNER)
	$(MAKE) --no-print-directory write CELLS=dfrtp_1 DATA=build/data PLAIN_DATA=reports/data WRITE_CORNERS=$(CORNER)
	$(MAKE) --no-print-directory write CELLS="$(REST)" WRITE_CORNERS=$(CORNER)
	$(MAKE) --no-print-directory write WRITE_CORNERS="$(VALIDATION) $(ADDED)"

# a fault's build: the committed library of CELLS written again by the code of this copy
fault-lib:
	$(STRECOV) write $(CELLS) --corner $(CORNER) --lib lib

test: $(VENV)/installed
	$(STEP) unit-tests $(PYTEST) -q
	$(STEP) sample $(MAKE) --no-print-directory sample
	$(STEP) netlist-check $(MAKE) --no-print-directory netlist-check
	$(STEP) signoff $(MAKE) --no-print-directory signoff
	$(STEP) kit-gate $(MAKE) --no-print-directory kit-gate admission
	$(STEP) plain-acceptance $(MAKE) --no-print-directory plain-acceptance
	$(STEP) unseen-pairs $(MAKE) --no-print-directory unseen-ci
	$(STEP) delay-midpoints $(MAKE) --no-print-directory delays-ci
	$(STEP) mismatch $(MAKE) --no-print-directory mismatch-ci
	$(STEP) sta $(MAKE) --no-print-directory sta STA_PENDING=signoff/pending
	git diff --exit-code -- $(STA_REPORTS)
	test -z "$$(git status --porcelain -- $(STA_REPORTS))"
	$(STEP) pending $(VENV)/bin/python -m strecov.pending

# OpenSTA times tests/cases/reset_sync on the written library of every corner, or on the folders of
# STA_LIBRARIES, and writes reports/sta_reset_sync_CORNER.md after each folder; every folder is run
# before a failure stops make. With STA_PENDING a failure listed for its corner is a listed miss
STA_LIBRARIES ?= $(addprefix build/lib/,$(ALL_CORNERS))
STA_PENDING ?=
STA_REPORTS := $(foreach corner,$(ALL_CORNERS),reports/sta_reset_sync_$(corner).md)
sta:
	status=0; for folder in $(STA_LIBRARIES); do \
	    $(PYTHON) sta/reset_sync.py $$folder $(if $(STA_PENDING),--pending $(STA_PENDING)) || status=1; \
	done; exit $$status

bench: extract
	$(STRECOV) bench --cell dfrtp_1 --corner $(CORNER)

clean:
	rm -rf build
