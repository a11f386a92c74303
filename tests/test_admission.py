import pytest

from strecov import admission, kit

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


def test_passing_at_tt_but_missing_at_the_neighbour_is_refused():
    rows = [_row("ss_n40C_1v60", "recovery_rising")]
    verdicts = admission.admitted(DFRTP, "ss_n55C_1v60", rows)
    assert "ss_n40C_1v60" in verdicts["recovery"]
    assert verdicts["removal"] is None


def test_missing_at_tt_alone_is_refused():
    rows = [_row("tt_025C_1v80", "min_pulse_width/RESET_B")]
    verdicts = admission.admitted(DFRTP, "ff_125C_1v95", rows)
    assert "tt_025C_1v80" in verdicts["async_pulse"]
    assert verdicts["clock_pulse"] is None


def test_a_miss_at_the_other_process_does_not_count():
    rows = [_row("ff_100C_1v95", "recovery_rising")]
    assert admission.admitted(DFRTP, "ss_n55C_1v60", rows)["recovery"] is None


def test_a_cell_held_out_of_the_neighbour_refuses_every_class():
    rows = [(f"strecov:liberty:{DFRTP}/ss_n40C_1v60/present", "every class misses")]
    verdicts = admission.admitted(DFRTP, "ss_n55C_1v60", rows)
    assert all(reason is not None for reason in verdicts.values())
    assert admission.required_rows(DFRTP, "ss_n55C_1v60", rows) == {
        f"strecov:liberty:{DFRTP}/ss_n55C_1v60/present": "no class admitted"}


def test_the_list_must_hold_each_refused_class():
    rows = [_row("ss_n40C_1v60", "recovery_rising")]
    problems = admission.check([DFRTP], "ss_n55C_1v60", rows)
    assert len(problems) == 1 and "recovery_rising" in problems[0]
    rows.append(_row("ss_n55C_1v60", "recovery_rising"))
    assert admission.check([DFRTP], "ss_n55C_1v60", rows) == []


def test_an_admitted_class_stands_on_the_list_only_for_an_unseen_miss():
    rows = [(f"project:arc:{DFRTP}/ss_n55C_1v60/removal_rising", "misses the kit")]
    assert admission.check([DFRTP], "ss_n55C_1v60", rows)
    rows = [(f"project:arc:{DFRTP}/ss_n55C_1v60/removal_rising", "misses the unseen-pair gate: 6.1 ps")]
    assert admission.check([DFRTP], "ss_n55C_1v60", rows) == []


def test_the_union_over_added_corners_is_measured():
    rows = [_row("ss_n40C_1v60", "recovery_rising"), _row("ff_100C_1v95", "removal_rising"),
            _row("tt_025C_1v80", "min_pulse_width/RESET_B")]
    assert admission.characterised_classes([DFRTP], kit.ADDED_CORNERS, rows) == {
        DFRTP: {"recovery", "removal", "clock_pulse"}}
    rows.append(_row("tt_025C_1v80", "recovery_rising"))
    assert admission.characterised_classes([DFRTP], kit.ADDED_CORNERS, rows) == {DFRTP: {"removal", "clock_pulse"}}
    held = [(f"strecov:liberty:{DFRTP}/{corner}/present", "every class misses") for corner in ("ss_n40C_1v60", "ff_100C_1v95")]
    assert admission.characterised_classes([DFRTP], kit.ADDED_CORNERS, held) == {}


def test_timing_rows_at_tt_leave_the_added_corner_alone():
    # setup, hold and the non-sequential checks are measured at tt only, so no added corner writes them
    sdfrtn, dfbbn = "sky130_fd_sc_hd__sdfrtn_1", "sky130_fd_sc_hd__dfbbn_2"
    rows = [_row("tt_025C_1v80", "setup_falling/SCD", sdfrtn), _row("tt_025C_1v80", "non_seq_setup_rising", dfbbn)]
    for cell in (sdfrtn, dfbbn):
        assert all(reason is None for reason in admission.admitted(cell, "ff_125C_1v95", rows).values())
        assert admission.check([cell], "ff_125C_1v95", rows) == []


@pytest.mark.parametrize("suffix", ["setup_falling", "setup_falling/SCX", "non_seq_setup_rising/RESET_B"])
def test_garbled_timing_row_at_tt_fails(suffix):
    from strecov.kitgate import GateError
    cell = "sky130_fd_sc_hd__sdfrtn_1" if suffix.startswith("setup") else "sky130_fd_sc_hd__dfbbn_2"
    with pytest.raises(GateError):
        admission.admitted(cell, "ff_125C_1v95", [_row("tt_025C_1v80", suffix, cell)])
