import importlib.util
import shutil
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "sta"
COMMITTED = ROOT / "lib/tt_025C_1v80"
LISTED = "project:sta:reset_sync/tt_025C_1v80"

_spec = importlib.util.spec_from_file_location("sta_reset_sync", ROOT / "sta/reset_sync.py")
reset_sync = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(reset_sync)


def _case(name):
    return (CASES / name).read_text()


def _replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def test_a_good_report_passes():
    paths, unconstrained, problems = reset_sync.check(_case("good.txt"))
    assert problems == []
    assert unconstrained == []
    assert Counter(path.kind for path in paths) == {"setup": 2, "hold": 2, "recovery": 1, "removal": 1}
    assert all(path.between_registers for path in paths)
    assert {path.end for path in paths if path.kind in ("recovery", "removal")} == {"_1_/RESET_B"}
    (cell,) = reset_sync.read_inventory(_case("good.txt"))
    assert (cell.name, cell.state) == ("sky130_fd_sc_hd__dfrtp_1", ("IQ", "IQ_N"))
    assert {"recovery", "removal", "setup", "hold"} <= cell.roles


def test_the_least_slack_is_picked_in_either_order():
    paths, _, _ = reset_sync.check(_case("good.txt"))
    rows = {(kind, route): (count, path.slack, path.end) for kind, route, count, path in reset_sync.worst(paths)}
    # the worse setup path comes last in the case, the worse hold path first
    assert rows[("setup", "register to register")] == (2, 7.9, "_5_/D")
    assert rows[("hold", "register to register")] == (2, 0.3, "_2_/D")


def test_a_warning_line_fails():
    _, _, problems = reset_sync.check(_case("warning.txt"))
    assert len(problems) == 1
    assert problems[0].startswith("STA output line 1: Warning 198:")


def test_an_unconstrained_endpoint_fails():
    _, unconstrained, problems = reset_sync.check(_case("unconstrained.txt"))
    assert unconstrained == ["held"]
    assert "1 unconstrained endpoint(s): held" in problems
    assert "STA output line 2: Warning: There is 1 unconstrained endpoint." in problems


def test_check_setup_must_list_as_many_endpoints_as_it_counts():
    text = _replaced(_case("unconstrained.txt"), "There is 1 unconstrained endpoint.",
                       "There are 2 unconstrained endpoints.")
    paths, _, problems = reset_sync.check(text)
    assert paths == []
    assert problems[-1] == "check_setup counts 2 unconstrained endpoints and lists 1"


def test_a_report_without_recovery_fails():
    _, _, problems = reset_sync.check(_case("no_recovery.txt"))
    assert problems == ["no recovery check was reported"]


def test_a_report_without_a_register_to_register_hold_path_fails():
    head, tail = _case("good.txt").split("### min")
    for start in ("_1_", "_3_"):
        tail = _replaced(tail, f"Startpoint: {start} (rising edge-triggered flip-flop clocked by clk)",
                           "Startpoint: serial_in (input port clocked by clk)")
    _, _, problems = reset_sync.check(head + "### min" + tail)
    assert problems == ["no register-to-register hold path was reported"]


def test_a_flop_without_its_removal_group_fails():
    _, _, problems = reset_sync.check(_case("no_removal.txt"))
    assert problems == ["no removal check was reported", "sky130_fd_sc_hd__dfrtp_1 lacks its removal group"]


@pytest.mark.parametrize("old, new, problem", [
    ("  arc CLK D setup\n", "  arc CLK D\n", "unparsed line of the inventory: arc CLK D"),
    ("state IQ,IQ_N\n", "state\n", "the inventory holds no flop or latch"),
    ("### inventory\ncell sky130_fd_sc_hd__dfrtp_1 file dfrtp_1.lib state IQ,IQ_N\n", "### inventory\n",
     "unparsed line of the inventory: arc CLK CLK width"),
])
def test_a_garbled_inventory_fails(old, new, problem):
    paths, _, problems = reset_sync.check(_replaced(_case("good.txt"), old, new))
    assert paths == []
    assert problems == [problem]


def test_a_missing_inventory_fails():
    head, tail = _case("good.txt").split("### inventory\n")
    paths, _, problems = reset_sync.check(head + tail[tail.index("### end"):])
    assert paths == []
    assert problems == ["the STA output is cut short or garbled: sections check_setup, max, min, end "
                        "where check_setup, max, min, inventory, end are expected"]


@pytest.mark.parametrize("name", ["empty.txt", "truncated.txt"])
def test_an_empty_or_cut_report_fails(name):
    paths, _, problems = reset_sync.check(_case(name))
    assert paths == []
    assert problems, name


def test_a_path_without_its_slack_fails():
    text = _replaced(_case("good.txt"), "   9.500   slack (MET)", "")
    paths, _, problems = reset_sync.check(text)
    assert paths == []
    assert problems == ["max path to _2_/D: 0 slack lines"]


def test_slack_just_below_zero_fails_and_zero_passes():
    good = _case("good.txt")
    _, _, problems = reset_sync.check(_replaced(good, "   0.300   slack (MET)", "  -0.001   slack (VIOLATED)"))
    assert problems == ["hold check at _2_/D is violated: slack -0.001 ns"]
    _, _, problems = reset_sync.check(_replaced(good, "   0.300   slack (MET)", "  -0.001   slack (MET)"))
    assert problems == ["hold check at _2_/D is violated: slack -0.001 ns"]
    _, _, problems = reset_sync.check(_replaced(good, "   0.300   slack (MET)", "   0.000   slack (MET)"))
    assert problems == []


def test_the_report_names_no_absolute_path():
    text = _case("good.txt")
    paths, _, problems = reset_sync.check(text)
    files = sorted(COMMITTED.glob("*.lib"))
    command = "STA_LIBRARIES=lib/tt_025C_1v80 STA_NETLIST=build/sta/reset_sync.v sta -no_init -no_splash -exit " \
              "sta/reset_sync.tcl"
    written = reset_sync.report(COMMITTED, files, command, "OpenSTA 3.1.0, Yosys 0.69+post", paths, problems, text)
    assert str(ROOT) not in written and "/tmp" not in written
    assert "| setup | register to register | 2 | 7.900 | _5_/D |" in written
    assert "| sky130_fd_sc_hd__dfrtp_1 | removal | present |" in written
    assert "| result | pass |" in written


def test_a_folder_without_liberty_fails(tmp_path):
    with pytest.raises(reset_sync.FlowError, match="no Liberty files"):
        reset_sync.flow(tmp_path, tmp_path / "build", tmp_path / "report.md")


def test_a_missing_tool_fails(tmp_path, monkeypatch, capsys):
    which = shutil.which
    monkeypatch.setattr(reset_sync.shutil, "which", lambda name: None if name == "sta" else which(name))
    code = reset_sync.main([str(COMMITTED), "--build", str(tmp_path / "build"), "--report", str(tmp_path / "r.md")])
    assert code == 1
    assert "sta is not on PATH" in capsys.readouterr().err


def test_the_committed_tt_library_fails_the_flow(tmp_path, capsys):
    for tool in ("yosys", "sta"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    report = tmp_path / "report.md"
    code = reset_sync.main([str(COMMITTED), "--build", str(tmp_path / "build"), "--report", str(report)])
    message = capsys.readouterr().err

    # the committed library times clock-to-Q and the reset checks, but its setup and hold tables are left out
    assert code == 1, message
    assert "unconstrained endpoint" not in message
    assert "no register-to-register setup path was reported" in message
    assert "no register-to-register hold path was reported" in message
    assert "no recovery check was reported" not in message
    assert "no removal check was reported" not in message
    assert "| result | fail |" in report.read_text()

    # and, as OpenSTA reads it, dfbbn_2 lacks the recovery and removal groups that miss the kit
    assert "sky130_fd_sc_hd__dfbbn_2 lacks its removal group" in message
    assert "sky130_fd_sc_hd__dfrtp_1 lacks its removal group" not in message
    assert "| sky130_fd_sc_hd__dfbbn_2 | removal | lacking |" in report.read_text()

    # and signoff/pending lists it, which makes the failure a listed miss
    code = reset_sync.main([str(COMMITTED), "--build", str(tmp_path / "build"), "--report", str(report),
                            "--pending", str(ROOT / "signoff/pending")])
    assert code == 0


def _pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return str(path)


def test_a_pass_while_listed_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(reset_sync, "flow", lambda libraries, build, report: [])
    listed = _pending(tmp_path, f"{LISTED}  the setup tables are left out\n")
    assert reset_sync.main([str(COMMITTED), "--pending", listed]) == 1
    assert "take the row off" in capsys.readouterr().err
    assert reset_sync.main([str(COMMITTED), "--pending", _pending(tmp_path, "project:other  a reason\n")]) == 0


def test_a_failure_not_listed_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(reset_sync, "flow", lambda libraries, build, report: ["no recovery check was reported"])
    assert reset_sync.main([str(COMMITTED), "--pending", _pending(tmp_path, "project:other  a reason\n")]) == 1
    listed = _pending(tmp_path, f"{LISTED}  the setup tables are left out\n")
    assert reset_sync.main([str(COMMITTED), "--pending", listed]) == 0


def test_a_missing_list_or_a_row_without_reason_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(reset_sync, "flow", lambda libraries, build, report: ["no recovery check was reported"])
    with pytest.raises(SystemExit):
        reset_sync.main([str(COMMITTED), "--pending", str(tmp_path / "absent")])
    with pytest.raises(SystemExit):
        reset_sync.main([str(COMMITTED), "--pending", _pending(tmp_path, f"{LISTED}\n")])
    with pytest.raises(SystemExit):
        reset_sync.main([str(COMMITTED), "--pending", _pending(tmp_path, f"{reset_sync.LISTED}  a reason\n")])


def test_a_row_of_another_corner_does_not_list_the_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(reset_sync, "flow", lambda libraries, build, report: ["no recovery check was reported"])
    other = _pending(tmp_path, f"{reset_sync.LISTED}/ss_n40C_1v60  the setup tables are left out\n")
    assert reset_sync.main([str(COMMITTED), "--pending", other]) == 1


@pytest.mark.parametrize("reason, code", [
    ("dfbbn_2 misses the kit", 1),
    ("sky130_fd_sc_hd__dfbbn_2 lacks removal", 1),
    ("sky130_fd_sc_hd__dfbbn_2 lacks recovery, removal and hold, sky130_fd_sc_hd__dfrtp_1 lacks removal", 1),
    ("sky130_fd_sc_hd__dfbbn_2 lacks recovery and removal, sky130_fd_sc_hd__dfrtp_1 lacks removal", 0),
])
def test_a_listed_row_must_name_exactly_the_lacking_groups(tmp_path, monkeypatch, capsys, reason, code):
    problems = ["sky130_fd_sc_hd__dfbbn_2 lacks its recovery group", "sky130_fd_sc_hd__dfbbn_2 lacks its removal group",
                "sky130_fd_sc_hd__dfrtp_1 lacks its removal group"]
    monkeypatch.setattr(reset_sync, "flow", lambda libraries, build, report: problems)
    assert reset_sync.main([str(COMMITTED), "--pending", _pending(tmp_path, f"{LISTED}  {reason}\n")]) == code
    if code:
        assert ("sky130_fd_sc_hd__dfbbn_2 lacks recovery and removal, sky130_fd_sc_hd__dfrtp_1 lacks removal"
                in capsys.readouterr().err)


def _timed(tmp_path, monkeypatch, names, code=0):
    """flow on a folder of committed tt files, mapped without Yosys and timed as good.txt; problems and latch"""
    for tool in ("yosys", "sta"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder = tmp_path / "tt_025C_1v80"
    folder.mkdir()
    for name in names:
        shutil.copy(COMMITTED / name, folder / name)
    mapped = {}

    def map_design(libraries, build, latch):
        mapped["latch"] = latch
        return build / "reset_sync.v"

    monkeypatch.setattr(reset_sync, "map_design", map_design)
    monkeypatch.setattr(reset_sync, "run_sta", lambda libraries, netlist, output: (code, _case("good.txt"), "sta"))
    return reset_sync.flow(folder, tmp_path / "build", tmp_path / "report.md"), mapped["latch"]


def test_a_failed_sta_run_fails(tmp_path, monkeypatch):
    problems, latch = _timed(tmp_path, monkeypatch, ["dfrtp_1.lib"], code=1)
    assert problems == ["sta exited with status 1"]
    assert latch is False


def test_the_inventory_must_hold_every_file_and_flop(tmp_path, monkeypatch):
    problems, latch = _timed(tmp_path, monkeypatch, ["dfrtp_1.lib", "dlrtn_1.lib"])
    assert problems == ["the inventory lists no cell of dlrtn_1.lib",
                        "sky130_fd_sc_hd__dlrtn_1 has a latch group but OpenSTA reads no state port on it"]
    assert latch is True


def test_the_liberty_text_gives_each_cell_its_storage():
    storage = reset_sync.liberty_storage(sorted(COMMITTED.glob("*.lib")))
    assert storage == {f"sky130_fd_sc_hd__{name}": "latch" if name == "dlrtn_1" else "ff"
                       for name in ("dfbbn_2", "dfrtp_1", "dfrtp_4", "dfstp_2", "dlrtn_1", "sdfrtn_1")}
