import math
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import in_fresh_processes
from strecov import kit, trend
from strecov.trend import TrendError, fit

ROOT = Path(__file__).resolve().parent.parent
TEMPERATURES = trend.TEMPERATURES
# the cubic of the orthogonal polynomials on nine equally spaced points: a quadratic
# fit leaves exactly this shape as its residuals
CUBIC = (-14, 7, 13, 9, 0, -9, -13, -7, 14)


def with_residuals(size, sign=1):
    """a quadratic in temperature plus the cubic scaled so that its largest residual is size (ps)"""
    return [300 + 2.5 * (temperature - 120) - 0.01 * (temperature - 120) ** 2 + sign * size * shape / 14
            for temperature, shape in zip(TEMPERATURES, CUBIC)]


# verdict

@pytest.mark.parametrize("size, smooth", [(0.49, True), (0.51, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_verdict_just_past_the_resolution(size, smooth, sign):
    found = fit(TEMPERATURES, with_residuals(size, sign))
    assert abs(found.worst[1]) == pytest.approx(size, abs=1e-9)
    assert found.smooth is smooth


def test_largest_residual_is_found_in_both_orders():
    flat = [300.0] * len(TEMPERATURES)
    first, second = list(flat), list(flat)
    first[1], first[6] = 301.0, 300.6
    second[1], second[6] = 300.6, 301.0
    assert fit(TEMPERATURES, first).worst[0] == 105
    assert fit(TEMPERATURES, second).worst[0] == 130


def test_residuals_by_hand():
    # on four equally spaced points the residual of a quadratic fit is the projection of
    # the values on (-1, 3, -3, 1): (0, 1, 0, 1) gives 4/20 of it
    found = fit((100, 105, 110, 115), (0.0, 1.0, 0.0, 1.0))
    assert found.residuals == pytest.approx((-0.2, 0.6, -0.6, 0.2), abs=1e-12)
    assert found.worst == (105, pytest.approx(0.6))
    assert not found.smooth
    assert found.turn is None


def test_turn_by_hand():
    # (T - 110)^2 / 25 is a quadratic, so it fits exactly and turns at 110 C
    found = fit((100, 105, 110, 115), (4.0, 1.0, 0.0, 1.0))
    assert found.residuals == pytest.approx((0, 0, 0, 0), abs=1e-12)
    assert found.turn == pytest.approx(110)
    assert found.slopes == pytest.approx((-0.8, 0.4))


def test_turn_outside_the_range_is_not_given():
    assert fit((100, 105, 110, 115), (0.0, 1.0, 4.0, 9.0)).turn is None


@pytest.mark.parametrize("temperatures, values, message", [
    ((100, 105, 110), (1.0, 2.0, 3.0), "at least 4"),
    ((100, 105, 110, 115), (1.0, 2.0, 3.0), "against"),
    ((100, 105, 110, 115), (1.0, None, 3.0, 4.0), "no value"),
    ((100, 105, 110, 115), (1.0, math.nan, 3.0, 4.0), "finite"),
    ((100, 110, 105, 115), (1.0, 2.0, 3.0, 4.0), "rise"),
    ((100, 105, 105, 115), (1.0, 2.0, 3.0, 4.0), "rise"),
])
def test_short_or_garbled_series_fails(temperatures, values, message):
    with pytest.raises(TrendError, match=message):
        fit(temperatures, values)


def test_lowest_is_found_in_both_orders():
    assert trend.lowest((20, 40, 60), (2.0, 1.0, 1.5)) == (40, 1.0)
    assert trend.lowest((20, 40, 60), (2.0, 1.5, 1.0)) == (60, 1.0)
    assert trend.lowest((20, 40, 60), (1.0, 1.5, 2.0)) == (20, 1.0)


@pytest.mark.parametrize("temperatures, values", [((), ()), ((20, 40), (1.0,)), ((20, 40), (1.0, None))])
def test_lowest_without_every_value_fails(temperatures, values):
    with pytest.raises(TrendError, match="every temperature"):
        trend.lowest(temperatures, values)


# corners and their temperature

def test_corner_names_map_to_temperatures():
    assert trend.corner_name("ff", 110, 1.95) == "ff_110C_1v95"
    assert trend.corner_name("ss", -40, 1.60) == "ss_n40C_1v60"
    assert trend.corner_name("tt", 25, 1.80) == "tt_025C_1v80"
    corner = kit.corner("ff_110C_1v95")
    assert (corner.process, corner.temperature, corner.voltage, corner.shipped) == ("ff", 110, 1.95, False)
    assert [found.temperature for found in trend.study_corners(TEMPERATURES)] == list(TEMPERATURES)


def test_unknown_process_fails():
    with pytest.raises(kit.KitError, match="no nokit"):
        kit.corner("nokit_110C_1v95")
    with pytest.raises(kit.KitError, match="no nokit"):
        trend.study_corners((110,), process="nokit")


def test_fractional_temperature_has_no_corner_name():
    with pytest.raises(TrendError, match="whole number"):
        trend.corner_name("ff", 112.5, 1.95)


def test_option_output_gives_the_temperature():
    lines = ["stdout Temperatures:", "stdout temp = 383.150000", "stdout tnom = 300.150000"]
    assert trend.circuit_temperature(lines) == pytest.approx(110)


@pytest.mark.parametrize("lines", [
    [],
    ["stdout Temperatures:", "stdout temp = hot", "stdout tnom = 300.150000"],
    ["stdout temp = 383.15", "stdout temp = 300.15"],
])
def test_missing_or_garbled_option_output_fails(lines):
    with pytest.raises(TrendError, match="temperatures, not one"):
        trend.circuit_temperature(lines)


def test_deck_temperature():
    assert trend.deck_temperature("* title\n.lib x ff\n.temp 135\n.end\n") == 135
    with pytest.raises(TrendError, match="0 .temp"):
        trend.deck_temperature("* title\n.lib x ff\n.end\n")


# direct runs and the committed tables

def test_run_without_a_result_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(trend.netlists, "extract", lambda cells, folder: None)
    monkeypatch.setattr(trend, "check_temperatures", lambda jobs, folder, workers: {})
    monkeypatch.setattr(trend, "run_jobs", lambda jobs, workers, **options: [([], ["no bracket"], 3) for _ in jobs])
    with pytest.raises(TrendError, match="without a result"):
        trend.run((100, 105, 110, 115), tmp_path, points=trend.POINTS[:1])


def test_run_with_one_criterion_missing_fails(monkeypatch, tmp_path):
    rows = [{"criterion": "pass_fail", "value": "0.5", "runs": "12"}]
    monkeypatch.setattr(trend.netlists, "extract", lambda cells, folder: None)
    monkeypatch.setattr(trend, "check_temperatures", lambda jobs, folder, workers: {})
    monkeypatch.setattr(trend, "run_jobs", lambda jobs, workers, **options: [(rows, [], 12) for _ in jobs])
    with pytest.raises(TrendError, match="0 pushout values"):
        trend.run((100, 105, 110, 115), tmp_path, points=trend.POINTS[:1])


def test_series_with_mixed_conventions_fails(monkeypatch, tmp_path):
    from strecov.characterise import conventions

    def shifted(corner_name, cell_name):
        rules = conventions(corner_name, cell_name)
        return replace(rules, largest_slew=rules.largest_slew * 2) if corner_name == "ff_110C_1v95" else rules

    monkeypatch.setattr(trend.netlists, "extract", lambda cells, folder: None)
    monkeypatch.setattr(trend, "conventions", shifted)
    with pytest.raises(TrendError, match="conventions differ"):
        trend.run((100, 105, 110, 115), tmp_path, points=trend.POINTS[:1])


def test_committed_value_is_read_at_the_point():
    point = trend.Point("dfrtp_1", "removal", "RESET_B", 1.5, 1.5)
    value, arc = trend.committed_value(point, "ff_100C_1v95", ROOT / "reports/data")
    assert value == pytest.approx(0.5960, abs=5e-5)
    assert (arc.timing_type, arc.related_pin, arc.table) == ("removal_rising", "CLK", "rise_constraint")


def test_committed_value_off_the_grid_or_missing_fails(tmp_path):
    off = trend.Point("dfrtp_1", "removal", "RESET_B", 1.4, 1.5)
    with pytest.raises(TrendError, match="0 pushout values"):
        trend.committed_value(off, "ff_100C_1v95", ROOT / "reports/data")
    with pytest.raises(TrendError, match="missing"):
        trend.committed_value(trend.POINTS[0], "ff_100C_1v95", tmp_path)


# the bench in ngspice

def test_ngspice_runs_the_bench_at_the_corner_temperature(extracted, tmp_path):
    job = trend.job_at(trend.POINTS[1], kit.corner("ff_110C_1v95"), extracted)
    bench = trend.bench_of(job)
    assert trend.deck_temperature(bench.deck) == 110
    [degrees] = in_fresh_processes([(trend._simulated_temperature, (bench, tmp_path / "run"))])
    assert degrees == pytest.approx(110, abs=1e-6)
