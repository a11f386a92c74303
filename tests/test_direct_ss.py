import csv
import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import DFRTP
from strecov.arcs import CONSTRAINT_LOAD

pytestmark = pytest.mark.spice

ROOT = Path(__file__).resolve().parent.parent
# ss_n55C_1v60 takes the index values of ss_n40C_1v60, so the point and the largest slew are the same
TEMPERATURES = {"ss_n40C_1v60": -40, "ss_n55C_1v60": -55}
VDD = 1.6
CLOCK_SLEW = 2.5e-9
RESET_SLEW = 0.01e-9
# the reference release is one full swing of the corner's largest slew (5 ns) before the edge
WIDE = 5e-9 / 0.6
EDGE = 12e-9
STOP = 22e-9


def _ramp(start_level, middle, slew):
    """a straight ramp to the other rail whose 50% point is at middle"""
    full = slew / 0.6
    first, last = start_level * VDD, (1 - start_level) * VDD
    return f"pwl(0 {first} {middle - full / 2:.6e} {first} {middle + full / 2:.6e} {last})"


def _value(corner, criterion):
    with open(ROOT / f"reports/data/{corner}/dfrtp_1.csv", newline="") as stream:
        for row in csv.DictReader(stream):
            if (row["pin"], row["timing_type"], row["index_1"], row["index_2"], row["criterion"]) == (
                    "RESET_B", "recovery_rising", "2.5", "0.01", criterion):
                return float(row["value"]) * 1e-9
    raise AssertionError(f"no recovery {criterion} row at (2.5, 0.01) in reports/data/{corner}")


def _copy(name, offset):
    return [f"vclk_{name} clk_{name} 0 {_ramp(0, EDGE, CLOCK_SLEW)}",
            f"vrst_{name} rst_{name} 0 {_ramp(0, EDGE - offset, RESET_SLEW)}",
            f"x_{name} clk_{name} d rst_{name} vss vss vdd vdd q_{name} {DFRTP}",
            f"cq_{name} q_{name} 0 {CONSTRAINT_LOAD:.6e}",
            f".meas tran final_{name} find v(q_{name}) at={STOP - 1e-11:.6e}",
            f".meas tran rise_{name} when v(q_{name})={VDD / 2} rise=last"]


@pytest.fixture(scope="module", params=sorted(TEMPERATURES))
def found(request, extracted, tmp_path_factory):
    corner = request.param
    values = {criterion: _value(corner, criterion) for criterion in ("pass_fail", "pushout")}
    lines = _copy("reference", WIDE)
    for criterion, margin in (("pass_fail", 3e-12), ("pushout", 2e-12)):
        lines += _copy(f"{criterion}_early", values[criterion] + margin)
        lines += _copy(f"{criterion}_late", values[criterion] - margin)
    folder = tmp_path_factory.mktemp(f"direct_{corner}")
    deck = folder / "direct_ss.sp"
    deck.write_text("\n".join(
        [f"* direct recovery runs of {DFRTP} at {corner}",
         f'.lib "{os.environ["PDK_ROOT"]}/sky130A/libs.tech/combined/sky130.lib.spice" ss',
         f'.include "{extracted / (DFRTP + ".spice")}"', f".temp {TEMPERATURES[corner]}",
         f"vvdd vdd 0 {VDD}", "vvss vss 0 0", f"vd d 0 {VDD}"]
        + lines + [f".tran 20p {STOP:.6e} 0 20p", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=900, cwd=folder)
    assert done.returncode == 0, done.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.MULTILINE)}


def _passes(found, name, criterion):
    if abs(found[f"final_{name}"] - VDD) > 0.1 * VDD:
        return False
    if criterion == "pass_fail":
        return True
    limit = 1.1 * (found["rise_reference"] - EDGE)
    return f"rise_{name}" in found and found[f"rise_{name}"] - EDGE <= limit


@pytest.mark.parametrize("criterion", ["pass_fail", "pushout"])
def test_recovery_point_at_ss_against_direct_runs(found, criterion):
    assert abs(found["final_reference"] - VDD) < 0.1 * VDD
    assert _passes(found, f"{criterion}_early", criterion)
    assert not _passes(found, f"{criterion}_late", criterion)
