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
