import csv

import pytest

from strecov import histograms
from strecov.cells import cell
from strecov.characterise import COLUMNS
from strecov.kitgate import GateError

TT = "tt_025C_1v80"
DFRTP = cell("dfrtp_1")


def _data(tmp_path, rows):
    folder = tmp_path / TT
    folder.mkdir(parents=True)
    with open(folder / "dfrtp_1.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        for arc, timing_type, pin, related, table, first, second, value, note in rows:
            writer.writerow({"cell": DFRTP.name, "corner": TT, "netlist": "extracted", "arc": arc,
                             "timing_type": timing_type, "pin": pin, "related_pin": related, "table": table,
                             "side": "", "index_1": first, "index_2": second, "criterion": "pushout",
                             "value": value, "unit": "ns", "runs": 1, "note": note})
    return tmp_path


def test_errors_by_class_by_hand(tmp_path):
    # the kit gives recovery -0.2287129 at (0.01, 0.01), removal 0.3010723 there, the CLK high pulse
    # 0.1544055 at 0.01 ns and the floored 0.8333333 at 0.5 ns
    root = _data(tmp_path, [
        ("recovery", "recovery_rising", "RESET_B", "CLK", "rise_constraint", 0.01, 0.01, -0.2287129 * 1.1, ""),
        ("removal", "removal_rising", "RESET_B", "CLK", "rise_constraint", 0.01, 0.01, 0.3010723 * 0.9, ""),
        ("min_pulse_width", "min_pulse_width", "CLK", "CLK", "rise_constraint", 0.01, "", 0.1544055 * 1.5, ""),
        ("min_pulse_width", "min_pulse_width", "CLK", "CLK", "rise_constraint", 0.5, "", 0.833333, "floored"),
        # a refined point between the kit's is not judged
        ("min_pulse_width", "min_pulse_width", "CLK", "CLK", "rise_constraint", 0.1, "", 0.5, "")])
    found = histograms.errors_by_class(TT, root, cells=[DFRTP])
    # signed: (own - kit) / |kit|, so a recovery more negative by 10% is -10%
    assert found["recovery"] == [pytest.approx(-10.0)]
    assert found["removal"] == [pytest.approx(-10.0)]
    assert found["clock_pulse"] == [pytest.approx(50.0)]
    assert found["async_pulse"] == []
    out = histograms.draw([("extracted", found)], tmp_path / "out.png", TT)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_or_empty_data_fails(tmp_path):
    with pytest.raises(GateError, match="missing"):
        histograms.errors_by_class(TT, tmp_path, cells=[DFRTP])
    root = _data(tmp_path, [("capacitance", "", "CLK", "", "rise_capacitance", "", "", 0.001, "")])
    with pytest.raises(GateError, match="no constraint"):
        histograms.errors_by_class(TT, root, cells=[DFRTP])
