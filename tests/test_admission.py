import pytest

from strecov import admission, kit, unseen
from strecov.cells import CELLS

DFRTP = "sky130_fd_sc_hd__dfrtp_1"


def _row(corner, suffix, cell=DFRTP):
    return (f"project:arc:{cell}/{corner}/{suffix}", "misses the kit")


def test_neighbours_of_the_added_corners():
    assert admission.neighbour("ss_n55C_1v60") == "ss_n40C_1v60"
    assert admission.neighbour("ff_125C_1v95") == "ff_100C_1v95"


def test_a_shipped_corner_has_no_admission_rule():
    with pytest.raises(admission.AdmissionError):
        admission.neighbour("tt_025C_1v80")


def test_a_corner_of_an_unknown_process_fails():
    with pytest.raises(kit.KitError):
        admission.neighbour("nokit_n55C_1v60")


def _entry(timing_type="recovery_rising", pin="RESET_B", error_ps=0.5, cell="dfrtp_1", table="rise_constraint"):
    # a 2-D entry near 0.2 ns, so its bound is 10 ps
    return unseen.Entry(cell, pin, timing_type, table, 0.1, 0.2, 0.2, 0.2 + error_ps * 1e-3)


def _table(*entries):
    """a gate table that passes every class of dfrtp_1 but where ENTRIES say otherwise"""
    base = [_entry(), _entry("removal_rising"), _entry("min_pulse_width", "CLK", table="rise_constraint"),
            _entry("min_pulse_width", "RESET_B", table="fall_constraint")]
    return admission.unseen_classes(base + list(entries))


def _gates(here=(), there=()):
    return {"ss_n40C_1v60": _table(*there), "ss_n55C_1v60": _table(*here)}


def test_every_condition_met_admits():
    found = admission.verdicts(DFRTP, "ss_n55C_1v60", [], _gates())
    assert all(verdict.admitted for verdict in found.values())


def test_missing_the_kit_at_tt_alone_refuses():
    rows = [_row("tt_025C_1v80", "recovery_rising")]
    found = admission.verdicts(DFRTP, "ss_n55C_1v60", rows, _gates())
    assert not found["recovery"].admitted and "tt_025C_1v80" in found["recovery"].kit
    assert found["recovery"].neighbour is None and found["recovery"].here is None
    assert found["removal"].admitted


def test_missing_the_unseen_gate_at_the_neighbour_alone_refuses():
    found = admission.verdicts(DFRTP, "ss_n55C_1v60", [], _gates(there=[_entry(error_ps=10.5)]))
    assert not found["recovery"].admitted and found["recovery"].kit is None and found["recovery"].here is None
    assert "ss_n40C_1v60" in found["recovery"].neighbour and "10.5 ps against 10.0 ps" in found["recovery"].neighbour
    assert found["removal"].admitted


def test_missing_the_unseen_gate_at_the_added_corner_alone_refuses():
    found = admission.verdicts(DFRTP, "ss_n55C_1v60", [], _gates(here=[_entry("removal_rising", error_ps=10.5)]))
    assert not found["removal"].admitted and found["removal"].neighbour is None
    assert "ss_n55C_1v60" in found["removal"].here
    assert found["recovery"].admitted


def test_a_kit_miss_at_the_neighbour_does_not_refuse():
    # the neighbour's raw kit comparison is reported, not a condition
    rows = [_row("ss_n40C_1v60", "recovery_rising"), (f"strecov:liberty:{DFRTP}/ss_n40C_1v60/present", "held")]
    found = admission.verdicts(DFRTP, "ss_n55C_1v60", rows, _gates())
    assert all(verdict.admitted for verdict in found.values())


def test_a_miss_just_past_the_bound_refuses_and_one_at_it_admits():
    assert admission.verdicts(DFRTP, "ss_n55C_1v60", [], _gates(here=[_entry(error_ps=10.0)]))["recovery"].admitted
    assert not admission.verdicts(DFRTP, "ss_n55C_1v60", [], _gates(here=[_entry(error_ps=10.01)]))[
        "recovery"].admitted


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_pair_is_quoted_in_either_order(order):
    entries = [_entry(error_ps=12.0), _entry(error_ps=30.0)][::order]
    judged = admission.unseen_classes(entries)[(DFRTP, "recovery")]
    assert judged.misses == 2 and judged.pairs == 2
    assert "30.0 ps against 10.0 ps" in judged.text()


def test_a_class_the_gate_never_judged_is_undecided():
    gates = _gates()
    del gates["ss_n55C_1v60"][(DFRTP, "removal")]
    with pytest.raises(admission.AdmissionError, match="undecided"):
        admission.verdicts(DFRTP, "ss_n55C_1v60", [], gates)


def test_a_missing_or_garbled_gate_table_fails(tmp_path):
    with pytest.raises(admission.AdmissionError, match="missing"):
        admission.unseen_table("ss_n55C_1v60", tmp_path)
    (tmp_path / "unseen_ss_n55C_1v60.csv").write_text(
        "cell,pin,timing_type,table,first,second,direct,interpolated,error_ps,bound_ps,verdict,written\n"
        "dfrtp_1,RESET_B,recovery_rising,rise_constraint,0.1,0.2,x,0.2,0,2,pass,yes\n")
    with pytest.raises(admission.AdmissionError, match="unreadable"):
        admission.unseen_table("ss_n55C_1v60", tmp_path)


def test_the_list_must_hold_each_refused_class_with_its_reason():
    gates = _gates(here=[_entry(error_ps=10.5)])
    problems = admission.check([DFRTP], "ss_n55C_1v60", [], gates)
    assert len(problems) == 1 and "recovery_rising" in problems[0]
    reason = admission.verdicts(DFRTP, "ss_n55C_1v60", [], gates)["recovery"].reason()
    rows = [(f"project:arc:{DFRTP}/ss_n55C_1v60/recovery_rising", "misses something")]
    assert "without the rule's reason" in admission.check([DFRTP], "ss_n55C_1v60", rows, gates)[0]
    rows = [(f"project:arc:{DFRTP}/ss_n55C_1v60/recovery_rising", f"not admitted: {reason}; left out")]
    assert admission.check([DFRTP], "ss_n55C_1v60", rows, gates) == []


def test_an_admitted_class_stands_on_the_list_only_for_a_miss_of_signoffs_arcs_check():
    rows = [(f"project:arc:{DFRTP}/ss_n55C_1v60/removal_rising", "misses the kit")]
    assert admission.check([DFRTP], "ss_n55C_1v60", rows, _gates())
    rows = [(f"project:arc:{DFRTP}/ss_n55C_1v60/clear", "misses signoff's arcs check: 3.1 ps against 2 ps")]
    assert admission.check([DFRTP], "ss_n55C_1v60", rows, _gates()) == []


def test_delays_that_miss_the_kit_at_tt_hold_the_cell_out():
    rows = [_row("tt_025C_1v80", "clear")]
    assert "tt_025C_1v80" in admission.delay_reason(DFRTP, rows)
    assert list(admission.required_rows(DFRTP, "ss_n55C_1v60", rows, _gates())) == [
        f"strecov:liberty:{DFRTP}/ss_n55C_1v60/present"]
    assert admission.delay_reason(DFRTP, [_row("tt_025C_1v80", "recovery_rising")]) is None


def test_timing_rows_at_tt_leave_the_added_corner_alone():
    # setup, hold and the non-sequential checks are measured at tt only, so no added corner writes them
    sdfrtn, dfbbn = "sky130_fd_sc_hd__sdfrtn_1", "sky130_fd_sc_hd__dfbbn_2"
    rows = [_row("tt_025C_1v80", "setup_falling/SCD", sdfrtn), _row("tt_025C_1v80", "non_seq_setup_rising", dfbbn)]
    for cell in (sdfrtn, dfbbn):
        gates = {corner: admission.unseen_classes(
            [unseen.Entry(cell, pin.name if kind != "clock_pulse" else CELLS[cell].clock, timing_type, table,
                          0.1, 0.2, 0.2, 0.2) for kind, timing_type, table, pin in _constraint_tables(cell)])
            for corner in ("ff_100C_1v95", "ff_125C_1v95")}
        assert all(verdict.admitted for verdict in admission.verdicts(cell, "ff_125C_1v95", rows, gates).values())
        assert admission.check([cell], "ff_125C_1v95", rows, gates) == []


@pytest.mark.parametrize("suffix", ["setup_falling", "setup_falling/SCX", "non_seq_setup_rising/RESET_B"])
def test_garbled_timing_row_at_tt_fails(suffix):
    from strecov.kitgate import GateError
    cell = "sky130_fd_sc_hd__sdfrtn_1" if suffix.startswith("setup") else "sky130_fd_sc_hd__dfbbn_2"
    with pytest.raises(GateError):
        admission.refused(cell, "tt_025C_1v80", [_row("tt_025C_1v80", suffix, cell)])


def _constraint_tables(cell_name):
    cell = CELLS[cell_name]
    found = []
    for pin in cell.asynchronous:
        found += [("recovery", cell.constraint_type("recovery"), "rise_constraint", pin),
                  ("removal", cell.constraint_type("removal"), "rise_constraint", pin),
                  ("async_pulse", "min_pulse_width", "fall_constraint", pin)]
    found.append(("clock_pulse", "min_pulse_width", "rise_constraint", cell.asynchronous[0]))
    return found


@pytest.fixture
def fixed_delays(monkeypatch):
    """one delay figure for every cell, which tests/test_delay_compare.py covers on its own"""
    from strecov import delaycompare
    point = delaycompare.PointDelay("Q", "RESET_B", "clear", "cell_fall", "asynchronous", 0.01, 0.0005, 0.6, 0.51)
    monkeypatch.setattr(admission.delaycompare, "figure",
                        lambda cell, corner, data_root=None: delaycompare.Figure(cell, corner, (point,), ()))


def test_a_neighbour_row_quotes_the_cells_delay_comparison(fixed_delays):
    note = admission.delay_note(DFRTP, "ss_n40C_1v60")
    assert note.startswith("ss_n40C_1v60: delays at the smallest slew and load")
    assert "RESET_B-to-Q fall 0.510 against 0.600 ns (-90 ps, -15.0%)" in note
    rows = [_row("ss_n40C_1v60", "recovery_rising"), _row("tt_025C_1v80", "recovery_rising")]
    problems = admission.neighbour_problems([DFRTP], "ss_n55C_1v60", rows)
    assert len(problems) == 1 and "ss_n40C_1v60/recovery_rising" in problems[0]
    rows[0] = (rows[0][0], f"misses the kit; the cell's criterion-free delay comparison at {note}")
    assert admission.neighbour_problems([DFRTP], "ss_n55C_1v60", rows) == []
    # the other process's neighbour is not this corner's
    assert admission.neighbour_problems([DFRTP], "ff_125C_1v95", rows) == []


def test_each_missed_table_of_a_class_is_quoted_with_its_worst_pair():
    # the unseen-pair gate lets a left-out table miss only where its row quotes that table's worst pair
    entries = [_entry("removal_falling", "RESET_B", 3.25, "dfbbn_2"), _entry("removal_falling", "SET_B", 12.0, "dfbbn_2"),
               _entry("removal_falling", "RESET_B", 11.0, "dfbbn_2")]
    text = admission.unseen_classes(entries)[("sky130_fd_sc_hd__dfbbn_2", "removal")].text()
    assert text.startswith("2 of 3 pairs miss, worst removal_falling rise_constraint of SET_B by 12.0 ps")
    assert "of RESET_B by 11.0 ps against 10.0 ps at (0.1, 0.2)" in text
