import pytest

from pathlib import Path

from strecov import grids
from strecov.unseen import (CSV_COLUMNS, Entry, GateError, floor_interval, judge, read_entries, targets,
                            worst_interval, write_entries)

ROOT = Path(__file__).resolve().parent.parent


def entry(direct, interpolated, pin="RESET_B"):
    return Entry("dfrtp_1", pin, "recovery_rising", "rise_constraint", 1.0, 1.25, direct, interpolated)


@pytest.mark.parametrize("direct, error, passes", [
    # above 40 ps the 5% bound is the larger: 0.5 ns allows 25 ps
    (0.5, 0.02499, True), (0.5, 0.02501, False),
    # below 40 ps the 2 ps bound is the larger: 0.01 ns allows 2 ps, not 0.5 ps
    (0.01, 0.00199, True), (0.01, 0.00201, False),
    # at the crossover both bounds are 2 ps
    (0.04, 0.00199, True), (0.04, 0.00201, False),
    # a negative constraint is bounded by its size
    (-0.5, 0.02499, True), (-0.5, 0.02501, False),
    # lattice values exactly 2 ps apart meet the bound, although their difference rounds above it
    (-0.0385, 0.002, True), (-0.0385, 0.002001, False),
])
def test_bound_just_past_each_side(direct, error, passes):
    assert entry(direct, direct + error).passes is passes
    assert entry(direct, direct - error).passes is passes


def test_worst_is_picked_in_both_orders():
    small = entry(0.5, 0.51, "RESET_B")
    large = entry(0.01, 0.015, "SET_B")
    for entries in ([small, large], [large, small]):
        worst, misses = judge(entries)
        assert worst is large
        assert misses == [large]


def test_worst_is_by_bound_not_by_picoseconds():
    # 20 ps on 0.5 ns is within its bound, 3 ps on 10 ps is not
    loose, tight = entry(0.5, 0.52), entry(0.01, 0.013)
    assert judge([loose, tight])[0] is tight


def test_missing_results_fail():
    with pytest.raises(GateError, match="no unseen pair"):
        judge([])
    with pytest.raises(GateError, match="no direct"):
        judge([entry(None, 0.5)])
    with pytest.raises(GateError, match="no direct"):
        judge([entry(0.5, None)])


def test_unseen_slews_are_off_the_grid():
    index = grids.refined((0.01, 0.5, 1.5))
    assert index == (0.01, 0.255, 0.5, 1.0, 1.5)
    first, middle, last = grids.unseen(index)
    assert (first, middle, last) == (pytest.approx(0.1325), pytest.approx(0.3775), pytest.approx(1.25))
    assert not {first, middle, last} & set(index)


@pytest.mark.parametrize("index, count", [((0.01, 0.5), 1), ((0.01, 0.5, 1.5), 2), ((0.01, 0.5, 1.0, 1.5), 3)])
def test_short_axes_judge_each_interval_once(index, count):
    assert len(grids.unseen(index)) == count


def test_missing_table_fails(tmp_path):
    from strecov.unseen import targets
    with pytest.raises(GateError, match="missing"):
        targets("dfrtp_1", "tt_025C_1v80", tmp_path, subset=False)


@pytest.mark.parametrize("timing_type", ["recovery_rising", "removal_falling", "min_pulse_width"])
def test_refined_grids_keep_the_kit_and_leave_the_unseen_slews_off(timing_type):
    kit_index = (0.01, 0.5, 1.5)
    second_kit = () if timing_type == "min_pulse_width" else kit_index
    first, second = grids.table_index(timing_type, kit_index, second_kit)
    assert set(kit_index) <= set(first) and set(second_kit) <= set(second)
    assert list(first) == sorted(first) and list(second) == sorted(second)
    for index in (first, second) if second else (first,):
        assert not set(grids.unseen(index)) & set(index)
        assert len(grids.unseen(index)) == 3


# the CI subset

def test_interval_of_an_off_grid_slew():
    index = (0.01, 0.255, 0.5, 1.5)
    assert [grids.interval_of(index, value) for value in (0.1, 0.3, 1.4999)] == [0, 1, 2]
    for value in (0.255, 0.005, 1.6):
        with pytest.raises(ValueError):
            grids.interval_of(index, value)


def pulse(first, error):
    return Entry("dfrtp_1", "CLK", "min_pulse_width", "rise_constraint", first, None, 0.2, 0.2 + error)


def test_worst_interval_in_both_orders():
    index = (0.01, 0.1, 0.2, 0.5)
    key = ("dfrtp_1", "CLK", "min_pulse_width", "rise_constraint")
    # 9 ps against a 10 ps bound outranks 1 ps
    entries = [pulse(0.05, 0.001), pulse(0.15, 0.009), pulse(0.35, 0.0)]
    for order in (entries, entries[::-1]):
        assert worst_interval(order, key, index) == 1
    other = [pulse(0.05, 0.009), pulse(0.15, 0.001)]
    for order in (other, other[::-1]):
        assert worst_interval(order, key, index) == 0


def test_worst_interval_needs_the_table_and_a_slew_inside_it():
    index = (0.01, 0.1, 0.2)
    with pytest.raises(GateError, match="no entry"):
        worst_interval([pulse(0.05, 0.001)], ("dfrtp_1", "RESET_B", "min_pulse_width", "fall_constraint"), index)
    with pytest.raises(GateError, match="not inside"):
        worst_interval([pulse(0.1, 0.001)], ("dfrtp_1", "CLK", "min_pulse_width", "rise_constraint"), index)


@pytest.mark.parametrize("flags, interval", [
    ((False, False, False, True, True), 2),
    ((False, True, True, True, True), 0),
    ((False, False, False, False, False), None),
    ((True, True, True, True, True), None),
    # a measured point above a floored one still counts as the last below the floor
    ((False, True, False, True, True), 2),
])
def test_interval_above_the_floor(flags, interval):
    assert floor_interval((0.01, 0.1, 0.2, 0.3, 0.5), flags) == interval


def test_floor_flags_must_match_the_index():
    with pytest.raises(GateError, match="match"):
        floor_interval((0.01, 0.1, 0.2), (False, True))


def test_main_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(GateError, match="missing"):
        read_entries(tmp_path / "unseen.csv")
    path = tmp_path / "unseen.csv"
    write_entries([pulse(0.05, 0.001)], path)
    assert read_entries(path)[0].first == pytest.approx(0.05)
    path.write_text(path.read_text().replace("0.05,", "0.o5,"))
    with pytest.raises(GateError, match="line 2"):
        read_entries(path)
    path.write_text("cell,pin\ndfrtp_1,CLK\n")
    with pytest.raises(GateError, match="columns"):
        read_entries(path)
    path.write_text(",".join(CSV_COLUMNS) + "\n")
    with pytest.raises(GateError, match="no entry"):
        read_entries(path)


def test_ci_subset_of_the_written_dfrtp_1(tmp_path):
    from strecov import kit
    lib = ROOT / "lib"
    tables = {(table.pin, table.timing_type, table.table): table
              for table in kit.tables_in(lib / "tt_025C_1v80" / "dfrtp_1.lib", "sky130_fd_sc_hd__dfrtp_1")}
    clock = tables[("CLK", "min_pulse_width", "rise_constraint")]
    middles = grids.midpoints(clock.index_1)
    # the main table puts the largest error of the CLK high pulse in its third interval
    entries = [Entry("dfrtp_1", "CLK", "min_pulse_width", "rise_constraint", middle, None, 0.2,
                     0.2 + (0.003 if number == 2 else 0.0001)) for number, middle in enumerate(middles)]
    for table in tables.values():
        if table.index_2 or table is clock:
            continue
        entries += [Entry("dfrtp_1", table.pin, table.timing_type, table.table, middle, None, 0.2, 0.2)
                    for middle in grids.midpoints(table.index_1)]
    found = targets("dfrtp_1", "tt_025C_1v80", lib, True, entries, ROOT / "reports/data")
    chosen = {}
    for table, pair in found:
        chosen.setdefault((table.pin, table.timing_type, table.table), []).append(pair)
    recovery = tables[("RESET_B", "recovery_rising", "rise_constraint")]
    first, last = grids.midpoints(recovery.index_1), grids.midpoints(recovery.index_2)
    assert chosen[("RESET_B", "recovery_rising", "rise_constraint")] == [
        (first[0], last[0]), (first[0], last[-1]), (first[-1], last[0]), (first[-1], last[-1]),
        (0.1516, 1.4992)]
    pairs = chosen[("CLK", "min_pulse_width", "rise_constraint")]
    assert (middles[2], None) in pairs
    assert len(pairs) == 2 and pairs[1][0] > pairs[0][0]


def test_ci_subset_needs_the_main_table():
    with pytest.raises(GateError, match="main gate"):
        targets("dfrtp_1", "tt_025C_1v80", ROOT / "lib", True, None, ROOT / "reports/data")


# setup, hold and the non-sequential tables

CASES = ROOT / "tests/cases/unseen"


def case_value(first, second):
    """the value of every table of the case libraries, linear in both slews (ns)"""
    return 0.01 + 0.005 * first + 0.002 * second


def _chosen(found):
    chosen = {}
    for table, pair in found:
        chosen.setdefault((table.pin, table.timing_type, table.table), []).append(pair)
    return chosen


def test_timing_tables_are_judged_by_the_main_job():
    chosen = _chosen(targets("dfrtp_1", "tt_025C_1v80", CASES, False))
    middles = grids.unseen((0.01, 0.5, 1.0, 1.5))
    pairs = [(first, second) for first in middles for second in middles]
    assert chosen[("D", "setup_rising", "rise_constraint")] == pairs
    assert chosen[("D", "hold_rising", "fall_constraint")] == pairs
    assert ("RESET_B", "recovery_rising", "rise_constraint") in chosen


@pytest.mark.parametrize("cell, timed", [("dfrtp_1", True), ("dfrtp_4", False)])
def test_ci_subset_judges_timing_tables_of_its_cells_only(cell, timed):
    chosen = _chosen(targets(cell, "tt_025C_1v80", CASES, True, []))
    middles = grids.unseen((0.01, 0.5, 1.0, 1.5))
    corners = [(first, second) for first in (middles[0], middles[-1]) for second in (middles[0], middles[-1])]
    assert chosen.get(("D", "setup_rising", "rise_constraint")) == (corners if timed else None)
    assert chosen[("RESET_B", "recovery_rising", "rise_constraint")][:4] == corners


@pytest.mark.parametrize("only, tables", [
    (("setup_rising",), {("D", "setup_rising", "rise_constraint")}),
    (("hold_rising/D/CLK", "recovery_rising/RESET_B"), {("D", "hold_rising", "fall_constraint"),
                                                        ("RESET_B", "recovery_rising", "rise_constraint")}),
])
def test_only_the_named_tables(only, tables):
    assert set(_chosen(targets("dfrtp_1", "tt_025C_1v80", CASES, False, only=only))) == tables


@pytest.mark.parametrize("only, match", [(("setup_rising/Q",), "no constraint table of"),
                                         (("setup_rising//CLK",), "is not TIMING_TYPE"),
                                         (("setup_rising/D/CLK/X",), "is not TIMING_TYPE")])
def test_only_garbled_or_unmatched_fails(only, match):
    with pytest.raises(GateError, match=match):
        targets("dfrtp_1", "tt_025C_1v80", CASES, False, only=only)


def _fake_runs(offsets, errors=()):
    """run_jobs without ngspice: each job's table value at its pair, plus offsets[(pin, stored)] ns"""
    from strecov.characterise import job_order, arc_of

    def run_jobs(jobs, workers=None, progress=print, run_root=None, cache_folder=None):
        outcomes = []
        for job in sorted(jobs, key=job_order):
            if (job.pin, job.stored) in errors:
                outcomes.append(([], [f"{job.kind} {job.pin}: no bracket"], 1))
                continue
            first, second = job.index_1[0] * 1e9, job.index_2[0] * 1e9
            found = case_value(first, second) + offsets.get((job.pin, job.stored), 0.0)
            outcomes.append(([{"table": arc_of(job).table, "value": repr(found)}], [], 1))
        return outcomes
    return run_jobs


def _run(monkeypatch, tmp_path, cell, offsets, errors=(), corner="tt_025C_1v80", only=()):
    from strecov import netlists, unseen
    monkeypatch.setattr(netlists, "extract", lambda cells, folder: None)
    monkeypatch.setattr(unseen, "run_jobs", _fake_runs(offsets, errors))
    entries, _ = unseen.run([cell], corner, CASES, tmp_path, False, 1, progress=lambda text: None, only=only)
    return entries


@pytest.mark.parametrize("offset, passes", [(0.00199, True), (0.00201, False), (-0.00199, True), (-0.00201, False)])
def test_timing_table_just_past_the_bound(monkeypatch, tmp_path, offset, passes):
    # the case tables stay below 40 ps, so the 2 ps bound holds
    entries = _run(monkeypatch, tmp_path, "dfbbn_2", {("RESET_B", None): offset})
    assert {entry.timing_type for entry in entries} == {"non_seq_setup_rising"}
    assert len(entries) == 9
    assert all(entry.passes is passes for entry in entries)
    assert all(entry.error == pytest.approx(abs(offset), abs=1e-9) for entry in entries)


@pytest.mark.parametrize("late", [0, 1])
def test_scan_enable_takes_the_worse_stored_state_in_both_orders(monkeypatch, tmp_path, late):
    # SCE is measured storing 0 and storing 1, and the larger, as written, meets the direct run
    entries = _run(monkeypatch, tmp_path, "sdfrtn_1", {("SCE", late): 0.003, ("SCE", 1 - late): 0.0})
    assert len(entries) == 9
    assert all(entry.direct == pytest.approx(case_value(entry.first, entry.second) + 0.003) for entry in entries)
    assert not any(entry.passes for entry in entries)
    entries = _run(monkeypatch, tmp_path, "sdfrtn_1", {("SCE", late): -0.003, ("SCE", 1 - late): 0.0})
    assert all(entry.passes for entry in entries)


def test_timing_jobs_are_the_characterisers():
    from strecov import kit
    from strecov.characterise import plan_jobs
    from strecov.unseen import TIMING_KINDS, _timing_jobs
    planned = [job for job in plan_jobs("sdfrtn_1", "tt_025C_1v80", "extracted", refine=False)
               if job.kind in TIMING_KINDS]
    tables = {(table.pin, table.timing_type, table.table): table
              for table in kit.kit_tables("tt_025C_1v80", "sdfrtn_1")}
    scan = _timing_jobs(tables[("SCE", "setup_falling", "rise_constraint")], planned)
    assert sorted(job.stored for job in scan) == [0, 1]
    assert {(job.kind, job.level, job.related) for job in scan} == {("setup", 1, "CLK_N")}
    data = _timing_jobs(tables[("D", "hold_falling", "fall_constraint")], planned)
    assert [(job.kind, job.level, job.stored) for job in data] == [("hold", 0, None)]


def test_direct_run_without_a_result_fails(monkeypatch, tmp_path):
    with pytest.raises(GateError, match="without a result"):
        _run(monkeypatch, tmp_path, "sdfrtn_1", {}, errors={("SCE", 1)})


@pytest.mark.parametrize("cell, corner", [("dfstp_2", "tt_025C_1v80"), ("dfrtp_1", "ss_n40C_1v60")])
def test_timing_table_the_characteriser_does_not_plan_fails(monkeypatch, tmp_path, cell, corner):
    with pytest.raises(GateError, match="plans no job"):
        _run(monkeypatch, tmp_path, cell, {}, corner=corner)


# the midpoint scan

KIT_INDEX = (0.01, 0.5, 1.5)


def scan_rows(cell="sky130_fd_sc_hd__dfrtp_1", pin="D", related="CLK", timing_type="setup_rising",
              table="rise_constraint", bumps=None, side="", arc="setup"):
    """one table on its refined grid, linear in both slews but at the bumped points (offsets in ns)"""
    first, second = grids.table_index(timing_type, KIT_INDEX, KIT_INDEX)
    rows = []
    for x in first:
        for y in second:
            value = case_value(x, y) + (bumps or {}).get((x, y), 0.0)
            rows.append({"cell": cell, "arc": arc, "pin": pin, "related_pin": related, "timing_type": timing_type,
                         "table": table, "side": side, "index_1": f"{x:.6g}", "index_2": f"{y:.6g}",
                         "criterion": "pushout", "value": repr(value), "note": ""})
    return rows


def _scan(rows, cell="dfrtp_1"):
    from strecov import gridscan
    from strecov.cells import cell as find_cell
    return gridscan.scan_cell(kit_corner(), find_cell(cell), rows)


def kit_corner():
    from strecov import kit
    return kit.corner("tt_025C_1v80")


@pytest.mark.parametrize("offset, missing", [(0.00199, 0), (0.00201, 1), (-0.00201, 1)])
def test_scan_of_a_setup_table_just_past_the_bound(offset, missing):
    # (0.255, 0.255) lies in the first interval of both of the kit's axes
    scans = _scan(scan_rows(bumps={(0.255, 0.255): offset}))
    assert len(scans) == 1
    scan = scans[0]
    assert scan.kind == "setup"
    assert len(scan.misses) == missing
    assert (scan.intervals_1, scan.intervals_2) == (([1], [1]) if missing else ([], []))


@pytest.mark.parametrize("reverse", [False, True])
def test_scan_worst_midpoint_in_both_orders(reverse):
    rows = scan_rows(timing_type="hold_rising", arc="hold", bumps={(0.255, 0.255): 0.0015, (1.0, 1.0): 0.0030})
    if reverse:
        rows.reverse()
    scan = _scan(rows)[0]
    assert scan.kind == "hold"
    assert scan.worst[:2] == (1.0, 1.0)
    assert scan.intervals_1 == [2] and scan.intervals_2 == [2]


@pytest.mark.parametrize("reverse", [False, True])
def test_scan_takes_the_written_side_state_in_both_orders(reverse):
    cell = "sky130_fd_sc_hd__sdfrtn_1"
    common = dict(cell=cell, pin="SCE", related="CLK_N", timing_type="setup_falling")
    late = scan_rows(side="stores=0", bumps={(0.255, 0.255): 0.003}, **common)
    exact = scan_rows(side="stores=1", **common)
    rows = exact + late if reverse else late + exact
    assert len(_scan(rows, "sdfrtn_1")[0].misses) == 1
    early = scan_rows(side="stores=0", bumps={(0.255, 0.255): -0.003}, **common)
    rows = exact + early if reverse else early + exact
    assert _scan(rows, "sdfrtn_1")[0].misses == []


def test_scan_of_the_non_sequential_checks_skips_delay_rows():
    rows = scan_rows(cell="sky130_fd_sc_hd__dfbbn_2", pin="RESET_B", related="SET_B",
                     timing_type="non_seq_hold_rising", arc="non_seq_hold")
    delay = dict(rows[0], arc="delay", timing_type="falling_edge", pin="Q", related_pin="CLK_N", table="cell_rise",
                 criterion="thresholds", value="9.0")
    scans = _scan(rows + [delay], "dfbbn_2")
    assert [(scan.kind, scan.related_pin) for scan in scans] == [("non_seq_hold", "SET_B")]


def test_scan_needs_the_kits_points():
    from strecov.gridscan import ScanError
    rows = [row for row in scan_rows() if (row["index_1"], row["index_2"]) != ("0.5", "0.5")]
    with pytest.raises(ScanError, match="kit's point"):
        _scan(rows)
    with pytest.raises(ScanError, match="no constraint rows"):
        _scan([])


def test_scan_of_a_table_the_kit_lacks_fails():
    from strecov import kit
    with pytest.raises(kit.KitError):
        _scan(scan_rows(pin="RESET_B"))


def test_scan_command_fails_on_missing_or_garbled_data(tmp_path, capsys):
    from strecov import gridscan
    report = tmp_path / "grids.md"
    assert gridscan.main(["dfrtp_1", "--corner", "tt_025C_1v80", "--data", str(tmp_path),
                          "--report", str(report)]) == 2
    folder = tmp_path / "tt_025C_1v80"
    folder.mkdir()
    (folder / "dfrtp_1.csv").write_text("cell,arc,pin\nx,setup,D\n")
    assert gridscan.main(["dfrtp_1", "--corner", "tt_025C_1v80", "--data", str(tmp_path),
                          "--report", str(report)]) == 2
    assert "columns" in capsys.readouterr().err
    assert not report.exists()


def test_scan_command_reports_the_new_classes(tmp_path, capsys):
    import csv
    from strecov import gridscan
    folder = tmp_path / "tt_025C_1v80"
    folder.mkdir()
    rows = scan_rows(bumps={(0.255, 0.255): 0.003}) + scan_rows(timing_type="hold_rising", table="fall_constraint",
                                                                arc="hold")
    with open(folder / "dfrtp_1.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    report = tmp_path / "grids.md"
    assert gridscan.main(["dfrtp_1", "--corner", "tt_025C_1v80", "--data", str(tmp_path),
                          "--report", str(report)]) == 0
    text = report.read_text()
    assert "| dfrtp_1 | D | CLK | setup_rising | rise_constraint |" in text
    assert "- setup: index_1 1; index_2 1" in text
    assert "- hold:" not in text


# fixed pairs by table and corner, and the grid points around them

def test_widest_interval_is_the_first_of_equal_ones_in_both_orders():
    assert grids.widest((0.01, 0.1, 0.6, 0.7)) == pytest.approx(0.35)
    assert grids.widest((0.01, 0.5, 0.6, 0.7)) == pytest.approx(0.255)
    assert grids.widest((0.0, 0.5, 0.7, 1.2)) == pytest.approx(0.25)


def test_main_job_judges_the_widest_middle_interval():
    chosen = _chosen(targets("dfrtp_1", "ff_125C_1v95", CASES, False))
    firsts = {first for first, _ in chosen[("RESET_B", "recovery_rising", "rise_constraint")]}
    # 0.2 to 0.7 ns is neither the first, the second nor the last interval
    assert sorted(round(first, 9) for first in firsts) == [0.055, 0.15, 0.1516, 0.45, 0.6162, 1.25]


def test_fixed_pair_is_judged_at_its_own_corner_only():
    from strecov.unseen import FIXED_PAIRS
    key = ("dfrtp_1", "RESET_B", "recovery_rising", "rise_constraint")
    assert (0.6162, 1.4447) in FIXED_PAIRS[(*key, "ff_125C_1v95")]
    assert (0.6162, 1.4447) not in FIXED_PAIRS[(*key, "tt_025C_1v80")]
    here = _chosen(targets("dfrtp_1", "ff_125C_1v95", CASES, False))[key[1:]]
    there = _chosen(targets("dfrtp_1", "tt_025C_1v80", CASES, False))[key[1:]]
    assert (0.6162, 1.4447) in here and (0.1516, 1.4992) in here
    assert (0.6162, 1.4447) not in there and (0.1516, 1.4992) in there
    # the CI subset keeps the fixed pairs of its corner as well
    subset = _chosen(targets("dfrtp_1", "ff_125C_1v95", CASES, True, []))[key[1:]]
    assert (0.6162, 1.4447) in subset


def _case_recovery():
    from strecov import kit
    tables = kit.tables_in(CASES / "ff_125C_1v95" / "dfrtp_1.lib", "sky130_fd_sc_hd__dfrtp_1")
    return next(table for table in tables if table.timing_type == "recovery_rising")


def test_grid_points_around_a_pair():
    from strecov.unseen import around
    table = _case_recovery()
    assert around(table, (0.6162, 1.4447)) == ((0.2, 1.25, -0.068), (0.2, 1.5, -0.016),
                                               (0.7, 1.25, -0.075), (0.7, 1.5, -0.022))
    assert around(table, (0.6162, None)) == ()
    with pytest.raises(GateError, match="no off-grid pair"):
        around(table, (0.7, 1.4447))


def test_the_pair_split_into_bench_and_interpolation_by_hand():
    from strecov.unseen import apart
    # direct runs 1 ps above the table at every grid point, and 4 ps below its bilinear value at the pair
    grid = [Entry("dfrtp_1", "RESET_B", "recovery_rising", "rise_constraint", first, second, value + 0.001, value)
            for first, second, value in ((0.2, 1.25, -0.068), (0.2, 1.5, -0.016), (0.7, 1.25, -0.075),
                                         (0.7, 1.5, -0.022))]
    pair = entry(-0.030, 0.0, "RESET_B")
    pair = Entry(pair.cell, pair.pin, pair.timing_type, pair.table, 0.45, 1.375, -0.030, -0.0445)
    points, value = apart(pair, grid)
    # by hand: halfway on both axes, (-0.068 - 0.016 - 0.075 - 0.022) / 4 + 0.001 = -0.04425
    assert value == pytest.approx(-0.04425, abs=1e-9)
    assert len(points) == 4
    with pytest.raises(GateError, match="grid point"):
        apart(pair, grid[:3])
    with pytest.raises(GateError, match="1-D"):
        apart(Entry("dfrtp_1", "CLK", "min_pulse_width", "rise_constraint", 0.3, None, 0.2, 0.2), grid)


def test_report_gives_the_fixed_pair_beside_its_grid_points(tmp_path):
    from strecov.unseen import write_report
    grid = [Entry("dfrtp_1", "RESET_B", "recovery_rising", "rise_constraint", first, second, value, value)
            for first, second, value in ((0.5, 1.25, -0.0302), (0.5, 1.5, 0.0166), (1.0, 1.25, -0.0555),
                                         (1.0, 1.5, -0.0104))]
    pair = Entry("dfrtp_1", "RESET_B", "recovery_rising", "rise_constraint", 0.6162, 1.4447, -0.0034, 0.0001)
    path = tmp_path / "report.md"
    worst, misses = write_report([pair], path, "strecov unseen", False, grid, "ff_125C_1v95")
    text = path.read_text()
    assert misses == [pair]
    assert "## Fixed pairs and the grid points around them" in text
    assert "| 0.6162 | 1.4447 | -0.0034 | 0.0001 | -3.5 |" in text
    assert "| 1 | 1.5 | -0.0104 | -0.0104 | +0.0 |" in text
    # the same pair at another corner is no fixed pair there
    write_report([pair], path, "strecov unseen", False, grid, "tt_025C_1v80")
    assert "Fixed pairs" not in path.read_text()


def test_the_ci_subset_reports_a_fixed_pair_without_grid_points(tmp_path):
    """make unseen-ci judges the fixed pairs and runs no grid point around them"""
    from strecov.unseen import write_report
    pair = Entry("dfrtp_1", "RESET_B", "recovery_rising", "rise_constraint", 0.1516, 1.4992, 0.0732, 0.0734)
    path = tmp_path / "report.md"
    worst, misses = write_report([pair], path, "strecov unseen --ci", True, (), "tt_025C_1v80")
    text = path.read_text()
    assert misses == [] and "| 0.1516 | 1.4992 |" in text
    assert "Fixed pairs and the grid points" not in text


# every measured table, written or not

def test_measured_mode_judges_the_tables_lib_leaves_out(monkeypatch, tmp_path):
    from strecov import netlists, unseen
    from strecov.writer import write_library
    source = ROOT / "reports/data/ss_n40C_1v60/dfrtp_1.csv"
    write_library(source, "ss_n40C_1v60", tmp_path / "lib/ss_n40C_1v60/dfrtp_1.lib", left_out=("removal_rising",))
    monkeypatch.setattr(netlists, "extract", lambda cells, folder: None)
    monkeypatch.setattr(unseen, "run_jobs", _fake_runs({}))
    entries, _ = unseen.run(["dfrtp_1"], "ss_n40C_1v60", tmp_path / "lib", tmp_path / "gate", False, 1,
                            data_root=ROOT / "reports/data", progress=lambda text: None,
                            only=("removal_rising", "recovery_rising"), measured=True)
    written = {(entry.timing_type, entry.written) for entry in entries}
    assert written == {("removal_rising", False), ("recovery_rising", True)}
    # without the measured mode the left-out table is not judged
    entries, _ = unseen.run(["dfrtp_1"], "ss_n40C_1v60", tmp_path / "lib", tmp_path / "gate", False, 1,
                            progress=lambda text: None, only=("removal_rising", "recovery_rising"))
    assert {entry.timing_type for entry in entries} == {"recovery_rising"}


def test_measured_mode_needs_the_measurements(tmp_path):
    from strecov.unseen import measured_library
    with pytest.raises(GateError, match="missing"):
        measured_library(["dfrtp_1"], "ss_n40C_1v60", tmp_path / "data", tmp_path / "measured")


def test_measured_mode_skips_a_cell_the_list_holds_out_unmeasured(monkeypatch, tmp_path):
    from strecov import pending, unseen
    monkeypatch.setattr(pending, "cell_absent", lambda cell, corner: cell.endswith("dlrtn_1"))
    assert unseen.measured_library(["dlrtn_1"], "ss_n55C_1v60", tmp_path / "data", tmp_path / "measured") == []


def test_written_column_read_back_and_garbled(tmp_path):
    path = tmp_path / "unseen.csv"
    left_out = Entry("dfrtp_1", "RESET_B", "removal_rising", "rise_constraint", 0.6325, 1.8775, 0.1, 0.1, False)
    write_entries([left_out, entry(0.5, 0.5)], path)
    assert [found.written for found in read_entries(path)] == [False, True]
    path.write_text(path.read_text().replace(",no\n", ",maybe\n"))
    with pytest.raises(GateError, match="line 2: written"):
        read_entries(path)


def miss(written, pin="RESET_B", timing_type="removal_rising", second=3.125, table=0.04):
    return Entry("dfstp_2", pin, timing_type, "rise_constraint", 0.6325, second, 0.08, table, written)


@pytest.mark.parametrize("written, reason, fails", [
    (True, "the unseen-pair gate misses by 40 ps at (0.6325, 3.125)", True),
    (False, "the unseen-pair gate misses by 40 ps at (0.6325, 3.125)", False),
    (False, "the unseen-pair gate misses by 40 ps", True),
    (False, "misses the kit: median error 11.3%; unseen pairs not run", True),
])
def test_a_miss_passes_only_left_out_and_listed_with_its_worst_pair(written, reason, fails):
    from strecov.unseen import unlisted
    rows = [("project:arc:sky130_fd_sc_hd__dfstp_2/ss_n40C_1v60/removal_rising", reason)]
    assert (unlisted([miss(written)], "ss_n40C_1v60", rows) != []) is fails
    # the row of another corner or class does not list it
    assert unlisted([miss(written)], "ss_n55C_1v60", rows) == [miss(written)]
    pulse_miss = miss(written, "SET_B", "min_pulse_width")
    assert unlisted([pulse_miss], "ss_n40C_1v60", rows) == [pulse_miss]


def test_the_row_must_quote_the_worst_pair_of_the_table_in_both_orders():
    from strecov.unseen import unlisted
    small, large = miss(False, second=3.125, table=0.075), miss(False, second=4.6875, table=0.04)
    quoting_small = [("project:arc:sky130_fd_sc_hd__dfstp_2/ss_n40C_1v60/removal_rising",
                      "the unseen-pair gate misses by 5 ps at (0.6325, 3.125)")]
    quoting_large = [("project:arc:sky130_fd_sc_hd__dfstp_2/ss_n40C_1v60/removal_rising",
                      "the unseen-pair gate misses by 40 ps at (0.6325, 4.6875)")]
    for order in ([small, large], [large, small]):
        assert unlisted(order, "ss_n40C_1v60", quoting_small) == order
        assert unlisted(order, "ss_n40C_1v60", quoting_large) == []


@pytest.mark.parametrize("timing_type, suffix", [("setup_rising", "setup_rising/D"), ("hold_falling", "hold_falling/D"),
                                                 ("min_pulse_width", "min_pulse_width/D"),
                                                 ("recovery_rising", "recovery_rising")])
def test_pending_keys_of_each_kind_of_table(timing_type, suffix):
    from strecov.unseen import pending_suffix
    assert pending_suffix(miss(False, "D", timing_type)) == suffix


def test_a_cell_held_out_whole_lists_its_tables():
    from strecov.unseen import unlisted
    rows = [("strecov:liberty:sky130_fd_sc_hd__dfstp_2/ss_n40C_1v60/present",
             "the unseen-pair gate misses removal by 40 ps at (0.6325, 3.125)")]
    assert unlisted([miss(False)], "ss_n40C_1v60", rows) == []


# the first interval of recovery and removal

@pytest.mark.parametrize("width, steps", [(0.16, 1), (0.1601, 2), (0.32, 2), (0.3201, 3)])
def test_removal_first_interval_steps_just_past_each_width(width, steps):
    kit_index = (0.01, 0.01 + 2 * width, 0.01 + 4 * width)
    first, second = grids.table_index("removal_rising", kit_index, kit_index)
    for index in (first, second):
        inside = [value for value in index if 0.01 < value < 0.01 + width - 1e-12]
        assert len(inside) == steps - 1
        assert max(b - a for a, b in zip(index, index[1:]) if b <= 0.01 + width + 1e-12) <= grids.FIRST_STEP + 1e-12


def test_recovery_first_interval_keeps_four_steps_at_least():
    tt, _ = grids.table_index("recovery_rising", (0.01, 0.5, 1.5), (0.01, 0.5, 1.5))
    assert tt[:5] == pytest.approx((0.01, 0.07125, 0.1325, 0.19375, 0.255))
    ss, _ = grids.table_index("recovery_rising", (0.01, 2.5, 5.0), (0.01, 2.5, 5.0))
    assert ss[:9] == pytest.approx(tuple(0.01 + 1.245 * step / 8 for step in range(9)))


def test_ss_removal_grid_keeps_the_kit_and_cuts_both_first_intervals():
    first, second = grids.table_index("removal_rising", (0.01, 2.5, 5.0), (0.01, 2.5, 5.0))
    assert first == pytest.approx((*(0.01 + 1.245 * step / 8 for step in range(9)), 2.5, 3.75, 5.0))
    assert second == pytest.approx((*(0.01 + 1.245 * step / 8 for step in range(9)), 2.5, 3.75, 4.375, 5.0))


@pytest.mark.parametrize("measured, misses", [(-0.0385, 0), (-0.038499, 1)])
def test_midpoint_scan_meets_the_bound_at_a_tie(measured, misses):
    from strecov.gridscan import TableScan
    # the interpolation lies 2 ps from a lattice value, exactly the bound, or just past it
    found = [(0.040625, 0.040625, measured, -0.0405, 0.002)]
    scanned = TableScan("SET_B", "CLK_N", "recovery_falling", "rise_constraint", found, [], [])
    assert len(scanned.misses) == misses


def test_a_pair_is_quoted_alike_from_a_fresh_run_and_from_the_committed_table():
    from strecov.unseen import Entry, pair_text
    fresh = Entry("dfbbn_2", "RESET_B", "recovery_falling", "rise_constraint", 0.0878125, 0.24343749999999997,
                  0.057, 0.05375)
    committed = Entry("dfbbn_2", "RESET_B", "recovery_falling", "rise_constraint", 0.0878125, 0.2434375,
                      0.057, 0.05375)
    assert pair_text(fresh) == pair_text(committed) == "(0.0878125, 0.243438)"
    assert pair_text(Entry("dfrtp_1", "CLK", "min_pulse_width", "rise_constraint", 0.04062499999999999, None,
                           0.3, 0.3)) == "0.040625 ns"
