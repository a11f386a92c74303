import csv
import itertools
from pathlib import Path

import pytest

from strecov import cells, delaygate, grids
from strecov.cells import cell as find_cell
from strecov.delaygate import Entry, GateError, allowed, judge, slowest, targets
from strecov.kit import KitTable

CELL = "sky130_fd_sc_hd__dfrtp_1"
CORNER = "tt_025C_1v80"
SLEWS = (0.01, 0.5, 1.5)
LOADS = (0.0005, 0.01, 0.05)
LOW = "CLK=0 D=1 IQ=1"
HIGH = "CLK=1 D=1 IQ=1"
COLUMNS = ("cell", "corner", "netlist", "arc", "timing_type", "pin", "related_pin", "table", "side", "index_1",
           "index_2", "criterion", "value", "unit", "runs", "note")


def entry(direct, interpolated, table="fall_transition"):
    return Entry("dfrtp_1", "Q", "RESET_B", "clear", "", table, 0.5, 0.01, HIGH, direct, interpolated)


@pytest.mark.parametrize("direct, error, passes", [
    # above 40 ps the 5% bound is the larger: 0.5 ns allows 25 ps
    (0.5, 0.02499, True), (0.5, 0.02501, False),
    # below 40 ps the 2 ps bound is the larger: 0.03 ns allows 2 ps, not 1.5 ps
    (0.03, 0.00199, True), (0.03, 0.00201, False),
])
def test_bound_just_past_each_side(direct, error, passes):
    assert entry(direct, direct + error).passes is passes
    assert entry(direct, direct - error).passes is passes


def test_worst_is_picked_in_both_orders():
    loose, tight = entry(0.5, 0.52, "cell_fall"), entry(0.03, 0.034)
    for entries in ([loose, tight], [tight, loose]):
        worst, misses = judge(entries)
        assert worst is tight
        assert misses == [tight]
    with pytest.raises(GateError, match="no delay or slew table"):
        judge([])


def test_slowest_state_in_both_orders_and_its_own_transition():
    values = {LOW: (0.40, 0.080), HIGH: (0.41, 0.050)}
    for ordered in (values, dict(reversed(values.items()))):
        assert slowest(ordered, "here") == (HIGH, 0.41, 0.050)
    # of two equal delays the larger transition, whichever comes first
    tied = {LOW: (0.41, 0.080), HIGH: (0.41, 0.050)}
    for ordered in (tied, dict(reversed(tied.items()))):
        assert slowest(ordered, "here") == (LOW, 0.41, 0.080)
    with pytest.raises(GateError, match="no direct run"):
        slowest({}, "here")


def test_when_allows_its_own_states():
    states = {LOW: {"CLK": 0, "D": 1}, HIGH: {"CLK": 1, "D": 1}, "CLK=1 D=0 IQ=1": {"CLK": 1, "D": 0}}
    assert allowed(states, "", "here") == states
    assert list(allowed(states, "CLK&D", "here")) == [HIGH]
    assert sorted(allowed(states, "CLK", "here")) == sorted([HIGH, "CLK=1 D=0 IQ=1"])
    with pytest.raises(GateError, match="allows none"):
        allowed(states, "!CLK&!D", "here")
    with pytest.raises(GateError, match="cannot evaluate"):
        allowed(states, "CLK&SCE", "here")


# a library and measurements made up for the gate, linear in slew and load, so
# that interpolation is exact at the midpoints and only a state can miss

def _delay(side, slew, load):
    return 0.2 + 0.1 * slew + 3.0 * load + (0.001 if side == HIGH else 0.0)


def _transition(side, slew, load):
    return 0.05 + 0.01 * slew + 2.0 * load - (0.02 if side == HIGH else 0.0)


def _values(function, side):
    return ", \\\n".join('"' + ", ".join(f"{function(side, slew, load):.6f}" for load in LOADS) + '"'
                         for slew in SLEWS)


def _group(side, when):
    axes = f'index_1("{", ".join(map(str, SLEWS))}"); index_2("{", ".join(map(str, LOADS))}");'
    condition = f'when : "{when}";' if when else ""
    return (f'timing () {{ related_pin : "RESET_B"; {condition} timing_sense : "positive_unate"; '
            f'timing_type : "clear"; '
            f'cell_fall ("del_1_3_3") {{ {axes} values({_values(_delay, side)}); }} '
            f'fall_transition ("del_1_3_3") {{ {axes} values({_values(_transition, side)}); }} }}')


def _library(path, groups):
    path.write_text(f'library ("test") {{\n cell ("{CELL}") {{\n pin ("Q") {{\n direction : "output";\n'
                    + "\n".join(groups) + "\n }\n }\n}\n")
    return path


def _data(root, sides=(LOW, HIGH), side_text=None):
    path = root / CORNER / "dfrtp_1.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        for side, slew, load in itertools.product(sides, SLEWS, LOADS):
            for table, function in (("cell_fall", _delay), ("fall_transition", _transition)):
                writer.writerow(dict(cell=CELL, corner=CORNER, netlist="extracted", arc="delay",
                                     timing_type="clear", pin="Q", related_pin="RESET_B", table=table,
                                     side=side_text or side, index_1=slew, index_2=load, criterion="thresholds",
                                     value=f"{function(side, slew, load):.6f}", unit="ns", runs=1, note=""))
    return root


def _fake_runs(broken=(), errors=()):
    """run_jobs without ngspice: each job's rows from the made-up functions, at its points"""
    def run_jobs(jobs, workers=None, progress=print, run_root=None):
        results = []
        for job in sorted(jobs, key=delaygate.job_order):
            side = delaygate.arc_of(job).side
            rows = []
            for slew, load in itertools.product(job.index_1, job.index_2):
                slew, load = slew * 1e9, load * 1e12
                if side in broken:
                    continue
                for table, function in (("cell_fall", _delay), ("fall_transition", _transition)):
                    rows.append(dict(table=table, index_1=f"{slew:.6g}", index_2=f"{load:.6g}",
                                     value=f"{function(side, slew, load):.6f}"))
            results.append((rows, [f"{side}: no edge"] if side in errors else [], len(rows) // 2))
        return results
    return run_jobs


@pytest.fixture
def offline(monkeypatch):
    monkeypatch.setattr(delaygate.netlists, "extract", lambda cells, folder: None)
    monkeypatch.setattr(delaygate, "run_jobs", _fake_runs())
    return monkeypatch


def _run(tmp_path, groups, sides=(LOW, HIGH)):
    lib = tmp_path / "lib"
    (lib / CORNER).mkdir(parents=True)
    _library(lib / CORNER / "dfrtp_1.lib", groups)
    return delaygate.run(["dfrtp_1"], CORNER, lib, tmp_path / "gate", subset=False,
                         data_root=_data(tmp_path / "data", sides))


def test_a_group_in_each_state_meets_the_bound(tmp_path, offline):
    entries = _run(tmp_path, [_group(LOW, "!CLK"), _group(HIGH, "CLK")])
    # two groups, two tables each, at the four midpoints of a 3 by 3 grid
    assert len(entries) == 16
    assert {entry.when: entry.side for entry in entries} == {"!CLK": LOW, "CLK": HIGH}
    worst, misses = judge(entries)
    assert misses == [] and worst.error < 1e-9


@pytest.mark.parametrize("sides", [(LOW, HIGH), (HIGH, LOW)])
def test_one_group_is_judged_at_the_slowest_state_and_its_transition(tmp_path, offline, sides):
    # written in the slowest state everywhere, the group meets the bound
    entries = _run(tmp_path, [_group(HIGH, "")], sides)
    assert {entry.side for entry in entries} == {HIGH}
    assert judge(entries)[1] == []


def test_a_transition_of_the_other_state_misses(tmp_path, offline):
    # the delays of the slower state with the transitions of the faster one, 20 ps apart
    group = _group(HIGH, "").replace(_values(_transition, HIGH), _values(_transition, LOW))
    worst, misses = judge(_run(tmp_path, [group]))
    assert {entry.table for entry in misses} == {"fall_transition"}
    assert len(misses) == 4
    assert worst.error == pytest.approx(0.02, abs=1e-9)


def test_a_run_without_a_result_fails(tmp_path, offline):
    offline.setattr(delaygate, "run_jobs", _fake_runs(errors=(LOW,)))
    with pytest.raises(GateError, match="no edge"):
        _run(tmp_path, [_group(HIGH, "")])
    offline.setattr(delaygate, "run_jobs", _fake_runs(broken=(HIGH,)))
    with pytest.raises(GateError, match="no direct run of CLK=1 D=1 IQ=1"):
        _run(tmp_path / "again", [_group(HIGH, "")])


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(GateError, match="is missing"):
        targets(CELL, CORNER, tmp_path / "nolib", tmp_path / "nodata", subset=False)
    lib = tmp_path / "lib"
    (lib / CORNER).mkdir(parents=True)
    _library(lib / CORNER / "dfrtp_1.lib", [_group(HIGH, "")])
    with pytest.raises(GateError, match="is missing"):
        targets(CELL, CORNER, lib, tmp_path / "nodata", subset=False)
    with pytest.raises(GateError, match="garbled side state"):
        targets(CELL, CORNER, lib, _data(tmp_path / "garbled", side_text="CLK=x D=1 IQ=1"), subset=False)
    # a written table that reports/data does not hold
    with open(_data(tmp_path / "none") / CORNER / "dfrtp_1.csv", "w") as stream:
        stream.write(",".join(COLUMNS) + "\n")
    with pytest.raises(GateError, match="holds no such table"):
        targets(CELL, CORNER, lib, tmp_path / "none", subset=False)


def test_a_group_without_its_transition_fails(tmp_path):
    lib = tmp_path / "lib"
    (lib / CORNER).mkdir(parents=True)
    group = _group(HIGH, "")
    _library(lib / CORNER / "dfrtp_1.lib", [group[:group.index("fall_transition")] + "}"])
    with pytest.raises(GateError, match="0 fall_transition tables"):
        targets(CELL, CORNER, lib, _data(tmp_path / "data"), subset=False)


def test_subset_takes_the_first_and_last_interval():
    assert delaygate.midpoints((0.01, 0.5, 1.5, 3.0), subset=True) == (0.255, 2.25)
    assert delaygate.midpoints((0.01, 0.5, 1.5, 3.0), subset=False) == (0.255, 1.0, 2.25)
    with pytest.raises(GateError, match="no interval"):
        delaygate.midpoints((0.01,), subset=False)


def test_a_single_state_table_is_not_judged(tmp_path):
    lib = tmp_path / "lib"
    (lib / CORNER).mkdir(parents=True)
    _library(lib / CORNER / "dfrtp_1.lib", [_group(HIGH, "")])
    assert targets(CELL, CORNER, lib, _data(tmp_path / "data", sides=(HIGH,)), subset=False) == []


def test_fixed_points_are_judged_at_the_middle_of_their_interval(monkeypatch):
    table = KitTable("Q", "RESET_B", "clear", "cell_fall", (0.01, 0.5, 1.5, 3.0), (0.001, 0.01, 0.1),
                     ((0.1, 0.2, 0.3),) * 4)
    key = ("dfrtp_1", "Q", "RESET_B", "cell_fall", CORNER)
    monkeypatch.setitem(delaygate.FIXED_POINTS, key, ((1.2, 0.02),))
    assert delaygate.points("dfrtp_1", table, CORNER, subset=True) == [
        (0.255, 0.0055), (0.255, 0.055), (2.25, 0.0055), (2.25, 0.055), (1.0, 0.055)]
    assert len(delaygate.points("dfrtp_1", table, CORNER, subset=False)) == 6
    monkeypatch.setitem(delaygate.FIXED_POINTS, key, ((5.0, 0.02),))
    with pytest.raises(GateError, match="lies off the table"):
        delaygate.points("dfrtp_1", table, CORNER, subset=True)


def test_rows_find_their_point_through_six_digits():
    grid = [(0.0190863, 0.001032455), (1.20237, 0.001032455)]
    assert delaygate._nearest(grid, 0.0190863, 0.00103246) == grid[0]
    assert delaygate._nearest(grid, 1.20237, 0.00103245) == grid[1]
    with pytest.raises(GateError, match="no judged point asked for"):
        delaygate._nearest(grid, 0.5, 0.00103246)


def test_delay_index_cuts_the_listed_intervals():
    slews, loads = (0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5.0), (0.0005, 0.0017, 0.006, 0.021, 0.073)
    assert grids.delay_index(slews, loads) == (slews, loads)
    refined, heavier = grids.delay_index(slews, loads, ({5: 8, 4: 2}, {3: 2}))
    # the kit's points stay, the next to last interval gains its middle and the last seven points
    assert set(slews) <= set(refined) and len(refined) == 7 + 1 + 7
    assert refined[5] == pytest.approx((0.629961 + 1.77477) / 2)
    assert refined[-2] == pytest.approx(5.0 - (5.0 - 1.77477) / 8)
    # the last load interval, the one cut, gains its middle
    assert heavier == (0.0005, 0.0017, 0.006, 0.021, pytest.approx(0.047), 0.073)
    for number, count in ((6, 2), (-1, 2), (2, 0)):
        with pytest.raises(ValueError, match="cannot be cut"):
            grids.delay_index(slews, loads, ({number: count}, {}))
    with pytest.raises(ValueError, match="load axis cannot be cut"):
        grids.delay_index(slews, loads, ({}, {3: 2, 4: 2}))


def test_the_refined_tables_are_arcs_of_their_cells():
    for cell_name, output, related, process in grids.DELAY_STEPS:
        cell = find_cell(cell_name)
        assert any((arc.output, arc.related) == (output, related) for arc in cells.delay_arcs(cell))
        assert process in ("tt", "ss", "ff")
