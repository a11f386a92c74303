from pathlib import Path

import pytest

from strecov import study
from strecov.study import StudyError

CASE = Path(__file__).parent / "cases" / "conventions" / "rows.csv"
TT = "tt_025C_1v80"
DFRTP = "sky130_fd_sc_hd__dfrtp_1"


@pytest.fixture(scope="module")
def rows():
    return study.read(CASE)


def test_medians_by_hand(rows):
    # recovery at three kit points is 2%, 4% and 30% off under pushout: median 4%
    # and 50% off at every point under pass-fail
    found = study.figures(rows, study.TODAY, TT)
    assert found[(DFRTP, "recovery")].figure.median == pytest.approx(4.0, abs=1e-3)
    assert found[(DFRTP, "recovery")].figure.judged == 3
    assert study.figures(rows, study.TODAY, TT, "pass_fail")[(DFRTP, "recovery")].figure.median == pytest.approx(
        50.0, abs=1e-3)
    # the clock pulse is 5% off at 0.01 ns, and the 0.5 ns point is floored on both sides
    pulse = found[(DFRTP, "clock_pulse")].figure
    assert (pulse.median, pulse.judged, pulse.floored) == (pytest.approx(5.0, abs=1e-3), 1, 1)


def test_a_candidate_takes_its_own_rows_and_the_kit_state(rows):
    # Q=0 is 0.150 and Q=1 0.300 against the kit's 0.1544055
    worse = study.figures(rows, study.candidate("pulse_both"), TT)[(DFRTP, "clock_pulse")]
    fall = study.figures(rows, study.candidate("pulse_both_kit_fall"), TT)[(DFRTP, "clock_pulse")]
    assert worse.figure.median == pytest.approx((0.3 - 0.1544055) / 0.1544055 * 100, abs=1e-3)
    assert fall.figure.median == pytest.approx((0.1544055 - 0.15) / 0.1544055 * 100, abs=1e-3)
    # classes it does not touch keep the figures from before
    assert study.figures(rows, study.candidate("pulse_both"), TT)[(DFRTP, "recovery")].figure.median == \
        pytest.approx(4.0, abs=1e-3)


def test_a_failed_point_is_a_failure_not_a_zero(rows):
    found = study.figures(rows, study.candidate("reference_far"), TT)[(DFRTP, "recovery")]
    assert found.failed == 1 and not found.complete
    assert study._median(found) == "1 failed"
    fixed, broken = study.verdicts(rows, study.candidate("reference_far"), [TT])
    assert (DFRTP, "recovery") in broken


@pytest.mark.parametrize("limit, fixed", [(4.5, True), (6.0, False), (2.5, False)])
def test_adoption_around_the_limit(rows, limit, fixed):
    # pulse_both_kit_fall brings the clock pulse from 5% to 2.85%; recovery stays at 4%
    found, broken = study.verdicts(rows, study.candidate("pulse_both_kit_fall"), [TT], limit)
    assert ((DFRTP, "clock_pulse") in found) is fixed
    assert not broken


def test_a_class_pushed_over_is_broken(rows):
    # pulse_both compares at the worse state, 94% off, where the clock pulse met 10% before
    fixed, broken = study.verdicts(rows, study.candidate("pulse_both"), [TT])
    assert broken == [(DFRTP, "clock_pulse")] and not fixed


def test_missing_or_garbled_rows_fail(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        study.read(tmp_path / "none.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(CASE.read_text().replace("-0.2332872", "-0.23e2x", 1))
    with pytest.raises(StudyError, match="line 2"):
        study.read(garbled)
    short = tmp_path / "short.csv"
    short.write_text("candidate,cell\nbefore,x\n")
    with pytest.raises(StudyError, match="columns"):
        study.read(short)
    with pytest.raises(StudyError, match="no candidate"):
        study.candidate("sideways")


def test_rows_without_the_conventions_before_fail(rows):
    with pytest.raises(StudyError, match="before"):
        study.figures([row for row in rows if row["candidate"] != "before"], study.TODAY, TT)


def test_every_candidate_is_named_once():
    names = [entry.name for entry in study.CANDIDATES]
    assert len(names) == len(set(names))
    assert set(study.ADOPTED_NAMES) <= set(names)


@pytest.mark.parametrize("after, broken", [(9.9, False), (10.1, True)])
def test_a_class_met_at_one_corner_and_pushed_over_there_is_broken(monkeypatch, after, broken):
    key = (DFRTP, "async_pulse")
    table = {("before", "tt"): 4.9, ("before", "ff"): 72.9, ("inactive", "tt"): after, ("inactive", "ff"): 13.1}

    def fake(rows, chosen, corner, criterion="pushout"):
        from strecov.kitgate import Figure
        return {key: study.Result(Figure(table[(chosen.name, corner)], 1, 0), 0)}

    monkeypatch.setattr(study, "figures", fake)
    chosen = study.Candidate("inactive", "", ("async_pulse",))
    fixed, found = study.verdicts([], chosen, ["tt", "ff"])
    assert (found == [key]) is broken and not fixed


def test_the_adopted_candidates_make_the_written_conventions():
    from strecov.characterise import conventions
    rules = study.before(TT, DFRTP)
    for name in study.ADOPTED_NAMES:
        rules = study.candidate(name).change(TT, DFRTP, rules)
    assert rules == conventions(TT, DFRTP)
    assert study.before(TT, DFRTP) != conventions(TT, DFRTP)


def test_a_failure_counts_against_its_own_criterion_only(rows):
    # the case holds a failed triangular point of the clock pulse, which neither figure uses
    assert any(row["criterion"] == "triangular" and row["note"].startswith("failed") for row in rows)
    for criterion in ("pushout", "pass_fail"):
        assert study.figures(rows, study.TODAY, TT, criterion)[(DFRTP, "clock_pulse")].failed == 0
    assert study.figures(rows, study.candidate("reference_far"), TT)[(DFRTP, "recovery")].failed == 1
