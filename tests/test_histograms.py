from pathlib import Path

import pytest

from strecov import histograms, kit
from strecov.kitgate import GateError

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "lib"
DATA = ROOT / "reports/data"

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def test_errors_by_class_by_hand(tmp_path):
    path = tmp_path / "reference.tt_025C_1v80.csv"
    path.write_text(HEADER
                    + "sky130_fd_sc_hd__dfrtp_1,CLK-RESET_B,recovery_rising,rise_constraint,0 0,-110,-100\n"
                    + "sky130_fd_sc_hd__dfrtp_1,CLK-RESET_B,removal_rising,rise_constraint,0 0,90,100\n"
                    + "sky130_fd_sc_hd__dfrtp_1,CLK-CLK,min_pulse_width,rise_constraint,0,150,100\n"
                    + "sky130_fd_sc_hd__dfrtp_1,CLK-Q,rising_edge,cell_rise,0 0,300,280\n")
    found = histograms.errors_by_class(path, LIB, DATA)
    # signed: (own - kit) / |kit|
    assert found["recovery"] == [pytest.approx(-10.0)]
    assert found["removal"] == [pytest.approx(-10.0)]
    assert found["clock_pulse"] == [pytest.approx(50.0)]
    assert found["async_pulse"] == []
    out = histograms.draw([("extracted", path, LIB, DATA)], tmp_path / "out.png", "tt_025C_1v80")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_or_empty_reference_fails(tmp_path):
    with pytest.raises(GateError, match="missing"):
        histograms.errors_by_class(tmp_path / "reference.tt_025C_1v80.csv", LIB, DATA)
    path = tmp_path / "reference.tt_025C_1v80.csv"
    path.write_text(HEADER)
    with pytest.raises(GateError, match="no constraint entry"):
        histograms.errors_by_class(path, LIB, DATA)


def test_pulse_points_floored_on_both_sides_are_left_out(tmp_path):
    table = next(table for table in kit.tables_in(LIB / "tt_025C_1v80/dfrtp_1.lib", "sky130_fd_sc_hd__dfrtp_1")
                 if table.pin == "CLK" and table.table == "rise_constraint")
    floored = table.index_1.index(0.5)
    path = tmp_path / "reference.tt_025C_1v80.csv"
    path.write_text(HEADER
                    + "sky130_fd_sc_hd__dfrtp_1,CLK-CLK,min_pulse_width,rise_constraint,0,150,100\n"
                    + f"sky130_fd_sc_hd__dfrtp_1,CLK-CLK,min_pulse_width,rise_constraint,{floored},833.3333,833.3333\n")
    assert histograms.errors_by_class(path, LIB, DATA)["clock_pulse"] == [pytest.approx(50.0)]
