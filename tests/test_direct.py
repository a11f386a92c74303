import csv
import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import DFRTP, DLRTN, OTHERS
from strecov.arcs import CONSTRAINT_LOAD

pytestmark = pytest.mark.spice

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
STOP = 8e-9
EDGE = 3e-9
WIDE = 2.5e-9


def _value(pin, timing_type, table, index_1, index_2, criterion, cell="dfrtp_1", side=None):
    """the value of a point in one side state, or the written one (the worse state), and that state"""
    with open(ROOT / f"reports/data/tt_025C_1v80/{cell}.csv", newline="") as stream:
        found = [row for row in csv.DictReader(stream)
                 if (row["pin"], row["timing_type"], row["table"], row["index_1"], row["index_2"],
                     row["criterion"]) == (pin, timing_type, table, index_1, index_2, criterion)]
    if side is not None:
        found = [row for row in found if row["side"] == side]
    if not found:
        raise AssertionError(f"no {timing_type} {table} {criterion} row at {index_1} {index_2} {side or ''}")
    worst = max(found, key=lambda row: float(row["value"]))
    return float(worst["value"]) * 1e-9, worst["side"]


class Wave:
    """a PWL source written out here, apart from the bench code"""

    def __init__(self, level):
        self.points = [(0.0, level * VDD)]

    def ramp(self, middle, slew, to_level):
        # a 20-80% slew is 60% of the full swing
        full = slew / 0.6
        start = self.points[-1][1]
        self.points += [(middle - full / 2, start), (middle + full / 2, to_level * VDD)]
        return self

    def pulse(self, middle, width, slew, level):
        full = slew / 0.6
        start = self.points[-1][1]
        if width >= full:
            return self.ramp(middle, slew, level).ramp(middle + width, slew, 1 - level)
        peak = start + (level * VDD - start) * (0.5 + width / (2 * full))
        self.points += [(middle - full / 2, start), (middle + width / 2, peak),
                        (middle + width + full / 2, start)]
        return self

    def __str__(self):
        return "pwl(" + " ".join(f"{time:.6e} {value:.4f}" for time, value in self.points) + ")"


def _copy(name, clock, reset, cell=DFRTP):
    ports = {DFRTP: f"clk_{name} d rst_{name}", DLRTN: f"d clk_{name} rst_{name}"}[cell]
    return [f"vclk_{name} clk_{name} 0 {clock}", f"vrst_{name} rst_{name} 0 {reset}",
            f"x_{name} {ports} vss vss vdd vdd q_{name} {cell}",
            f"cq_{name} q_{name} 0 {CONSTRAINT_LOAD:.6e}",
            f".meas tran final_{name} find v(q_{name}) at={STOP - 1e-11:.6e}",
            f".meas tran high_{name} max v(q_{name})",
            f".meas tran rise_{name} when v(q_{name})={VDD / 2} rise=last",
            f".meas tran fall_{name} when v(q_{name})={VDD / 2} fall=last"]


def _release(name, cell, clock, pin, offset, levels):
    """a recovery run of any flop: the release of pin comes offset before the closing clock edge"""
    from strecov import netlists
    closing_high = clock == "CLK"
    sources = {clock: Wave(0 if closing_high else 1).ramp(EDGE, 1e-11, 1 if closing_high else 0),
               pin: Wave(0).ramp(EDGE - offset, 1e-11, 1)}
    lines, ports = [], []
    for port in netlists.load(cell, "plain").ports:
        node = f"{port.lower()}_{name}"
        if port in sources:
            lines.append(f"v{node} {node} 0 {sources[port]}")
        elif port in levels:
            lines.append(f"v{node} {node} 0 {levels[port] * VDD}")
        elif port in ("VGND", "VNB"):
            node = "vss"
        elif port in ("VPWR", "VPB"):
            node = "vdd"
        else:
            lines.append(f"c{node} {node} 0 {CONSTRAINT_LOAD:.6e}")
        ports.append(node)
    lines += [f"x_{name} {' '.join(ports)} {cell}",
              f".meas tran final_{name} find v(q_{name}) at={STOP - 1e-11:.6e}",
              f".meas tran high_{name} max v(q_{name})"]
    return lines


def _latch_recovery(name, offset):
    # GATE_N low is open; it closes on its rising edge
    return _copy(name, Wave(0).ramp(EDGE, 0.5e-9, 1), Wave(0).ramp(EDGE - offset, 1e-11, 1), DLRTN)


def _latch_pulse(name, width):
    return _copy(name, Wave(1).pulse(EDGE, width, 1e-11, 0), Wave(0).ramp(0.3e-9, 1e-11, 1), DLRTN)


def _recovery(name, offset, clock_slew, reset_slew):
    return _copy(name, Wave(0).ramp(EDGE, clock_slew, 1), Wave(0).ramp(EDGE - offset, reset_slew, 1))


def _removal(name, offset, clock_slew, reset_slew):
    return _copy(name, Wave(0).ramp(EDGE, clock_slew, 1), Wave(0).ramp(EDGE + offset, reset_slew, 1))


def _clock_pulse(name, width, slew):
    return _copy(name, Wave(0).pulse(EDGE, width, slew, 1), Wave(0).ramp(0.3e-9, 1e-11, 1))


def _reset_pulse(name, width, slew):
    reset = Wave(0).ramp(0.3e-9, 1e-11, 1).pulse(EDGE + 1e-9, width, slew, 0)
    return _copy(name, Wave(0).ramp(1.5e-9, 1e-11, 1), reset)


@pytest.fixture(scope="module")
def direct(extracted, tmp_path_factory):
    cases = {}
    lines = []

    def add(name, copy_lines, criterion, value, expect, reference=None, edge=EDGE):
        lines.extend(copy_lines)
        cases[name] = (criterion, value, expect, reference, edge)

    recovery = {c: _value("RESET_B", "recovery_rising", "rise_constraint", "0.5", "0.01", c)[0] for c in ("pass_fail", "pushout")}
    removal = {c: _value("RESET_B", "removal_rising", "rise_constraint", "0.01", "0.5", c)[0] for c in ("pass_fail", "pushout")}
    # the direct clock pulses store 1, so they are compared with the state where Q rises
    high = {c: _value("CLK", "min_pulse_width", "rise_constraint", "0.01", "", c, side="Q=1")[0]
            for c in ("pass_fail", "pushout")}
    triangle, _ = _value("CLK", "min_pulse_width", "rise_constraint", "0.5", "", "triangular", side="Q=1")
    reset, side = _value("RESET_B", "min_pulse_width", "fall_constraint", "0.01", "", "pass_fail")
    assert side == "CLK=1"

    lines += _recovery("recovery_reference", WIDE, 0.5e-9, 1e-11)
    lines += _clock_pulse("high_reference", 1e-11 / 0.6 + WIDE, 1e-11)
    for criterion, margin in (("pass_fail", 3e-12), ("pushout", 2e-12)):
        add(f"recovery_{criterion}_early", _recovery(f"recovery_{criterion}_early", recovery[criterion] + margin, 0.5e-9, 1e-11),
            criterion, recovery[criterion], True, "recovery_reference")
        add(f"recovery_{criterion}_late", _recovery(f"recovery_{criterion}_late", recovery[criterion] - margin, 0.5e-9, 1e-11),
            criterion, recovery[criterion], False, "recovery_reference")
        add(f"removal_{criterion}_late", _removal(f"removal_{criterion}_late", removal[criterion] + margin, 1e-11, 0.5e-9),
            f"removal_{criterion}", removal[criterion], True)
        add(f"removal_{criterion}_early", _removal(f"removal_{criterion}_early", removal[criterion] - margin, 1e-11, 0.5e-9),
            f"removal_{criterion}", removal[criterion], False)
        add(f"high_{criterion}_wide", _clock_pulse(f"high_{criterion}_wide", high[criterion] + margin, 1e-11),
            criterion, high[criterion], True, "high_reference")
        add(f"high_{criterion}_short", _clock_pulse(f"high_{criterion}_short", high[criterion] - margin, 1e-11),
            criterion, high[criterion], False, "high_reference")
    add("triangle_wide", _clock_pulse("triangle_wide", triangle + 3e-12, 0.5e-9), "pass_fail", triangle, True)
    add("triangle_short", _clock_pulse("triangle_short", triangle - 3e-12, 0.5e-9), "pass_fail", triangle, False)
    latch = {c: _value("RESET_B", "recovery_rising", "rise_constraint", "0.5", "0.01", c, "dlrtn_1")[0]
             for c in ("pass_fail", "pushout")}
    gate, _ = _value("GATE_N", "min_pulse_width", "fall_constraint", "0.01", "", "pass_fail", "dlrtn_1", side="Q=1")
    lines.extend(_latch_recovery("latch_reference", WIDE))
    for criterion, margin in (("pass_fail", 3e-12), ("pushout", 2e-12)):
        for suffix, offset, expect in (("early", margin, True), ("late", -margin, False)):
            name = f"latch_{criterion}_{suffix}"
            add(name, _latch_recovery(name, latch[criterion] + offset), f"latch_{criterion}",
                latch[criterion], expect, "latch_reference", EDGE - latch[criterion] - offset)
    add("gate_wide", _latch_pulse("gate_wide", gate + 3e-12), "pass_fail", gate, True)
    add("gate_short", _latch_pulse("gate_short", gate - 3e-12), "pass_fail", gate, False)
    # a falling clock, a preset, a scan mux and two asynchronous pins, each at one point
    for cell, clock, pin, levels in (
            ("dfbbn_2", "CLK_N", "RESET_B", {"D": 1, "SET_B": 1}),
            ("dfbbn_2", "CLK_N", "SET_B", {"D": 0, "RESET_B": 1}),
            ("dfstp_2", "CLK", "SET_B", {"D": 0}),
            ("sdfrtn_1", "CLK_N", "RESET_B", {"D": 1, "SCE": 0, "SCD": 0})):
        value, _ = _value(pin, f"recovery_{'rising' if clock == 'CLK' else 'falling'}", "rise_constraint",
                          "0.01", "0.01", "pass_fail", cell)
        for suffix, offset, expect in (("early", 3e-12, True), ("late", -3e-12, False)):
            name = f"cells_{cell}_{pin.lower()}_{suffix}"
            add(name, _release(name, f"sky130_fd_sc_hd__{cell}", clock, pin, value + offset, levels),
                f"ends_{levels['D']}", value, expect)
    add("reset_wide", _reset_pulse("reset_wide", reset + 3e-12, 1e-11), "reset", reset, True)
    add("reset_short", _reset_pulse("reset_short", reset - 3e-12, 1e-11), "reset", reset, False)

    folder = tmp_path_factory.mktemp("direct")
    deck = folder / "direct.sp"
    deck.write_text("\n".join(
        [f"* direct constraint runs of {DFRTP}",
         f'.lib "{os.environ["PDK_ROOT"]}/sky130A/libs.tech/combined/sky130.lib.spice" tt',
         *[f'.include "{extracted / (cell + ".spice")}"' for cell in (DFRTP, DLRTN, *OTHERS)],
         ".temp 25",
         f"vvdd vdd 0 {VDD}", "vvss vss 0 0", f"vd d 0 {VDD}"]
        + lines + [f".tran 10p {STOP:.6e} 0 10p", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=900,
                          cwd=folder)
    assert done.returncode == 0, done.stderr[-2000:]
    found = {name: float(value) for name, value in
             re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.MULTILINE)}
    return cases, found


def _judge(name, case, found):
    criterion, _, _, reference, edge = case
    final, high = found[f"final_{name}"], found[f"high_{name}"]
    if criterion.startswith("removal"):
        limit = 0.5 if criterion == "removal_pass_fail" else 0.1
        return high < limit * VDD and final < 0.1 * VDD
    if criterion.startswith("ends_"):
        return abs(final - int(criterion[-1]) * VDD) < 0.1 * VDD
    if criterion == "reset":
        return f"fall_{name}" in found and final < 0.1 * VDD
    works = final > 0.9 * VDD
    if criterion in ("pass_fail", "latch_pass_fail"):
        return works
    if criterion == "latch_pushout":
        # an open latch is timed from the release, against a release well inside the open phase
        limit = 1.1 * (found["rise_latch_reference"] - (EDGE - WIDE))
        delay = found.get(f"rise_{name}")
        return works and delay is not None and delay - edge <= limit
    delay = found.get(f"rise_{name}")
    limit = 1.1 * (found[f"rise_{reference}"] - edge)
    return works and delay is not None and delay - edge <= limit


def test_references_work(direct):
    _, found = direct
    for name in ("recovery_reference", "high_reference"):
        assert found[f"final_{name}"] > 0.9 * VDD
        assert 0.2e-9 < found[f"rise_{name}"] - EDGE < 1e-9
    assert found["final_latch_reference"] > 0.9 * VDD
    assert 0.05e-9 < found["rise_latch_reference"] - (EDGE - WIDE) < 1e-9


@pytest.mark.parametrize("kind", ["recovery", "removal", "high", "triangle", "reset", "latch", "gate", "cells"])
def test_table_value_against_a_direct_run(direct, kind):
    cases, found = direct
    mine = {name: case for name, case in cases.items() if name.startswith(kind + "_")}
    assert len(mine) >= 2
    for name, case in mine.items():
        assert _judge(name, case, found) == case[2], (name, case, {k: v for k, v in found.items() if name in k})
