# strecov

strecov characterises the recovery, removal and minimum pulse width constraints of sky130_fd_sc_hd flip-flops and latches with asynchronous set or reset, their delay and slew tables, and at tt_025C_1v80 also their setup and hold and the non-sequential checks, so that the library times whole designs. Every table value comes from this project's own ngspice runs on the Magic extraction of the kit's layout, with the kit's device models, and is written as Liberty that OpenSTA and Yosys read. The kit's shipped Liberty is read for its header conventions and index values and, at the corners it ships, as the reference the tables are compared with.

Built so far: the six cells (dfrtp_1, dfrtp_4, dfstp_2, dfbbn_2, sdfrtn_1 and dlrtn_1) with their constraint, delay and slew tables at tt_025C_1v80, on the extracted netlist (the written library) and on the kit's plain SPICE (the acceptance run, constraints only), at the shipped neighbours of the added corners, ss_n40C_1v60 and ff_100C_1v95, and at the added corners ss_n55C_1v60 and ff_125C_1v95, which the kit does not ship. At a shipped corner a table is written where it meets the kit comparison. At an added corner a constraint class is written where it meets the kit at tt_025C_1v80 and passes the unseen-pair gate at the neighbour and at the added corner, and the delay and slew tables where they meet the kit at tt_025C_1v80 and pass signoff's arcs check there. Setup, hold and the non-sequential checks are measured at tt_025C_1v80 only and miss the kit comparison there. Mismatch is applied as explicit per-transistor threshold and model shifts on the loaded bench, with sigmas read from the sky130_fd_pr mismatch definitions, and dfrtp_1's recovery under 200 such samples is compared, sample by sample, with ngspice's own mismatch run of the kit's models (reports/mismatch.md). Whatever is left out of lib/ stands, with its measured figure, in signoff/pending, as does everything not built yet.

## Set-up

Two commands do everything on a fresh machine:

| command | what it does |
|---|---|
| `make lib` | the main job: extracts the netlists, characterises every corner, writes lib/, runs signoff and the gates, the mismatch comparison and writes reports/ |
| `make test` | what CI runs: unit and ngspice tests, a fresh characterisation of the sample, signoff on every configuration, the kit gate, the plain acceptance run with its wiring study, the delay gate's subset, the paired mismatch check on one reference deck, the STA of tests/cases/reset_sync and the list of unmet figures |

Both create a virtual environment in .venv and install the package with its dependencies (numpy, scipy, pandas, liberty-parser, matplotlib, pytest) from PyPI.

`make lib` takes about 3.7 hours on 8 cores (the run of commit 2cca3e9, named in doc/manual.rst, "The main job"). The characterisation took, per corner, on 7 workers: tt_025C_1v80 49.3 minutes, ss_n40C_1v60 75.1, ff_100C_1v95 9.6, ss_n55C_1v60 30.0 and ff_125C_1v95 4.4 minutes. The gates, the unseen-pair runs at all five corners and the reports after it took about 51 minutes on 7 workers. Set the workers with `make lib WORKERS=N`.

One cell at one corner is measured into reports/data and written to build/lib by `make cell CELL=dfrtp_1 AT=tt_025C_1v80` (any cell and characterised corner). The studies that chose the conventions, the constraint load and the kit's measurement conventions, are not part of the main job, because they take hours of core time and build no table. `make studies` runs them again, and their committed results (reports/data/CORNER/load_study.csv and reports/conventions_tt_025C_1v80.md) are read by the reports. It also runs the crossing study (`make crossing`), which sized the search's guard and compares every table with those of the search before it (reports/search.md).

## Tools

The following must be on PATH. They are not installed by the project.

| tool | use |
|---|---|
| ngspice 45 with libngspice | every simulation, through ctypes |
| signoff | the project's sign-off; `signoff extract` writes the extracted netlists |
| OpenSTA (`sta`) and Yosys | read the written Liberty; Yosys maps tests/cases/reset_sync and OpenSTA times it |
| sky130A at `$PDK_ROOT` | cell layouts, netlists, device models and the shipped Liberty |

signoff is the sign-off of this project and must be installed for both commands. It is configured in signoff/strecov.toml (the written library) and signoff/strecov_extracted.toml (the extracted pair and its 10% goal), each including its locked limits file. The last line of `signoff run` is its verdict, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending. signoff/strecov_plain.toml is absent while the plain netlists miss their 25% goal; `make plain-acceptance` runs signoff on a configuration written into build/plain and records the figure. Before it, the wiring study measures dfrtp_1 and dlrtn_1 on the extracted netlist with its wiring capacitors removed, and the run fails unless the plain row of signoff/pending quotes the figure and the study's medians as measured.

## Commands

| command | use |
|---|---|
| `strecov extract CELL...` | `signoff extract` into build/extracted |
| `strecov characterise CELL... --corner C --netlists extracted plain` | measure every table into reports/data (setup, hold and the non-sequential checks at tt_025C_1v80 only); `--only KIND...` measures those kinds alone and replaces their tables in the existing file |
| `strecov write CELL... --corner C` | Liberty from reports/data, the writer's only input |
| `strecov report CELL... --corner C` | reports/C.md |
| `strecov kit-gate CELL... --corner C` | median error against the kit per cell and arc class at the kit's points, from reports/data, at most 10% unless left out and listed |
| `strecov admission CELL... --corner C` | at an added corner, the arc classes that may be written (kit gate at tt_025C_1v80, unseen-pair gate at the neighbour and here), against signoff/pending; `--rows` prints the rows it needs |
| `strecov netlist-check CELL...` | the netlist that is characterised against the kit's SPICE, device by device |
| `make cell CELL=X AT=C` | one cell at one corner, measured into reports/data and written to build/lib |
| `make studies` | the load study and the convention study below |
| `strecov wiring-study CELL... --corner C` | recovery, removal and pulse tables at the kit's points on the extracted netlist without its capacitors, into reports/data/unwired |
| `strecov load-study CELL --corner C` | pushout recovery at each load of the kit's delay axis |
| `strecov convention-study` | every candidate convention at the kit's points of three corners, the adopted ones at three more, written to reports/conventions_tt_025C_1v80.md |
| `python -m strecov.unseen CELL... --corner C` | direct runs at slew pairs off every written grid, against the tables |
| `python -m strecov.unseen CELL... --corner C --measured` | the same over every measured table in reports/data, also those that lib/ leaves out |
| `python -m strecov.crossing --before COMMIT` | pass and fail in 0.5 ps steps around the points whose value depended on the search's seed, the search from the seeds of both grids, and every table against the measurements of COMMIT, written to reports/search.md |
| `python -m strecov.delaygate CELL... --corner C` | direct runs in the middle of every interval of the written delay and slew tables with more than one side state, against the state each timing group's when allows, written to reports/delays_C.md; `--ci` takes the first and last interval of each axis and the fixed points; `make delays` runs every corner |
| `python -m strecov.gridscan CELL... --corner C` | the kit's grid against the refined one at the added points |
| `python -m strecov.trend` | removal of three points bisected directly at ff and 1.95 V from -40 C to 140 C, judged for scatter against temperature, written to reports/trend_ff_1v95.md |
| `python -m strecov.histograms --corner C` | error histograms per arc class against the kit |
| `python -m strecov.delaycompare CELL... --corner C` | one line per cell: asynchronous-to-Q and clock-to-Q delays at the smallest slew and load of the kit's tables, ours at the slowest side state against the kit's, and the change of clock-to-Q over the kit's slew axis |
| `strecov mismatch CELL --corner C --samples N --seed S` | explicit mismatch shifts against ngspice's own draws at the middle of the kit's recovery grid: N paired samples from decks of 25 copies with seeds S onwards, an unpaired run (`--unpaired 200 --unpaired-seed 1001`) and its sigma at ss_n55C_1v60, written to reports/mismatch.md; `make mismatch` runs the main job's 200 samples |
| `make sta` | Yosys maps tests/cases/reset_sync onto the written library of every corner (build/lib/CORNER, or the folders of `STA_LIBRARIES`) and sta/reset_sync.tcl times it; fails on any warning, unconstrained endpoint, violated or missing check and on any flop or latch without its recovery, removal, setup or hold group, and writes reports/sta_reset_sync_CORNER.md |
| `make bench` | one recovery bisection through the loaded bench and through a fresh ngspice per run |

## Files

| path | content |
|---|---|
| strecov/ | the package: cell table, kit reader, ngspice layer, benches, bisection, writer, reports |
| decks/ | SPICE deck templates, one per arc family, and the copies deck of the mismatch reference |
| sta/ | the OpenSTA Tcl script that times tests/cases/reset_sync and its driver |
| reports/data/CORNER/CELL.csv | every measured point under both criteria, extracted netlist |
| reports/data/plain/CORNER/CELL.csv | the same for the kit's plain netlist |
| reports/data/unwired/CORNER/CELL.csv | the same at the kit's points only for the extracted netlist without its capacitors, generated by `strecov wiring-study` in `make plain-acceptance` |
| lib/CORNER/CELL.lib | the written library, generated by `strecov write` |
| reports/CORNER.md | both criteria at every point beside the kit's value, and the medians; at an added corner the admission table and the values at all five corners |
| reports/corners.md | the corners the kit ships and the added ones, with what is characterised at each |
| reports/search.md | the crossing study and the comparison of the tables with those of the former search, generated by `make crossing` |
| reports/unseen_CORNER.md, reports/unseen_CORNER.csv, reports/grids_CORNER.md | the unseen-pair gate (its table is what CI's subset reads to pick the worst pulse interval) and the midpoint scan |
| reports/delays_CORNER.md | the delay gate: each timing group's worst point between grid points against direct runs, generated by `make delays` |
| reports/histograms/CORNER.png | error histograms per arc class, extracted and plain |
| reports/sta_reset_sync_CORNER.md | the STA of tests/cases/reset_sync with the written library of a corner and the constraint groups of its flops and latches, generated by `make sta` |
| reports/mismatch.md | the mismatch sigmas, scales, gates and every paired sample, generated by `strecov mismatch` in `make mismatch` |
| signoff/ | configurations, locked limits and the list of unmet figures (pending) |
| doc/ | the reference manual and the design review table |

Plain Liberty is written to build/lib/plain only. It is not committed while the plain run misses its goal.
