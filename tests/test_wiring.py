import csv
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import DFRTP, DLRTN
from strecov import characterise, kitgate, pending, plain, report
from strecov.characterise import CharacteriseError, data_path

ROOT = Path(__file__).resolve().parent.parent
TT = "tt_025C_1v80"
FIGURES = {"dfrtp_1": {"recovery": (64.9, 56.8, 8.4), "removal": (28.4, 22.9, 4.1)},
           "dlrtn_1": {"clock_pulse": (20.6, 30.0, 91.3)}}
ROW = ("plain netlists miss the 25% goal: constraints median 40.7% against the kit; medians of plain, "
       "extracted without wiring and extracted: dfrtp_1 recovery 64.9, 56.8 and 8.4%, removal 28.4, 22.9 and "
       "4.1%; dlrtn_1 clock pulse 20.6, 30.0 and 91.3%")


def test_data_path_of_each_kind(tmp_path):
    assert data_path(TT, DFRTP, "extracted", tmp_path) == tmp_path / TT / "dfrtp_1.csv"
    assert data_path(TT, DFRTP, "plain", tmp_path) == tmp_path / "plain" / TT / "dfrtp_1.csv"
    assert data_path(TT, DFRTP, "unwired", tmp_path) == tmp_path / "unwired" / TT / "dfrtp_1.csv"
    with pytest.raises(CharacteriseError, match="unknown netlist kind"):
        data_path(TT, DFRTP, "nokit", tmp_path)


def test_study_plans_the_kit_points_alone():
    jobs = characterise.plan_jobs(DFRTP, TT, "unwired", refine=False)
    studied = [job for job in jobs if job.kind in characterise.STUDY_KINDS]
    recovery = next(job for job in studied if job.kind == "recovery")
    assert len(recovery.index_1) == len(recovery.index_2) == 3
    assert {job.kind for job in jobs} == {*characterise.STUDY_KINDS, "capacitance"}


# the report column

def _copy(source, target, scale):
    with open(source, newline="") as stream:
        rows = [row for row in csv.DictReader(stream) if row["arc"] in ("recovery", "removal", "min_pulse_width")]
    for row in rows:
        row["value"] = f"{float(row['value']) * scale:.6f}"
    characterise.write_rows(target, rows)


@pytest.fixture
def data(tmp_path):
    for cell in (DFRTP, DLRTN):
        path = data_path(TT, cell, "extracted", tmp_path)
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(data_path(TT, cell, "extracted"), path)
    return tmp_path


def _columns(lines, cell, arc_class):
    row = next(line for line in lines if line.startswith(f"| {cell} | {arc_class} |"))
    return [column.strip() for column in row.strip("|").split("|")]


@pytest.mark.parametrize("same", ["unwired", "plain"])
def test_unwired_median_lands_in_its_own_column(data, same):
    # one netlist repeats the extracted values, so its column repeats the extracted median; the other is off by 40%
    other = {"unwired": "plain", "plain": "unwired"}[same]
    for cell in (DFRTP, DLRTN):
        _copy(data_path(TT, cell, "extracted", data), data_path(TT, cell, same, data), 1.0)
        _copy(data_path(TT, cell, "extracted", data), data_path(TT, cell, other, data), 1.4)
    data_path(TT, DLRTN, "unwired", data).unlink()
    lines = report._gate_lines(TT, [DFRTP, DLRTN], data, has_plain=True)
    assert "| extracted without wiring median (%) |" in lines[3]
    place = {"plain": 5, "unwired": 6}
    for arc_class in ("recovery", "removal", "clock_pulse"):
        columns = _columns(lines, "dfrtp_1", arc_class)
        assert columns[place[same]] == columns[4]
        assert columns[place[other]] != columns[4]
        figure = kitgate.measured(TT, DFRTP, data, netlist=other)[arc_class]
        assert columns[place[other]] == f"{figure.median:.1f}"

    # the extracted pool holds setup and hold as well, the copies only recovery, removal and pulses
    columns = _columns(lines, "dfrtp_1", "all constraints")
    for netlist in (same, other):
        figure = kitgate.measured(TT, DFRTP, data, pooled=True, netlist=netlist)["all"]
        assert columns[place[netlist]] == f"{figure.median:.1f}"
    assert columns[place[same]] != columns[place[other]]
    assert _columns(lines, "dfrtp_1", "setup")[5:7] == ["not measured", "not measured"]
    assert _columns(lines, "dlrtn_1", "recovery")[6] == "not run"
    assert _columns(lines, "dlrtn_1", "all constraints")[6] == "not run"


def test_no_study_column_without_a_study(data):
    for cell in (DFRTP, DLRTN):
        _copy(data_path(TT, cell, "extracted", data), data_path(TT, cell, "plain", data), 1.4)
    lines = report._gate_lines(TT, [DFRTP, DLRTN], data, has_plain=True)
    assert "without wiring" not in "\n".join(lines)
    assert len(_columns(lines, "dfrtp_1", "recovery")) == 7


# the plain row of signoff/pending against the study

def test_row_with_the_measured_figures_passes():
    assert plain.study_phrase(FIGURES) in ROW
    assert plain.row_misses(ROW, 40.7, FIGURES) == []
    assert plain.row_misses(ROW, 40.66, FIGURES) == []


@pytest.mark.parametrize("cell, arc_class, medians", [
    ("dfrtp_1", "recovery", (64.9, 56.9, 8.4)),
    ("dfrtp_1", "removal", (22.9, 28.4, 4.1)),
    ("dlrtn_1", "clock_pulse", (20.6, 30.0, 91.4)),
])
def test_row_with_another_figure_fails(cell, arc_class, medians):
    figures = {name: dict(classes) for name, classes in FIGURES.items()}
    figures[cell][arc_class] = medians
    assert plain.row_misses(ROW, 40.7, figures) == [plain.study_phrase(figures)]


def test_row_with_another_signoff_figure_fails():
    assert plain.row_misses(ROW, 40.64, FIGURES) == ["constraints median 40.6%"]


def test_study_without_its_data_fails(data):
    with pytest.raises(SystemExit, match="cannot be read"):
        plain.study_figures(TT, data)


def test_study_without_a_class_fails(data):
    for cell in (DFRTP, DLRTN):
        for netlist in ("plain", "unwired"):
            _copy(data_path(TT, cell, "extracted", data), data_path(TT, cell, netlist, data), 1.2)
    assert list(plain.study_figures(TT, data)) == ["dfrtp_1", "dlrtn_1"]
    path = data_path(TT, DLRTN, "unwired", data)
    rows = [row for row in characterise.read_rows(path) if row["pin"] != "RESET_B" or row["arc"] != "min_pulse_width"]
    characterise.write_rows(path, rows)
    with pytest.raises(SystemExit, match="holds the classes"):
        plain.study_figures(TT, data)


def test_committed_row_quotes_the_committed_study():
    row = dict(pending.read()).get(f"strecov_plain:liberty:{TT}/present")
    assert row is not None
    figures = plain.study_figures(TT, ROOT / "reports/data")
    assert list(figures) == ["dfrtp_1", "dlrtn_1"]
    assert all(list(classes) == list(plain.STUDY_CLASSES) for classes in figures.values())
    assert plain.study_phrase(figures) in row


# one recovery and one removal point of dfrtp_1 against direct runs on a netlist written here

def _study_value(arc, index_1, index_2, criterion, folder):
    with open(data_path(TT, DFRTP, "unwired") if folder == "unwired" else data_path(TT, DFRTP, "extracted"),
              newline="") as stream:
        found = [row for row in csv.DictReader(stream)
                 if (row["arc"], row["index_1"], row["index_2"], row["criterion"]) == (arc, index_1, index_2, criterion)]
    assert len(found) == 1, found
    return float(found[0]["value"]) * 1e-9


@pytest.mark.spice
def test_unwired_values_against_direct_runs(extracted, tmp_path):
    from test_direct import EDGE, STOP, VDD, WIDE, _judge, _recovery, _removal
    lines, cases = list(_recovery("recovery_reference", WIDE, 0.5e-9, 1e-11)), {}
    for criterion, margin in (("pass_fail", 3e-12), ("pushout", 2e-12)):
        recovery = _study_value("recovery", "0.5", "0.01", criterion, "unwired")
        removal = _study_value("removal", "0.01", "0.5", criterion, "unwired")
        # the wiring moves both points by far more than the margin, so the extracted values would fail here
        assert abs(recovery - _study_value("recovery", "0.5", "0.01", criterion, "extracted")) > 20 * margin
        assert abs(removal - _study_value("removal", "0.01", "0.5", criterion, "extracted")) > 20 * margin
        for suffix, offset, expect in (("early", margin, True), ("late", -margin, False)):
            name = f"recovery_{criterion}_{suffix}"
            lines += _recovery(name, recovery + offset, 0.5e-9, 1e-11)
            cases[name] = (criterion, recovery, expect, "recovery_reference", EDGE)
        for suffix, offset, expect in (("late", margin, True), ("early", -margin, False)):
            name = f"removal_{criterion}_{suffix}"
            lines += _removal(name, removal + offset, 1e-11, 0.5e-9)
            cases[name] = (f"removal_{criterion}", removal, expect, None, EDGE)

    # the capacitor lines dropped by a filter of its own, apart from strecov/netlists.py
    netlist = tmp_path / "unwired.spice"
    netlist.write_text("\n".join(line for line in (extracted / f"{DFRTP}.spice").read_text().splitlines()
                                 if not line.lower().startswith("c")) + "\n")
    deck = tmp_path / "direct.sp"
    deck.write_text("\n".join(
        [f"* direct runs of {DFRTP} without its wiring capacitors",
         f'.lib "{os.environ["PDK_ROOT"]}/sky130A/libs.tech/combined/sky130.lib.spice" tt',
         f'.include "{netlist}"', ".temp 25", f"vvdd vdd 0 {VDD}", "vvss vss 0 0", f"vd d 0 {VDD}"]
        + lines + [f".tran 10p {STOP:.6e} 0 10p", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=900, cwd=tmp_path)
    assert done.returncode == 0, done.stderr[-2000:]
    found = {name: float(value) for name, value in
             re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.MULTILINE)}
    assert found["final_recovery_reference"] > 0.9 * VDD
    for name, case in cases.items():
        assert _judge(name, case, found) == case[2], (name, case, {k: v for k, v in found.items() if name in k})
