import pytest

from strecov import kit
from strecov.cells import CellError
from strecov.characterise import CharacteriseError, combine, knee_points, plan_jobs, worst_states

DFRTP = "sky130_fd_sc_hd__dfrtp_1"
TT = "tt_025C_1v80"


def row(value, side="CLK=0", criterion="pass_fail", index_1="0.01", index_2="0.5",
        arc="min_pulse_width", pin="RESET_B", table="fall_constraint"):
    return {"cell": DFRTP, "corner": TT, "netlist": "extracted", "arc": arc,
            "timing_type": "min_pulse_width", "pin": pin, "related_pin": pin, "table": table,
            "side": side, "index_1": index_1, "index_2": index_2, "criterion": criterion,
            "value": value, "unit": "ns", "runs": 9, "note": ""}


# side states

@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("smaller, larger", [("0.2", "0.3"), ("9.5", "10.5"), ("-0.1", "-0.05")])
def test_every_state_is_kept_and_the_larger_is_written(reverse, smaller, larger):
    rows = [row(smaller, side="CLK=0"), row(larger, side="CLK=1")]
    if reverse:
        rows.reverse()
    assert [(entry["value"], entry["side"]) for entry in combine(rows)] == [(smaller, "CLK=0"), (larger, "CLK=1")]
    kept = worst_states(rows)
    assert len(kept) == 1
    assert (kept[0]["value"], kept[0]["side"]) == (larger, "CLK=1")


def test_a_state_measured_twice_fails():
    with pytest.raises(CharacteriseError, match="twice"):
        combine([row("0.2"), row("0.3")])


def test_criteria_are_kept_apart():
    kept = worst_states([row("0.3", criterion="pushout"), row("0.2", criterion="pass_fail"),
                         row("0.4", side="CLK=1", criterion="pass_fail")])
    by_criterion = {entry["criterion"]: (entry["value"], entry["side"]) for entry in kept}
    assert by_criterion == {"pushout": ("0.3", "CLK=0"), "pass_fail": ("0.4", "CLK=1")}


def test_points_and_tables_are_kept_apart():
    kept = worst_states([row("0.3", index_1="0.5"), row("0.2", index_1="0.01"),
                         row("0.1", pin="CLK", table="rise_constraint")])
    assert sorted(entry["value"] for entry in kept) == ["0.1", "0.2", "0.3"]


# plans

def test_wrong_corner_raises():
    with pytest.raises(kit.KitError):
        plan_jobs(DFRTP, "nokit_025C_1v80", "extracted")


def test_wrong_cell_raises():
    with pytest.raises(CellError):
        plan_jobs("sky130_fd_sc_hd__nocell_1", TT, "extracted")


def ns(*values):
    return pytest.approx(tuple(value * 1e-9 for value in values), rel=1e-9)


def test_dfrtp_plan():
    jobs = plan_jobs(DFRTP, TT, "extracted")
    by_kind = {}
    for job in jobs:
        by_kind.setdefault(job.kind, []).append(job)

    # the kit's 0.01, 0.5 and 1.5 ns stay and every interval gains its midpoint; no step of a
    # removal axis's first interval is wider than 0.16 ns
    constrained = ns(0.01, 0.1325, 0.255, 0.5, 1.0, 1.25, 1.5)
    assert by_kind["recovery"][0].index_1 == ns(0.01, 0.07125, 0.1325, 0.19375, 0.255, 0.3775, 0.5, 0.75, 1.0, 1.25, 1.5)
    assert by_kind["recovery"][0].index_2 == by_kind["recovery"][0].index_1
    assert by_kind["removal"][0].index_1 == ns(0.01, 0.1325, 0.255, 0.5, 1.0, 1.5)
    assert by_kind["removal"][0].index_2 == constrained
    for kind in ("recovery", "removal"):
        assert [job.pin for job in by_kind[kind]] == ["RESET_B"]
    # each clock pulse is measured storing 0 and storing 1, a side state of its own
    assert sorted((job.level, job.stored) for job in by_kind["clock_pulse"]) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    # the first interval of a pulse table is cut into sixteen steps
    pulse = (0.01, *(0.01 + 0.245 * step / 16 for step in range(1, 16)), 0.255, 0.5, 1.0, 1.5)
    assert all(job.pin == "CLK" and job.index_1 == ns(*pulse) for job in by_kind["clock_pulse"])

    # the load study stays on the kit's grid, where the kit has values
    kit_grid = plan_jobs(DFRTP, TT, "extracted", refine=False)
    assert next(job for job in kit_grid if job.kind == "recovery").index_2 == ns(0.01, 0.5, 1.5)
    assert all(job.corner == TT and job.netlist == "extracted" for job in jobs)
    assert jobs[0].conventions.vdd == 1.8


# points a pulse table gains below the floor

def _pulse_rows(values, side):
    """rows of one side state: (slew in ns, value, floored)"""
    return [row(f"{value}", side=side, criterion="pushout", index_1=f"{slew:g}", index_2="", pin="RESET_B")
            | {"note": "floored" if floored else ""} for slew, value, floored in values]


SS = "ss_n40C_1v60"


def _ss_jobs():
    jobs = [job for job in plan_jobs(DFRTP, SS, "extracted") if job.kind == "async_pulse"]
    assert [job.level for job in jobs] == [0, 1]
    return jobs


@pytest.mark.parametrize("reverse", [False, True])
def test_the_steps_below_the_floor_are_cut_again(reverse):
    # 78 ps steps at ss: the worse state is measured up to 0.1656 ns and floored from 0.2434 ns
    low = [(0.01, 0.30, False), (0.0878, 0.31, False), (0.1656, 0.32, False), (0.2434, 0.4057, True),
           (0.3212, 0.5353, True)]
    high = [(0.01, 0.35, False), (0.0878, 0.36, False), (0.1656, 0.37, False), (0.2434, 0.4057, True),
            (0.3212, 0.5353, True)]
    jobs = _ss_jobs()
    outcomes = [(_pulse_rows(low, "CLK=0"), [], 0), (_pulse_rows(high, "CLK=1"), [], 0)]
    if reverse:
        jobs, outcomes = jobs[::-1], outcomes[::-1]
    added = knee_points(jobs, outcomes, SS)
    assert {job.level for job, _ in added} == {0, 1}
    for _, points in added:
        assert [round(point * 1e9, 4) for point in points] == [0.0489, 0.1267, 0.2045]


def test_no_points_where_the_steps_are_short_or_floored():
    jobs = _ss_jobs()
    short = [(0.01, 0.3, False), (0.04, 0.31, False), (0.07, 0.32, False)]
    floored = [(0.01, 0.0167, True), (0.0878, 0.1463, True)]
    for values in (short, floored):
        outcomes = [(_pulse_rows(values, "CLK=0"), [], 0), (_pulse_rows(values, "CLK=1"), [], 0)]
        assert knee_points(jobs, outcomes, SS) == []
