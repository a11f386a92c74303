import pytest

from strecov import grids
from strecov.unseen import Entry, GateError, judge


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
    middle, last = grids.unseen(index)
    assert (middle, last) == (pytest.approx(0.3775), pytest.approx(1.25))
    assert middle not in index and last not in index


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
        assert len(grids.unseen(index)) == 2
