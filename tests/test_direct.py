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
VDD = 1.8
CLOCK_SLEW = 0.5e-9
RESET_SLEW = 0.01e-9
EDGE = 3e-9
MARGIN = {"pass_fail": 3e-12, "pushout": 2e-12}


def _table_value(criterion):
    with open(ROOT / "reports/data/tt_025C_1v80/dfrtp_1.csv", newline="") as stream:
        for row in csv.DictReader(stream):
            if (row["timing_type"], row["index_1"], row["index_2"], row["criterion"]) == (
                    "recovery_rising", "0.5", "0.01", criterion):
                return float(row["value"]) * 1e-9
    raise AssertionError(f"no recovery {criterion} row at CLK 0.5 ns, RESET_B 0.01 ns")


def _ramp(middle, slew, rising):
    # a 20-80% slew is 60% of the full swing
    full = slew / 0.6
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return f"0 {low} {middle - full / 2:.6e} {low} {middle + full / 2:.6e} {high}"


def _deck(netlist, releases):
    lines = [f"* direct recovery runs of {DFRTP}",
             f'.lib "{os.environ["PDK_ROOT"]}/sky130A/libs.tech/combined/sky130.lib.spice" tt',
             f'.include "{netlist}"', ".temp 25",
             f"vvdd vdd 0 {VDD}", "vvss vss 0 0", f"vd d 0 {VDD}"]
    for name, release in releases.items():
        lines += [f"vclk_{name} clk_{name} 0 pwl({_ramp(EDGE, CLOCK_SLEW, True)})",
                  f"vrst_{name} rst_{name} 0 pwl({_ramp(EDGE - release, RESET_SLEW, True)})",
                  f"x_{name} clk_{name} d rst_{name} vss vss vdd vdd q_{name} {DFRTP}",
                  f"cq_{name} q_{name} 0 {CONSTRAINT_LOAD:.6e}",
                  f".meas tran final_{name} find v(q_{name}) at={EDGE + 2e-9:.6e}",
                  f".meas tran rise_{name} when v(q_{name})={VDD / 2} rise=last"]
    lines += [f".tran 10p {EDGE + 2e-9:.6e} 0 10p", ".end"]
    return "\n".join(lines) + "\n"


def test_recovery_point_against_a_direct_run(extracted, tmp_path):
    values = {criterion: _table_value(criterion) for criterion in MARGIN}
    releases = {"reference": 2.5e-9}
    for criterion, value in values.items():
        releases[f"{criterion}_early"] = value + MARGIN[criterion]
        releases[f"{criterion}_late"] = value - MARGIN[criterion]
    deck = tmp_path / "direct.sp"
    deck.write_text(_deck(extracted / f"{DFRTP}.spice", releases))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=600,
                          cwd=tmp_path)
    assert done.returncode == 0, done.stderr[-2000:]
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.MULTILINE))

    def works(name):
        return float(found[f"final_{name}"]) > 0.9 * VDD

    def delay(name):
        return float(found[f"rise_{name}"]) - EDGE if f"rise_{name}" in found else None

    reference = delay("reference")
    assert works("reference") and 0.2e-9 < reference < 1e-9

    def passes(name, criterion):
        if criterion == "pass_fail":
            return works(name)
        return works(name) and delay(name) is not None and delay(name) <= 1.1 * reference

    # a release a little earlier than the table passes, a little later fails
    for criterion in MARGIN:
        assert passes(f"{criterion}_early", criterion), (criterion, values[criterion], found)
        assert not passes(f"{criterion}_late", criterion), (criterion, values[criterion], found)
