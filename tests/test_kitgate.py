import csv

import pytest

from strecov import kitgate
from strecov.kitgate import GateError

DFRTP = "sky130_fd_sc_hd__dfrtp_1"
DFRTP_4 = "sky130_fd_sc_hd__dfrtp_4"
DFBBN = "sky130_fd_sc_hd__dfbbn_2"
SDFRTN = "sky130_fd_sc_hd__sdfrtn_1"
TT = "tt_025C_1v80"
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")


def entry(own, kit, cell=DFRTP, arc="CLK-RESET_B", timing_type="recovery_rising",
          table="rise_constraint", index="0.01 0.01"):
    return {"cell": cell, "arc": arc, "timing_type": timing_type, "table": table, "index": index,
            "own_ps": own, "kit_ps": kit}


def write(folder, rows, corner=TT, columns=COLUMNS, name=None):
    path = folder / (name or f"reference.{corner}.csv")
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    return path


# arc classes

@pytest.mark.parametrize("row, name", [
    (entry(1, 1), "recovery"),
    (entry(1, 1, timing_type="removal_rising"), "removal"),
    (entry(1, 1, timing_type="setup_rising", arc="CLK-D"), "setup"),
    (entry(1, 1, timing_type="hold_rising", arc="CLK-D"), "hold"),
    (entry(1, 1, cell=SDFRTN, timing_type="setup_falling", arc="CLK_N-D"), "setup"),
    (entry(1, 1, cell=SDFRTN, timing_type="setup_falling", arc="CLK_N-SCD"), "setup/SCD"),
    (entry(1, 1, cell=SDFRTN, timing_type="hold_falling", arc="CLK_N-SCE"), "hold/SCE"),
    (entry(1, 1, cell=DFBBN, timing_type="non_seq_setup_rising", arc="SET_B-RESET_B"), "non_seq_setup"),
    (entry(1, 1, cell=DFBBN, timing_type="non_seq_hold_rising", arc="RESET_B-SET_B"), "non_seq_hold"),
    (entry(1, 1, timing_type="min_pulse_width", arc="CLK-CLK"), "clock_pulse"),
    (entry(1, 1, timing_type="min_pulse_width", arc="RESET_B-RESET_B",
           table="fall_constraint"), "async_pulse"),
    (entry(1, 1, cell=DFBBN, timing_type="min_pulse_width", arc="CLK_N-CLK_N"), "clock_pulse"),
    (entry(1, 1, cell=DFBBN, timing_type="min_pulse_width", arc="SET_B-SET_B"), "async_pulse"),
    (entry(1, 1, timing_type="rising_edge", arc="CLK-Q", table="cell_rise"), "delay"),
    (entry(1, 1, timing_type="rising_edge", arc="CLK-Q", table="rise_transition"), "slew"),
])
def test_arc_class(row, name):
    assert kitgate.arc_class(row) == name


def test_unknown_timing_type_raises():
    with pytest.raises(GateError, match="unknown timing type"):
        kitgate.arc_class(entry(1, 1, timing_type="skew_rising", table="rise_constraint"))


@pytest.mark.parametrize("row", [
    # dfrtp_1 has no scan pins, setup is taken against the clock, and a row names its pins
    entry(1, 1, timing_type="setup_rising", arc="CLK-SCD"),
    entry(1, 1, timing_type="hold_rising", arc="RESET_B-D"),
    entry(1, 1, timing_type="setup_rising", arc="CLK"),
    entry(1, 1, cell="sky130_fd_sc_hd__nocell_1", timing_type="setup_rising", arc="CLK-D"),
])
def test_setup_of_no_constrained_pin_raises(row):
    with pytest.raises(GateError):
        kitgate.arc_class(row)


# medians

def test_median_of_three_entries(tmp_path):
    # errors |101-100|/100 = 1%, |98-100|/100 = 2%, |130-100|/100 = 30%: median 2%
    path = write(tmp_path, [entry(101, 100), entry(98, 100), entry(130, 100)])
    medians, misses, _ = kitgate.judge([path], 10.0)
    figure = medians[(TT, DFRTP, "recovery")]
    assert figure.median == pytest.approx(2.0, abs=1e-9)
    assert (figure.judged, figure.floored) == (3, 0)
    assert misses == {}


def test_error_is_relative_to_the_kit(tmp_path):
    # own 60 against kit -50: |60 - -50| / |-50| = 220%
    path = write(tmp_path, [entry(60, -50)])
    medians, _, _ = kitgate.judge([path], 10.0)
    assert medians[(TT, DFRTP, "recovery")].median == pytest.approx(220.0)


def test_class_just_past_limit_misses(tmp_path):
    path = write(tmp_path, [entry(110.01, 100)])
    medians, misses, _ = kitgate.judge([path], 10.0)
    assert medians[(TT, DFRTP, "recovery")].median == pytest.approx(10.01)
    assert set(misses) == {(TT, DFRTP, "recovery")}


def test_class_just_inside_limit_passes(tmp_path):
    path = write(tmp_path, [entry(90.01, 100)])
    medians, misses, _ = kitgate.judge([path], 10.0)
    assert medians[(TT, DFRTP, "recovery")].median == pytest.approx(9.99)
    assert misses == {}


@pytest.mark.parametrize("reverse", [False, True])
def test_worse_cell_is_the_miss_in_either_order(tmp_path, capsys, reverse):
    rows = [entry(105, 100, cell=DFRTP), entry(120, 100, cell=DFRTP_4)]
    if reverse:
        rows.reverse()
    path = write(tmp_path, rows)
    medians, misses, _ = kitgate.judge([path], 10.0)
    assert medians[(TT, DFRTP, "recovery")].median == pytest.approx(5.0)
    assert medians[(TT, DFRTP_4, "recovery")].median == pytest.approx(20.0)
    assert set(misses) == {(TT, DFRTP_4, "recovery")}


def test_classes_are_judged_apart(tmp_path):
    good = [entry(100, 100, timing_type="removal_rising") for _ in range(5)]
    path = write(tmp_path, good + [entry(150, 100)])
    medians, misses, _ = kitgate.judge([path], 10.0)
    assert medians[(TT, DFRTP, "removal")] == kitgate.Figure(0.0, 5, 0)
    assert medians[(TT, DFRTP, "recovery")].median == pytest.approx(50.0)
    assert set(misses) == {(TT, DFRTP, "recovery")}


def test_corners_are_judged_apart(tmp_path):
    fast = write(tmp_path, [entry(100, 100)], corner="ff_100C_1v95")
    slow = write(tmp_path, [entry(150, 100)], corner="ss_100C_1v60")
    medians, misses, _ = kitgate.judge([fast, slow], 10.0)
    assert medians[("ff_100C_1v95", DFRTP, "recovery")].median == 0.0
    assert set(misses) == {("ss_100C_1v60", DFRTP, "recovery")}


# unreadable input

def test_missing_file(tmp_path):
    path = tmp_path / f"reference.{TT}.csv"
    with pytest.raises(GateError, match="missing"):
        kitgate.judge([path], 10.0)


def test_wrong_file_name(tmp_path):
    path = write(tmp_path, [entry(100, 100)], name="notes.txt")
    with pytest.raises(GateError, match="reference.CORNER.csv"):
        kitgate.judge([path], 10.0)


@pytest.mark.parametrize("name", [f"{TT}.csv", f"reference.{TT}.txt", "reference.csv"])
def test_half_right_file_name(tmp_path, name):
    path = write(tmp_path, [entry(100, 100)], name=name)
    with pytest.raises(GateError):
        kitgate.judge([path], 10.0)


def test_missing_column(tmp_path):
    path = write(tmp_path, [entry(100, 100)], columns=COLUMNS[:-1])
    with pytest.raises(GateError, match="kit_ps"):
        kitgate.judge([path], 10.0)


def test_no_entry(tmp_path):
    path = write(tmp_path, [])
    with pytest.raises(GateError, match="no entry"):
        kitgate.judge([path], 10.0)


@pytest.mark.parametrize("own, kit", [("abc", 100), (100, ""), ("1,5", 100)])
def test_unreadable_number(tmp_path, own, kit):
    path = write(tmp_path, [entry(100, 100), entry(own, kit)])
    with pytest.raises(GateError, match="line 3"):
        kitgate.judge([path], 10.0)


def test_zero_kit_value(tmp_path):
    path = write(tmp_path, [entry(100, 0)])
    with pytest.raises(GateError, match="zero"):
        kitgate.judge([path], 10.0)


@pytest.mark.parametrize("own, kit", [("nan", 100), (100, "nan"), (100, "inf")])
def test_number_that_is_no_figure(tmp_path, own, kit):
    path = write(tmp_path, [entry(own, kit)])
    with pytest.raises(GateError, match="finite"):
        kitgate.judge([path], 10.0)


def test_short_row(tmp_path):
    path = tmp_path / f"reference.{TT}.csv"
    path.write_text(",".join(COLUMNS) + f"\n{DFRTP},CLK-RESET_B,recovery_rising,rise_constraint\n")
    with pytest.raises(GateError, match="short"):
        kitgate.judge([path], 10.0)


def test_unknown_cell_of_pulse_row(tmp_path):
    path = write(tmp_path, [entry(100, 100, cell="sky130_fd_sc_hd__nocell_1",
                                  timing_type="min_pulse_width", arc="CLK-CLK")])
    with pytest.raises(GateError, match="cell table"):
        kitgate.judge([path], 10.0)


def _data_root(tmp_path, scale, cell=DFRTP):
    """a measurement file whose recovery is the kit's times scale at every point"""
    from strecov import kit
    from strecov.characterise import COLUMNS
    folder = tmp_path / "data" / "tt_025C_1v80"
    folder.mkdir(parents=True, exist_ok=True)
    table = next(table for table in kit.kit_tables("tt_025C_1v80", cell)
                 if table.timing_type == "recovery_rising")
    with open(folder / f"{cell.removeprefix('sky130_fd_sc_hd__')}.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        for first, row in zip(table.index_1, table.values):
            for second, value in zip(table.index_2, row):
                writer.writerow({"cell": cell, "corner": "tt_025C_1v80", "netlist": "extracted",
                                 "arc": "recovery", "timing_type": "recovery_rising", "pin": "RESET_B",
                                 "related_pin": "CLK", "table": "rise_constraint", "side": "",
                                 "index_1": first, "index_2": second, "criterion": "pushout",
                                 "value": value * scale, "unit": "ns", "runs": 1, "note": ""})
    return tmp_path / "data"


def test_measured_median_by_hand(tmp_path):
    # every point 5% off the kit gives a median of exactly 5%
    medians = kitgate.measured("tt_025C_1v80", DFRTP, _data_root(tmp_path, 1.05))
    assert medians["recovery"].median == pytest.approx(5.0, abs=1e-6)
    assert medians["recovery"].judged == 9


def _pending(tmp_path, *keys):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key}  misses the kit\n" for key in keys))
    return path


RECOVERY_ROW = f"project:arc:{DFRTP}/tt_025C_1v80/recovery_rising"


@pytest.mark.parametrize("limit, verdict", [(5.01, "stale"), (4.99, "left out")])
def test_left_out_row_just_past_the_limit(tmp_path, capsys, limit, verdict):
    root = _data_root(tmp_path, 1.05)
    code = kitgate.main(TT, [DFRTP], limit, root, _pending(tmp_path, RECOVERY_ROW))
    assert code == (1 if verdict == "stale" else 0)
    assert any(line.startswith(verdict) and "recovery" in line for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("limit, code", [(5.01, 0), (4.99, 1)])
def test_unlisted_class_just_past_the_limit(tmp_path, capsys, limit, code):
    assert kitgate.main(TT, [DFRTP], limit, _data_root(tmp_path, 1.05), _pending(tmp_path)) == code
    verdict = "pass" if code == 0 else "miss"
    assert any(line.startswith(verdict) for line in capsys.readouterr().out.splitlines())


def test_left_out_row_without_data_fails(tmp_path):
    assert kitgate.main(TT, [DFRTP], 10.0, tmp_path, _pending(tmp_path, RECOVERY_ROW)) == 2


def test_left_out_row_of_an_unmeasured_class_fails(tmp_path):
    row = f"project:arc:{DFRTP}/tt_025C_1v80/removal_rising"
    assert kitgate.main(TT, [DFRTP], 10.0, _data_root(tmp_path, 1.0), _pending(tmp_path, row)) == 2


@pytest.mark.parametrize("reverse", [False, True])
def test_worse_cell_is_the_miss_in_either_order(tmp_path, reverse):
    _data_root(tmp_path, 1.05)
    _data_root(tmp_path, 1.20, DFRTP_4)
    cells = [DFRTP_4, DFRTP] if reverse else [DFRTP, DFRTP_4]
    figures, misses, stale, unjudged, _ = kitgate.gate(TT, cells, tmp_path / "data", 10.0, [])
    assert figures[(TT, DFRTP, "recovery")].median == pytest.approx(5.0, abs=1e-6)
    assert figures[(TT, DFRTP_4, "recovery")].median == pytest.approx(20.0, abs=1e-6)
    assert set(misses) == {(TT, DFRTP_4, "recovery")}
    assert not stale and not unjudged


def test_entries_between_the_kit_points_are_not_judged(tmp_path):
    # the committed pulse table of dfrtp_1 has points between the kit's 0.01 and 0.5 ns;
    # index 0 is the kit's 0.01 ns and index 1 lies between
    path = write(tmp_path, [entry(200, 100, timing_type="min_pulse_width", arc="CLK-CLK",
                                  table="rise_constraint", index="1"),
                            entry(101, 100, timing_type="min_pulse_width", arc="CLK-CLK",
                                  table="rise_constraint", index="0")])
    placed = kitgate.read(path, kitgate.ROOT / "lib", kitgate.ROOT / "reports/data")
    assert [round(error, 6) for *_, error in placed] == [1.0]


def test_pulse_entry_without_the_data_fails(tmp_path):
    path = write(tmp_path, [entry(101, 100, timing_type="min_pulse_width", arc="CLK-CLK",
                                  table="rise_constraint", index="0")])
    with pytest.raises(GateError, match="floored"):
        kitgate.read(path)
    with pytest.raises(GateError, match="floored"):
        kitgate.read(path, kitgate.ROOT / "lib")


# floored pulse points

def _pulse_root(tmp_path, corner, rows):
    """a measurement file of dfrtp_1's RESET_B pulse: (slew, value, floored) per point"""
    from strecov.characterise import COLUMNS
    folder = tmp_path / "data" / corner
    folder.mkdir(parents=True)
    with open(folder / "dfrtp_1.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        for slew, value, floored in rows:
            writer.writerow({"cell": DFRTP, "corner": corner, "netlist": "extracted", "arc": "min_pulse_width",
                             "timing_type": "min_pulse_width", "pin": "RESET_B", "related_pin": "RESET_B",
                             "table": "fall_constraint", "side": "CLK=1", "index_1": slew, "index_2": "",
                             "criterion": "pushout", "value": value, "unit": "ns", "runs": 1,
                             "note": "floored" if floored else ""})
    return tmp_path / "data"


# the kit's RESET_B pulse of dfrtp_1 at tt: 0.1807697 at 0.01 ns, floored 0.8333333 and 2.5 beyond
@pytest.mark.parametrize("scale, verdict", [(1.11, "miss"), (0.89, "miss"), (1.09, "pass"), (0.91, "pass")])
def test_pulse_class_is_judged_where_it_is_measured(tmp_path, scale, verdict):
    root = _pulse_root(tmp_path, TT, [(0.01, f"{0.1807697 * scale:.6f}", False), (0.5, "0.833333", True),
                                      (1.5, "2.500000", True)])
    figure = kitgate.measured(TT, DFRTP, root)["async_pulse"]
    assert (figure.judged, figure.floored) == (1, 2)
    assert figure.median == pytest.approx(abs(scale - 1) * 100, abs=1e-3)
    assert (figure.median > 10.0) is (verdict == "miss")


def test_kit_floor_is_read_to_its_printed_digits():
    share = kitgate.full_share("ss_n40C_1v35", DFRTP)
    assert share == pytest.approx(1 / 0.6)
    # 16.6666666 printed at 9.9999999 ns is above 9.9999999/0.6 = 16.66666650, and still the floor
    assert kitgate.kit_floored(16.6666666, 9.9999999, share)
    assert kitgate.kit_floored(8.3333333, 5.0, share)
    # just past 0.01%
    assert not kitgate.kit_floored(16.6666665 * 1.000101, 9.9999999, share)
    assert not kitgate.kit_floored(16.6666665 * 0.999899, 9.9999999, share)
    assert not kitgate.kit_floored(1.4167268, 0.01, share)


def test_floored_kit_point_at_the_ss_corners_is_not_judged(tmp_path):
    # at ss_n40C_1v35 the kit indexes 0.01, 5.0 and 9.9999999 ns
    root = _pulse_root(tmp_path, "ss_n40C_1v35", [(0.01, f"{0.9602533 * 1.05:.6f}", False),
                                                    (5.0, "8.333333", True), (9.9999999, "16.666667", True)])
    figure = kitgate.measured("ss_n40C_1v35", DFRTP, root)["async_pulse"]
    assert (figure.judged, figure.floored) == (1, 2)
    assert figure.median == pytest.approx(5.0, abs=1e-3)


def test_our_floor_comes_from_the_flag_not_the_number(tmp_path):
    # 2.5/0.6 is stored as 4.166667, above the kit's 4.1666666; only the flag says it is floored
    rows = [(0.01, f"{0.4164401 * 1.05:.6f}", False), (2.5, "4.166667", True), (5.0, "8.333333", True)]
    figure = kitgate.measured("ss_n40C_1v60", DFRTP, _pulse_root(tmp_path, "ss_n40C_1v60", rows))["async_pulse"]
    assert (figure.judged, figure.floored) == (1, 2)
    unflagged = [rows[0], (2.5, "4.166667", False), rows[2]]
    figure = kitgate.measured("ss_n40C_1v60", DFRTP,
                              _pulse_root(tmp_path / "unflagged", "ss_n40C_1v60", unflagged))["async_pulse"]
    assert (figure.judged, figure.floored) == (2, 1)


def test_class_with_no_judged_point_is_undecided(tmp_path, capsys):
    root = _pulse_root(tmp_path, TT, [(0.5, "0.833333", True), (1.5, "2.500000", True)])
    figure = kitgate.measured(TT, DFRTP, root)["async_pulse"]
    assert figure == kitgate.Figure(None, 0, 2)
    assert kitgate.describe(figure).startswith("no judged point")
    assert kitgate.main(TT, [DFRTP], 10.0, root, _pending(tmp_path)) == 1
    captured = capsys.readouterr()
    assert any(line.startswith("open") for line in captured.out.splitlines())
    assert "undecided" in captured.err


@pytest.mark.parametrize("suffix, name", [("recovery_rising", "recovery"), ("removal_rising", "removal"),
                                          ("min_pulse_width/CLK", "clock_pulse"),
                                          ("min_pulse_width/RESET_B", "async_pulse")])
def test_left_out_row_names_its_class(suffix, name):
    assert kitgate.left_out_class(DFRTP, suffix) == name


@pytest.mark.parametrize("suffix", ["min_pulse_width", "recovery_rising/RESET_B"])
def test_left_out_row_garbled(suffix):
    with pytest.raises(GateError):
        kitgate.left_out_class(DFRTP, suffix)


@pytest.mark.parametrize("scale, code", [(1.09, 1), (1.11, 0)])
def test_left_out_pulse_row_is_judged_at_its_measured_point(tmp_path, scale, code):
    root = _pulse_root(tmp_path, TT, [(0.01, f"{0.1807697 * scale:.6f}", False), (0.5, "0.833333", True),
                                      (1.5, "2.500000", True)])
    row = f"project:arc:{DFRTP}/{TT}/min_pulse_width/RESET_B"
    assert kitgate.main(TT, [DFRTP], 10.0, root, _pending(tmp_path, row)) == code


# side states

def _state(side, value, index_1="0.01"):
    return {"cell": DFRTP, "arc": "min_pulse_width", "pin": "RESET_B", "related_pin": "RESET_B",
            "table": "fall_constraint", "index_1": index_1, "index_2": "", "criterion": "pushout",
            "side": side, "value": value}


@pytest.mark.parametrize("reverse", [False, True])
def test_kit_state_and_written_worse_state_in_both_orders(reverse):
    from strecov.characterise import worst_states
    rows = [_state("CLK=0", "0.180"), _state("CLK=1", "0.299")]
    if reverse:
        rows.reverse()
    assert [row["value"] for row in kitgate.kit_states(rows, {"async_pulse": "inactive"})] == ["0.180"]
    assert [row["value"] for row in kitgate.kit_states(rows, {"async_pulse": "active"})] == ["0.299"]
    assert [row["value"] for row in kitgate.kit_states(rows, {"async_pulse": "worse"})] == ["0.299"]
    assert [row["value"] for row in worst_states(rows)] == ["0.299"]


def test_kit_state_needs_its_row():
    with pytest.raises(GateError, match="CLK=0"):
        kitgate.kit_states([_state("CLK=1", "0.3"), _state("CLK=2", "0.2")], {"async_pulse": "inactive"})
    with pytest.raises(GateError, match="twice"):
        kitgate.kit_states([_state("CLK=1", "0.3"), _state("CLK=1", "0.2")], {"async_pulse": "inactive"})
    with pytest.raises(GateError, match="no kit state"):
        kitgate.kit_states([_state("CLK=0", "0.3"), _state("CLK=1", "0.2")], {"async_pulse": "sideways"})


@pytest.mark.parametrize("reverse", [False, True])
def test_clock_pulse_kit_state_in_both_orders(reverse):
    rows = [dict(_state("Q=0", "0.15"), pin="CLK", related_pin="CLK", table="rise_constraint"),
            dict(_state("Q=1", "0.36"), pin="CLK", related_pin="CLK", table="rise_constraint")]
    if reverse:
        rows.reverse()
    assert [row["value"] for row in kitgate.kit_states(rows, {"clock_pulse": "fall"})] == ["0.15"]
    assert [row["value"] for row in kitgate.kit_states(rows, {"clock_pulse": "rise"})] == ["0.36"]
    assert [row["value"] for row in kitgate.kit_states(rows)] == ["0.36"]


# setup, hold and the non-sequential checks

@pytest.mark.parametrize("cell, suffix, name", [
    (DFRTP, "setup_rising/D", "setup"),
    (DFRTP, "hold_rising/D", "hold"),
    (SDFRTN, "setup_falling/D", "setup"),
    (SDFRTN, "setup_falling/SCD", "setup/SCD"),
    (SDFRTN, "hold_falling/SCE", "hold/SCE"),
    (DFBBN, "non_seq_setup_rising", "non_seq_setup"),
    (DFBBN, "non_seq_hold_rising", "non_seq_hold"),
    # delay items leave out no class of the gate
    (DFRTP, "rising_edge", "delay"),
    (DFRTP, "rising_edge/Q/CLK", "delay"),
])
def test_left_out_timing_row_names_its_class(cell, suffix, name):
    assert kitgate.left_out_class(cell, suffix) == name


@pytest.mark.parametrize("cell, suffix", [
    # the class is per pin, so a bare timing type would leave out D, SCD and SCE together
    (SDFRTN, "setup_falling"),
    (DFRTP, "setup_rising"),
    (DFRTP, "setup_rising/D/CLK"),
    # the edge of the cell, and a pin that has the check
    (SDFRTN, "setup_rising/D"),
    (DFRTP, "setup_rising/SCD"),
    (SDFRTN, "hold_falling/RESET_B"),
    # the non-sequential classes pool both pins
    (DFBBN, "non_seq_setup_rising/RESET_B"),
    (DFBBN, "non_seq_hold_rising/SET_B/RESET_B"),
    (DFRTP, "non_seq_setup_rising"),
    (DFBBN, "non_seq_setup_falling"),
    (DFRTP, "setup_rising//CLK"),
    (DFRTP, "rising_edge/Q/CLK/D"),
    ("sky130_fd_sc_hd__nocell_1", "setup_rising/D"),
])
def test_left_out_timing_row_garbled(cell, suffix):
    with pytest.raises(GateError):
        kitgate.left_out_class(cell, suffix)


def _timing_root(tmp_path, cell, scales, states=None, delays=False):
    """measurements of the cell's setup, hold and non-sequential tables at the kit's points

    Each value is the kit's times scales[(kind, pin)] (1 by default). states,
    where given, sets the value of each side state of SCE to the kit's plus
    states[side] ns. delays adds delay rows far from any kit value.
    """
    from strecov import kit
    from strecov.characterise import COLUMNS
    folder = tmp_path / "data" / TT
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for table in kit.kit_tables(TT, cell):
        kind = next((kind for kind in ("non_seq_setup", "non_seq_hold", "setup", "hold")
                     if table.timing_type.startswith(kind + "_")), None)
        if kind is None:
            continue
        sides = states if table.pin == "SCE" and states else {"": None}
        for side, offset in sides.items():
            for first, values in zip(table.index_1, table.values):
                for second, value in zip(table.index_2, values):
                    found = value * scales.get((kind, table.pin), 1.0) if offset is None else value + offset
                    rows.append({"cell": cell, "corner": TT, "netlist": "extracted", "arc": kind,
                                 "timing_type": table.timing_type, "pin": table.pin,
                                 "related_pin": table.related_pin, "table": table.table, "side": side,
                                 "index_1": first, "index_2": second, "criterion": "pushout",
                                 "value": repr(found), "unit": "ns", "runs": 1, "note": ""})
    if delays:
        for table, value in (("cell_rise", "9.0"), ("rise_transition", "7.0")):
            rows.append({"cell": cell, "corner": TT, "netlist": "extracted", "arc": "delay",
                         "timing_type": "falling_edge", "pin": "Q", "related_pin": "CLK_N", "table": table,
                         "side": "D=1 IQ=0", "index_1": 0.01, "index_2": 0.0005, "criterion": "thresholds",
                         "value": value, "unit": "ns", "runs": 1, "note": ""})
    with open(folder / f"{cell.removeprefix('sky130_fd_sc_hd__')}.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    return tmp_path / "data"


def test_setup_and_hold_are_judged_per_pin(tmp_path):
    root = _timing_root(tmp_path, SDFRTN, {("setup", "SCD"): 1.2})
    figures = kitgate.measured(TT, SDFRTN, root)
    assert set(figures) == {"setup", "setup/SCD", "setup/SCE", "hold", "hold/SCD", "hold/SCE"}
    assert figures["setup/SCD"].median == pytest.approx(20.0, abs=1e-6)
    assert figures["setup/SCD"].judged == 18
    assert all(figure.median == pytest.approx(0.0, abs=1e-6) for name, figure in figures.items()
               if name != "setup/SCD")


@pytest.mark.parametrize("scale, verdict", [(1.1001, "miss"), (0.8999, "miss"), (1.0999, "pass"), (0.9001, "pass")])
def test_setup_class_just_past_the_limit(tmp_path, capsys, scale, verdict):
    root = _timing_root(tmp_path, SDFRTN, {("setup", "SCD"): scale})
    code = kitgate.main(TT, [SDFRTN], 10.0, root, _pending(tmp_path))
    lines = capsys.readouterr().out.splitlines()
    assert code == (1 if verdict == "miss" else 0)
    assert any(line.startswith(verdict) and line.endswith(")") and " setup/SCD: " in line for line in lines)


def test_missed_pin_class_proposes_its_own_row(tmp_path, capsys):
    from strecov import writer
    root = _timing_root(tmp_path, SDFRTN, {("setup", "SCD"): 1.2, ("hold", "D"): 0.7}, delays=True)
    assert kitgate.main(TT, [SDFRTN], 10.0, root, _pending(tmp_path)) == 1
    proposed = [line.split()[0] for line in capsys.readouterr().err.splitlines() if line.startswith("project:")]
    assert proposed == [f"project:arc:{SDFRTN}/{TT}/hold_falling/D", f"project:arc:{SDFRTN}/{TT}/setup_falling/SCD"]
    # the writer finds each item in the measurements, and the gate takes the rows as given
    for key in proposed:
        assert writer.holds(root / TT / "sdfrtn_1.csv", key.rsplit("/", 2)[-2] + "/" + key.rsplit("/", 1)[-1])
    pending = tmp_path / "listed"
    pending.write_text("".join(f"{key}  misses the kit\n" for key in proposed))
    assert kitgate.main(TT, [SDFRTN], 10.0, root, pending) == 0


@pytest.mark.parametrize("limit, code", [(20.01, 1), (19.99, 0)])
def test_left_out_pin_class_just_past_the_limit(tmp_path, capsys, limit, code):
    root = _timing_root(tmp_path, SDFRTN, {("setup", "SCD"): 1.2})
    listed = _pending(tmp_path, f"project:arc:{SDFRTN}/{TT}/setup_falling/SCD")
    assert kitgate.main(TT, [SDFRTN], limit, root, listed) == code
    verdict = "stale" if code else "left out"
    assert any(line.startswith(verdict) and " setup/SCD: " in line for line in capsys.readouterr().out.splitlines())


def test_non_sequential_checks_pool_both_pins(tmp_path, capsys):
    # RESET_B 25% off at its 9 points and SET_B exact at its 9: the median of the 18 is 12.5%
    root = _timing_root(tmp_path, DFBBN, {("non_seq_setup", "RESET_B"): 1.25})
    figures = kitgate.measured(TT, DFBBN, root)
    assert figures["non_seq_setup"].median == pytest.approx(12.5, abs=1e-6)
    assert figures["non_seq_setup"].judged == 18
    assert figures["non_seq_hold"].median == pytest.approx(0.0, abs=1e-6)
    assert {"setup", "hold"} <= set(figures)
    assert kitgate.main(TT, [DFBBN], 10.0, root, _pending(tmp_path)) == 1
    proposed = [line.split()[0] for line in capsys.readouterr().err.splitlines() if line.startswith("project:")]
    assert proposed == [f"project:arc:{DFBBN}/{TT}/non_seq_setup_rising"]


@pytest.mark.parametrize("reverse", [False, True])
def test_scan_enable_is_judged_in_the_written_state(tmp_path, reverse):
    # the larger of the two stored states is written and judged
    states = {"stores=0": 0.0, "stores=1": -0.05}
    if reverse:
        states = dict(reversed(states.items()))
    figures = kitgate.measured(TT, SDFRTN, _timing_root(tmp_path, SDFRTN, {}, states))
    assert figures["setup/SCE"].median == pytest.approx(0.0, abs=1e-6)
    states = {"stores=0": 0.0, "stores=1": 0.05}
    if reverse:
        states = dict(reversed(states.items()))
    figures = kitgate.measured(TT, SDFRTN, _timing_root(tmp_path / "late", SDFRTN, {}, states))
    assert figures["setup/SCE"].median > 10.0


def test_delay_rows_enter_no_figure(tmp_path):
    plain = kitgate.measured(TT, SDFRTN, _timing_root(tmp_path, SDFRTN, {("setup", "D"): 1.05}))
    delayed = kitgate.measured(TT, SDFRTN, _timing_root(tmp_path / "delays", SDFRTN, {("setup", "D"): 1.05},
                                                        delays=True))
    assert delayed == plain
    assert not {"delay", "slew"} & set(delayed)


def test_left_out_delay_row_is_no_class_of_the_gate(tmp_path):
    root = _timing_root(tmp_path, SDFRTN, {})
    assert kitgate.main(TT, [SDFRTN], 10.0, root, _pending(tmp_path, f"project:arc:{SDFRTN}/{TT}/falling_edge")) == 0


@pytest.mark.parametrize("pin, related", [("SCX", "CLK_N"), ("D", "RESET_B")])
def test_timing_row_the_cell_lacks_fails(tmp_path, pin, related):
    root = _timing_root(tmp_path, SDFRTN, {})
    path = root / TT / "sdfrtn_1.csv"
    rows = path.read_text().splitlines()
    rows[1] = rows[1].replace(",D,CLK_N,", f",{pin},{related},", 1)
    path.write_text("\n".join(rows) + "\n")
    assert ",D,CLK_N," not in rows[1]
    with pytest.raises(GateError):
        kitgate.measured(TT, SDFRTN, root)


def test_garbled_left_out_timing_row_fails_the_gate(tmp_path):
    root = _timing_root(tmp_path, SDFRTN, {})
    assert kitgate.main(TT, [SDFRTN], 10.0, root, _pending(tmp_path, f"project:arc:{SDFRTN}/{TT}/setup_falling")) == 2


def test_reference_table_judges_setup_per_pin_and_no_delay(tmp_path):
    path = write(tmp_path, [entry(110, 100, cell=SDFRTN, arc="CLK_N-SCD", timing_type="setup_falling"),
                            entry(100, 100, cell=SDFRTN, arc="CLK_N-D", timing_type="setup_falling"),
                            entry(500, 100, cell=SDFRTN, arc="CLK_N-Q", timing_type="falling_edge",
                                  table="cell_fall"),
                            entry(500, 100, cell=SDFRTN, arc="CLK_N-Q", timing_type="falling_edge",
                                  table="fall_transition")])
    medians, misses, _ = kitgate.judge([path], 9.99)
    assert set(medians) == {(TT, SDFRTN, "setup"), (TT, SDFRTN, "setup/SCD")}
    assert set(misses) == {(TT, SDFRTN, "setup/SCD")}
