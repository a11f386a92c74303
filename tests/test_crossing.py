import pytest

from strecov import crossing
from strecov.crossing import StudyError, crossings, fine_window, lattice_figures, pockets, runs_of, window

STEP = crossing.STEP


def outcomes(pattern, start=0):
    """(argument, passes) on the lattice from a string of F and P"""
    return [((start + number) * STEP, letter == "P") for number, letter in enumerate(pattern)]


def test_window_holds_both_values_with_the_spare_on_the_lattice():
    arguments = window((0.216215, 0.219159))
    assert arguments[0] <= 0.216215e-9 - 20e-12 < arguments[0] + STEP
    assert arguments[-1] - STEP < 0.219159e-9 + 20e-12 <= arguments[-1]
    assert all(abs(argument / STEP - round(argument / STEP)) < 1e-6 for argument in arguments)
    # the values in either order give the same window
    assert window((0.219159, 0.216215)) == arguments


def test_fine_window_leaves_out_the_lattice_points():
    arguments = fine_window((0.0690,))
    assert len(arguments) == 61 - 7
    assert not any(abs(argument / STEP - round(argument / STEP)) < 1e-6 for argument in arguments)


def test_runs_of_equal_outcomes_in_rising_order():
    found = runs_of(list(reversed(outcomes("FFPPFP"))))
    assert [(count, outcome) for _, _, count, outcome in found] == [(2, False), (2, True), (1, False), (1, True)]


def test_one_crossing():
    assert crossings(outcomes("FFFPPP")) == [pytest.approx(3 * STEP)]


def test_two_crossings_in_both_orders_give_the_upper_as_the_last():
    scan = outcomes("FFPPFPP")
    for order in (scan, scan[::-1]):
        assert crossings(order) == [pytest.approx(2 * STEP), pytest.approx(5 * STEP)]


@pytest.mark.parametrize("pattern, word", [("PPFFPP", "starts passing"), ("FFPPFF", "ends failing")])
def test_a_window_without_the_boundary_fails(pattern, word):
    with pytest.raises(StudyError, match=word):
        crossings(outcomes(pattern))


def test_no_trials_fail():
    with pytest.raises(StudyError, match="no trial"):
        crossings([])


def test_reach_from_the_lowest_crossing_to_the_last_failure_above_it():
    # crossings at 0.2165 and 0.2190 ns and a failure at 0.2185 ns, as on plain dfrtp_4
    values = (0.2165, 0.2190)
    first = round(0.2165e-9 / STEP)
    scan = [(argument, argument >= 0.2165e-9 - 1e-16 and abs(argument - 0.2185e-9) > 1e-16)
            for argument in window(values)]
    _, found, reach = lattice_figures(values, scan)
    assert found == [pytest.approx(first * STEP), pytest.approx(0.2190e-9)]
    assert reach == pytest.approx(2.0e-12)


def test_pockets_between_lattice_points():
    found = [10 * STEP, 14 * STEP]
    fine = [(10.5 * STEP, True), (14.3 * STEP, False), (13.9 * STEP, True), (9.7 * STEP, True), (8.6 * STEP, True),
            (8.9 * STEP, False)]
    above, below = pockets(fine, found)
    # a failure above the upper crossing, a pass more than a step below the lower one; 9.7 lies within the step
    assert above == [pytest.approx(14.3 * STEP)]
    assert below == [pytest.approx(8.6 * STEP)]


# the tables against the former search

def row(value, criterion="pushout", first="0.19375", second="1", side=""):
    return {"cell": "sky130_fd_sc_hd__dfrtp_4", "arc": "recovery", "pin": "RESET_B", "related_pin": "CLK",
            "table": "rise_constraint", "side": side, "index_1": first, "index_2": second, "criterion": criterion,
            "value": value}


@pytest.mark.parametrize("now, listed", [("0.2195", False), ("0.219501", True), ("0.2185", False),
                                         ("0.218499", True)])
def test_a_value_moved_just_past_the_resolution_is_listed(now, listed):
    shared, found = crossing.moved(crossing._keyed([row("0.2190")]), crossing._keyed([row(now)]))
    assert shared == 1
    assert bool(found) is listed


def test_only_shared_bisected_values_are_compared():
    old = crossing._keyed([row("0.2190"), row("0.5", "thresholds"), row("0.1", second="1.25")])
    now = crossing._keyed([row("0.2250"), row("0.9", "thresholds"), row("0.1", side="Q=1")])
    shared, found = crossing.moved(old, now)
    assert shared == 1
    assert [(old_value, new_value) for _, old_value, new_value in found] == [(0.2190, 0.2250)]


def test_measurements_that_no_commit_holds_fail(tmp_path):
    (tmp_path / "tt_025C_1v80").mkdir()
    (tmp_path / "tt_025C_1v80" / "dfrtp_1.csv").write_text("cell\n")
    with pytest.raises(StudyError, match="not inside the project"):
        crossing.compare("HEAD", tmp_path)
    folder = crossing.ROOT / "build/test_crossing/data"
    (folder / "tt_025C_1v80").mkdir(parents=True, exist_ok=True)
    (folder / "tt_025C_1v80" / "dfrtp_1.csv").write_text("cell\n")
    with pytest.raises(StudyError, match="no measurement file"):
        crossing.compare("HEAD", folder)
    with pytest.raises(StudyError, match="nocommit"):
        crossing.compare("nocommit", crossing.ROOT / "reports/data")


def test_report_tells_curvature_from_a_second_crossing():
    point = crossing.StudyPoint("dlrtn_1", "ss_n40C_1v60", "extracted", "removal", "RESET_B", 0.6325, 3.125,
                                (("pushout", (-0.0046, -0.0399)),), "a gate run", table=-0.0399)
    held = window((-0.0046, -0.0399))
    once = [(argument, argument >= -0.0045e-9 - 1e-16) for argument in held]
    text = "\n".join(crossing.point_lines(point, {"lattice": {"pushout": once}, "fine": {"pushout": []},
                                                   "seeds": []}))
    assert "crosses once, at -0.0045 ns" in text
    assert "35.4 ps from the one crossing, so its miss is the table's curvature" in text
    twice = [(argument, outcome and abs(argument + 0.0030e-9) > 1e-16) for argument, outcome in once]
    text = "\n".join(crossing.point_lines(point, {"lattice": {"pushout": twice}, "fine": {"pushout": []},
                                                   "seeds": []}))
    assert "crosses 2 times" in text and "curvature" not in text


def test_pockets_count_failures_above_the_conservative_crossing_only():
    # crossings at steps 10 and 14: a failure at 12.5 lies between them, one at 14.5 above the upper
    found = [10 * STEP, 14 * STEP]
    above, _ = pockets([(12.5 * STEP, False), (14.5 * STEP, False)], found)
    assert above == [pytest.approx(14.5 * STEP)]


def test_the_values_that_moved_most_are_scanned_in_both_orders():
    def item(arc, criterion, old, now, first=0.01):
        return (("sky130_fd_sc_hd__dfrtp_1", arc, "RESET_B", "CLK", "rise_constraint", "", first, 0.5, criterion),
                old, now)
    small, large = item("recovery", "pushout", 0.1, 0.1012), item("removal", "pass_fail", 0.2, 0.197, 0.255)
    pulse = item("min_pulse_width", "pushout", 0.3, 0.31)
    triangle = item("recovery", "triangular", 0.3, 0.32)
    for items in ([small, large, pulse, triangle], [triangle, pulse, large, small]):
        found = [("reports/data/plain/tt_025C_1v80/dfrtp_1.csv", 9, items)]
        points = crossing.moved_points(found, "abc1234", count=2)
        assert [(point.kind, point.related) for point in points] == [("removal", 0.255), ("recovery", 0.01)]
        assert all(point.netlist == "plain" and point.corner == "tt_025C_1v80" for point in points)
    found = [("reports/data/ss_n40C_1v60/dfrtp_1.csv", 9, [small])]
    assert crossing.moved_points(found, "abc1234")[0].netlist == "extracted"
