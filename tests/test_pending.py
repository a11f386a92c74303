import re
import tomllib

import pytest

from strecov import kit, pending
from strecov.cells import CELLS
from strecov.pending import PendingError

LIB = pending.ROOT / "lib" / "tt_025C_1v80"
PLAIN = "strecov_plain:liberty:tt_025C_1v80/present"


@pytest.fixture(scope="module")
def rows():
    return pending.read()


def plain_reason(reason):
    return len(re.findall(r"[a-z]+", reason)) >= 2


def rows_naming(rows, *words):
    return [(key, reason) for key, reason in rows if all(word in key for word in words)]


# the project's list

def test_own_list_reads(rows):
    assert rows
    assert pending.main() == 0


def test_own_list_holds_no_accuracy_gate(rows):
    assert pending.accuracy_rows(rows) == []


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_unbuilt_cell_stands_on_the_list(rows, name):
    if (LIB / f"{CELLS[name].short}.lib").is_file():
        return
    found = rows_naming(rows, name)
    assert found, f"{name} has no Liberty under lib/ and no row in signoff/pending"
    assert all(plain_reason(reason) for _, reason in found)


def test_a_built_cell_exists():
    assert any((LIB / f"{cell.short}.lib").is_file() for cell in CELLS.values())


@pytest.mark.parametrize("corner", ["ss_n55C_1v60", "ff_125C_1v95"])
def test_added_corners_stand_on_the_list(rows, corner):
    assert corner in kit.ADDED_CORNERS
    found = rows_naming(rows, corner)
    assert found
    assert all(plain_reason(reason) for _, reason in found)


@pytest.mark.parametrize("fault", ["dfrtp_4", "dfbbn_2", "dfstp_2", "sampler"])
def test_each_fault_is_planted_or_listed(rows, fault):
    # a fault is a [[fault]] entry of a configuration, or stands on the list
    configuration = tomllib.loads((pending.ROOT / "signoff/strecov.toml").read_text())
    planted = [entry for entry in configuration.get("fault", []) if fault in entry["name"]]
    found = rows_naming(rows, "fault", fault)
    assert len(planted) + len(found) == 1
    for entry in planted:
        assert (pending.ROOT / entry["patch"]).read_text().lower().startswith("deliberate test bug")
    assert all(plain_reason(reason) for _, reason in found)


def test_plain_row_names_measured_median(rows):
    found = dict(rows).get(PLAIN)
    if found is not None:
        assert re.search(r"\d+(\.\d+)?%", found)


# synthetic lists

def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_comments_and_blank_lines_are_skipped(tmp_path):
    path = write(tmp_path, "# waived\n\n   \nproject:cell:x   not built yet  \n  # indented\n")
    assert pending.read(path) == [("project:cell:x", "not built yet")]
    assert pending.main(path) == 0


@pytest.mark.parametrize("key", [
    "strecov:goals:kit_median_error_tt_025C_1v80_constraints_pct",
    "strecov:reference",
    "strecov:goals",
    "strecov:reference:tt_025C_1v80",
    "project:tool:reference/ss_n55C_1v60",
    "strecov_extracted:arcs",
    "project:gate:kit",
    "project:accuracy:recovery",
    "project:mismatch:sigma",
])
def test_accuracy_row_fails(tmp_path, capsys, key):
    path = write(tmp_path, f"project:cell:x  not built\n{key}  missed by a little\n")
    assert pending.accuracy_rows(pending.read(path)) == [(key, "missed by a little")]
    assert pending.main(path) == 1
    assert key in capsys.readouterr().err


@pytest.mark.parametrize("key", ["project:unbuilt:arcs-doc", "project:reference-grids:x", "project:unbuilt:mismatch",
                                 "strecov:goalsetter"])
def test_near_accuracy_key_passes(tmp_path, key):
    path = write(tmp_path, f"{key}  not built\n")
    assert pending.accuracy_rows(pending.read(path)) == []
    assert pending.main(path) == 0


def test_missing_file(tmp_path):
    path = tmp_path / "pending"
    with pytest.raises(PendingError, match="missing"):
        pending.read(path)
    assert pending.main(path) == 2


@pytest.mark.parametrize("line", ["project:cell:x", "project:cell:x   "])
def test_row_without_reason(tmp_path, line):
    path = write(tmp_path, f"project:cell:y  not built\n{line}\n")
    with pytest.raises(PendingError, match="line 2"):
        pending.read(path)
    assert pending.main(path) == 2


@pytest.mark.parametrize("key", ["nocolon", "project::x", ":x", "project:"])
def test_unreadable_key(tmp_path, key):
    path = write(tmp_path, f"{key}  not built\n")
    with pytest.raises(PendingError, match="unreadable key"):
        pending.read(path)
    assert pending.main(path) == 2


def test_duplicate_key(tmp_path):
    path = write(tmp_path, "project:cell:x  not built\nproject:cell:y  later\nproject:cell:x  again\n")
    with pytest.raises(PendingError, match="project:cell:x"):
        pending.read(path)
    assert pending.main(path) == 2


def test_left_out_arcs_come_from_their_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text(
        "project:arc:sky130_fd_sc_hd__dlrtn_1/tt_025C_1v80/removal_rising  misses the kit\n"
        "project:arc:sky130_fd_sc_hd__dlrtn_1/tt_025C_1v80/recovery_rising  misses the kit\n"
        "project:arc:sky130_fd_sc_hd__dlrtn_1/ss_n40C_1v60/recovery_rising  misses the kit\n"
        "project:arc:sky130_fd_sc_hd__dfrtp_1/tt_025C_1v80/recovery_rising  misses the kit\n"
        "project:arc:sky130_fd_sc_hd__dlrtn_1/tt_025C_1v80/min_pulse_width/GATE_N  misses the kit\n")
    assert pending.left_out("sky130_fd_sc_hd__dlrtn_1", "tt_025C_1v80", path) == (
        "min_pulse_width/GATE_N", "recovery_rising", "removal_rising")
    assert pending.left_out("sky130_fd_sc_hd__dfrtp_4", "tt_025C_1v80", path) == ()


def test_a_cell_held_out_of_a_corner(tmp_path):
    path = tmp_path / "pending"
    path.write_text("strecov:liberty:sky130_fd_sc_hd__dlrtn_1/ff_100C_1v95/present  every class misses\n")
    assert pending.cell_absent("sky130_fd_sc_hd__dlrtn_1", "ff_100C_1v95", path)
    assert not pending.cell_absent("sky130_fd_sc_hd__dlrtn_1", "tt_025C_1v80", path)
    assert not pending.cell_absent("sky130_fd_sc_hd__dfrtp_1", "ff_100C_1v95", path)
