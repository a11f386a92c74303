import csv

import pytest

from strecov import admission, delaycompare, kit, kitgate, report, unseen, writer
from strecov.interpolate import InterpolationError

CELL = "sky130_fd_sc_hd__dfrtp_1"
RECOVERY = ("RESET_B", "CLK", "recovery_rising", "rise_constraint")
PULSE = ("CLK", "CLK", "min_pulse_width", "rise_constraint")

# index_1 is the related slew; the shares of (0.5, 0.5) are 0.5 and 0.25, of (1.5, 1.5) 0.5 and 0.75
INDEX_1 = (0.01, 0.3, 0.7, 1.0, 2.0)
INDEX_2 = (0.01, 0.4, 0.8, 1.2, 1.6)
RECOVERY_VALUES = ((0.10, 0.12, 0.15, 0.19, 0.24),
                   (0.14, 0.20, 0.28, 0.33, 0.40),
                   (0.18, 0.30, 0.46, 0.52, 0.60),
                   (0.25, 0.36, 0.44, 0.50, 0.62),
                   (0.31, 0.42, 0.55, 0.70, 0.94))
PULSE_INDEX = (0.01, 0.05, 0.2, 0.4, 0.6)
PULSE_VALUES = (0.30, 0.34, 0.40, 0.90, 1.20)

# bilinear between the grid values: (0.5, 0.5) from 0.20, 0.28, 0.30, 0.46; (1.5, 1.5) from 0.50, 0.62, 0.70, 0.94
RECOVERY_TREND = (0.10, 0.28, 0.735)
PULSE_TREND = (0.30, 0.36, 1.05)

SCALES = dict(zip(report.TREND_CORNERS, (0.8, 0.9, 1.0, 1.3, 1.4)))


def _row(corner, timing_type, pin, related_pin, table, first, second, criterion, value, side="", unit="ns"):
    arc = {"recovery_rising": "recovery", "min_pulse_width": "min_pulse_width"}.get(timing_type, "capacitance")
    return {"cell": CELL, "corner": corner, "netlist": "extracted", "arc": arc, "timing_type": timing_type,
            "pin": pin, "related_pin": related_pin, "table": table, "side": side,
            "index_1": "" if first is None else f"{first:g}", "index_2": "" if second is None else f"{second:g}",
            "criterion": criterion, "value": f"{value:.6f}", "unit": unit, "runs": "1", "note": ""}


def _measurements(corner, scale, index_1=INDEX_1, pulse=True, lower_state_last=False):
    """dfrtp_1 at a corner: recovery, the high CLK pulse at two stored states, and capacitances"""
    rows = []
    for row_index, first in enumerate(index_1):
        for column, second in enumerate(INDEX_2):
            value = RECOVERY_VALUES[row_index][column] * scale
            for criterion, offset in (("pushout", 0.0), ("pass_fail", -0.05)):
                rows.append(_row(corner, "recovery_rising", "RESET_B", "CLK", "rise_constraint", first, second,
                                 criterion, value + offset))
    if pulse:
        states = [("Q=1", 1.0), ("Q=0", 0.5)]
        for side, share in reversed(states) if lower_state_last else states:
            for first, value in zip(PULSE_INDEX, PULSE_VALUES):
                for criterion, offset in (("pushout", 0.0), ("pass_fail", -0.02), ("triangular", -0.03)):
                    rows.append(_row(corner, "min_pulse_width", "CLK", "CLK", "rise_constraint", first, None,
                                     criterion, value * scale * share + offset, side))
    for pin in ("CLK", "D", "RESET_B"):
        for table in ("rise_capacitance", "fall_capacitance"):
            rows.append(_row(corner, "", pin, "", table, None, None, "charge", 0.002, unit="pF"))
    return rows


def _save(root, corner, rows):
    path = root / corner / "dfrtp_1.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        table = csv.DictWriter(stream, fieldnames=writer.COLUMNS)
        table.writeheader()
        table.writerows(rows)
    return path


@pytest.fixture
def data(tmp_path):
    root = tmp_path / "data"
    for corner, scale in SCALES.items():
        _save(root, corner, _measurements(corner, scale))
    return root


def _values(found, key):
    return [values for table, _, values, _ in found if table == key]


# interpolation

@pytest.mark.parametrize("lower_state_last", [False, True])
def test_trend_interpolates_off_the_grid_and_in_the_last_interval(data, lower_state_last):
    _save(data, "tt_025C_1v80", _measurements("tt_025C_1v80", 1.0, lower_state_last=lower_state_last))
    found = report.trend(CELL, [PULSE, RECOVERY], data)
    assert [point for _, point, _, _ in found] == [(0.01,), (0.1,), (0.5,), *report.TREND_PAIRS]

    tt = report.TREND_CORNERS.index("tt_025C_1v80")
    assert [values[tt] for values in _values(found, RECOVERY)] == pytest.approx(RECOVERY_TREND)
    assert [values[tt] for values in _values(found, PULSE)] == pytest.approx(PULSE_TREND)
    for values, expected in zip(_values(found, RECOVERY), RECOVERY_TREND):
        assert values == pytest.approx([expected * scale for scale in SCALES.values()])


def test_a_point_outside_a_grid_fails(data):
    _save(data, "ss_n40C_1v60", _measurements("ss_n40C_1v60", 1.3, index_1=INDEX_1[:-1]))
    with pytest.raises(InterpolationError, match=r"ss_n40C_1v60 dfrtp_1 recovery_rising .* at \(1.5, 1.5\)"):
        report.trend(CELL, [RECOVERY], data)


def test_a_missing_data_file_fails(data):
    (data / "ff_125C_1v95" / "dfrtp_1.csv").unlink()
    with pytest.raises(FileNotFoundError, match="ff_125C_1v95/dfrtp_1.csv is missing"):
        report.trend(CELL, [RECOVERY], data)


def test_an_incomplete_grid_fails(data):
    rows = _measurements("tt_025C_1v80", 1.0)
    _save(data, "tt_025C_1v80", [row for row in rows if (row["index_1"], row["index_2"]) != ("0.3", "0.8")])
    with pytest.raises(ValueError, match="tt_025C_1v80 dfrtp_1: recovery_rising .* not a full grid"):
        report.trend(CELL, [RECOVERY], data)


# not measured and the monotonic flag

def test_a_table_not_measured_at_a_corner(data):
    _save(data, "ff_125C_1v95", _measurements("ff_125C_1v95", 0.8, pulse=False))
    found = report.trend(CELL, [PULSE], data)
    assert all(values[0] is None and None not in values[1:] for values in _values(found, PULSE))
    assert all(rising for _, _, _, rising in found)

    lines = "\n".join(report._trend_lines({CELL: [PULSE]}, data))
    assert "| dfrtp_1 | min_pulse_width of CLK, rise_constraint | 0.1 | not measured | 0.3240 |" in lines
    assert "yes, 4 measured |" in lines
    assert "reports/data/ff_125C_1v95/dfrtp_1.csv holds no min_pulse_width of CLK, rise_constraint." in lines
    assert "Every class is measured at every corner, so the missing table is to be investigated." in lines


@pytest.mark.parametrize("values, expected", [
    ([0.1, 0.2], True), ([0.2, 0.1], True), ([0.1, 0.1], True), ([0.1, 0.3, 0.2], False), ([0.3, 0.1, 0.2], False),
    ([0.1, None, 0.3, 0.3, 0.4], True), ([0.3, None, 0.1], True), ([None, 0.2, 0.1, None, 0.4], False),
])
def test_monotonic(values, expected):
    assert report.monotonic(values) is expected


@pytest.mark.parametrize("faster, slower", [("ss_n40C_1v60", "ss_n55C_1v60"), ("ff_125C_1v95", "ff_100C_1v95")])
def test_a_falling_row_is_flagged_and_listed(data, faster, slower):
    # swap one neighbouring pair, so the row falls there and only there
    _save(data, faster, [dict(row, corner=faster) for row in _measurements(slower, SCALES[slower])])
    _save(data, slower, [dict(row, corner=slower) for row in _measurements(faster, SCALES[faster])])
    found = report.trend(CELL, [RECOVERY], data)
    assert not any(rising for _, _, _, rising in found)

    lines = report._trend_lines({CELL: [RECOVERY]}, data)
    listed = [line for line in lines if line.startswith("- dfrtp_1 recovery_rising")]
    assert len(listed) == 3 and ("at (0.5, 0.5): " + ", ".join(
        f"{0.28 * SCALES[corner]:.4f}" for corner in
        [{faster: slower, slower: faster}.get(corner, corner) for corner in report.TREND_CORNERS]) + ".") in listed[1]
    assert "Every row moves one way" not in "\n".join(lines)


def test_rising_rows_are_not_listed(data):
    lines = "\n".join(report._trend_lines({CELL: [RECOVERY, PULSE]}, data))
    assert "| dfrtp_1 | recovery_rising of RESET_B against CLK, rise_constraint | (1.5, 1.5) | 0.5880 | 0.6615 | " \
           "0.7350 | 0.9555 | 1.0290 | yes |" in lines
    assert "Every row moves one way from left to right." in lines


# the whole report

def _gates(corner, here_misses=()):
    """unseen-pair tables at an added corner and its neighbour; every class passes but HERE_MISSES"""
    entries = []
    for cell, pins in (("dfrtp_1", ("RESET_B",)), ("dfstp_2", ("SET_B",))):
        clock = "CLK"
        for pin in pins:
            entries += [unseen.Entry(cell, pin, "recovery_rising", "rise_constraint", 0.1, 0.2, 0.2, 0.2),
                        unseen.Entry(cell, pin, "removal_rising", "rise_constraint", 0.1, 0.2, 0.2, 0.2),
                        unseen.Entry(cell, pin, "min_pulse_width", "fall_constraint", 0.1, None, 0.3, 0.3)]
        entries.append(unseen.Entry(cell, clock, "min_pulse_width", "rise_constraint", 0.1, None, 0.3, 0.3))
    here = entries + [unseen.Entry("dfrtp_1", "RESET_B", timing_type, "rise_constraint", 0.5, 0.5, 0.2, 0.23)
                      for timing_type in here_misses]
    return {admission.neighbour(corner): admission.unseen_classes(entries), corner: admission.unseen_classes(here)}


@pytest.fixture
def neighbour_figures(monkeypatch):
    """the neighbour's kit medians and delay figures, which their own tests cover, as fixed values"""
    medians = {"recovery": kitgate.Figure(23.3, 9, 0), "removal": kitgate.Figure(4.1, 9, 0)}
    monkeypatch.setattr(report.kitgate, "measured", lambda corner, cell, data_root: medians)
    point = delaycompare.PointDelay("Q", "RESET_B", "clear", "cell_fall", "asynchronous", 0.01, 0.0005, 0.6, 0.51)
    change = delaycompare.SlewChange("Q", "CLK", "rising_edge", "cell_rise", 0.01, 5.0, 0.0005, 1.552, 1.248)
    monkeypatch.setattr(report.delaycompare, "figure",
                        lambda cell, corner, data_root: delaycompare.Figure(cell, corner, (point,), (change,)))


def test_added_corner_report(data, tmp_path, neighbour_figures):
    corner = "ss_n55C_1v60"
    lib_root = tmp_path / "lib"
    writer.write_library(data / corner / "dfrtp_1.csv", corner, lib_root / corner / "dfrtp_1.lib")
    path = report.write_added(corner, ["dfrtp_1", "dfstp_2"], data, lib_root, tmp_path / "reports", rows=[],
                              gates=_gates(corner, ["removal_rising"]))
    text = path.read_text()

    order = ["# Constraints and delays at ss_n55C_1v60", "Generated by `strecov report`",
             "The kit's cell libraries stop at -40 C and 100 C. This corner, -55 C at 1.60 V, lies outside",
             "nearest shipped library, sky130_fd_sc_hd__ss_n40C_1v60.lib", "reports/unseen_ss_n55C_1v60.md",
             "## Admission", "## Trend across corners", "## sky130_fd_sc_hd__dfrtp_1",
             "### min_pulse_width of CLK, rise_constraint", "### recovery_rising of RESET_B against CLK"]
    places = [text.index(item) for item in order]
    assert places == sorted(places)

    slope = "asynchronous -15.0%, slope -304 ps"
    assert f"| dfrtp_1 | recovery | meets | passes | passes | admitted | 23.3% | {slope} | yes |" in text
    assert f"| dfrtp_1 | removal | meets | passes | 1 of 2 miss | refused | 4.1% | {slope} | no |" in text
    assert f"| dfstp_2 | clock_pulse | meets | passes | passes | admitted | not judged | {slope} | no file |" in text
    assert "dfrtp_1 clock_pulse is admitted and not written" not in text
    assert "dfrtp_1 async_pulse is admitted and not written; no row of signoff/pending names it" in text
    assert ("asynchronous-to-output delays at the smallest slew and load faster than the kit's library at "
            "ss_n40C_1v60, by -90 to -90 ps (-15.0% to -15.0%)") in text
    assert "changes by 1.248 to 1.248 ns in ngspice and by 1.552 to 1.552 ns in the kit's" in text
    assert "| 0.05 | 0.4560 | 0.4760 | 0.4460 | Q=1 |" in text
    assert "| slew | pass-fail | pushout, written | triangular | written side |" in text
    assert "| related slew | constrained slew | pass-fail | pushout, written |" in text


def test_added_corner_report_needs_its_data(data, tmp_path, neighbour_figures):
    corner = "ff_125C_1v95"
    lib_root = tmp_path / "lib"
    writer.write_library(data / corner / "dfrtp_1.csv", corner, lib_root / corner / "dfrtp_1.lib")
    (data / corner / "dfrtp_1.csv").unlink()
    with pytest.raises(FileNotFoundError, match="ff_125C_1v95/dfrtp_1.csv is missing"):
        report.write_added(corner, ["dfrtp_1"], data, lib_root, tmp_path / "reports", rows=[],
                           gates=_gates(corner))


def test_a_shipped_corner_is_refused(data, tmp_path):
    with pytest.raises(ValueError, match="shipped"):
        report.write_added("tt_025C_1v80", ["dfrtp_1"], data, tmp_path / "lib", tmp_path / "reports", rows=[])


# a step against the row, against the kit's own order in temperature

CLOCK_PULSE = ("CLK", "CLK", "min_pulse_width", "rise_constraint")


def test_the_kit_temperature_step_reads_the_coldest_and_hottest_table():
    step = kit.temperature_step(CELL, CLOCK_PULSE, (0.01,), "ff", 1.95)
    assert step == (("ff_n40C_1v95", pytest.approx(0.0742142)), ("ff_100C_1v95", pytest.approx(0.0841008)))
    assert kit.temperature_step(CELL, CLOCK_PULSE, (0.1,), "ff", 1.95) is None
    assert kit.temperature_step(CELL, CLOCK_PULSE, (0.01,), "ff", 1.56) is None


@pytest.mark.parametrize("values, verdict", [
    ([0.120, 0.116, 0.161, 0.303, 0.306], "the same order"),
    ([0.110, 0.116, 0.161, 0.303, 0.306], None),
    ([0.120, 0.116, 0.161, 0.303, 0.305], "the same order"),
])
def test_a_step_against_the_row_is_compared_with_the_kit(values, verdict):
    note = report._falling_note(report.find_cell(CELL), CLOCK_PULSE, (0.01,), values)
    if verdict is None:
        assert note == ""
    else:
        assert "From ff_100C_1v95 to ff_125C_1v95 it rises with temperature" in note and verdict in note


def test_a_step_the_kit_does_not_share_is_to_be_investigated():
    removal = ("RESET_B", "CLK_N", "removal_falling", "rise_constraint")
    note = report._falling_note(report.find_cell("sdfrtn_1"), removal, (0.5, 0.5),
                                [0.4691, 0.4676, 0.5738, 0.9227, 0.9391])
    assert "the kit's value falls (0.5171 to 0.4524 ns)" in note and "to be investigated" in note
    assert "strecov.trend" not in note


def test_a_step_the_kit_does_not_share_cites_the_temperature_runs_of_its_point():
    removal = ("RESET_B", "CLK_N", "removal_falling", "rise_constraint")
    note = report._falling_note(report.find_cell("sdfrtn_1"), removal, (0.01, 0.01),
                                [0.2691, 0.2676, 0.3738, 0.7227, 0.7391])
    assert "the kit's value falls (0.2352 to 0.2278 ns)" in note
    assert "reports/trend_ff_1v95.md" in note and "to be investigated" not in note


def test_a_step_below_the_resolution_is_named_so():
    note = report._falling_note(report.find_cell(CELL), CLOCK_PULSE, (0.01,), [0.11640, 0.11630, 0.161, 0.303, 0.306])
    assert "step of 0.10 ps is below the bisection's resolution of 0.5 ps" in note
    note = report._falling_note(report.find_cell(CELL), CLOCK_PULSE, (0.01,), [0.11690, 0.11630, 0.161, 0.303, 0.306])
    assert "resolution" not in note and "rises with temperature" in note
