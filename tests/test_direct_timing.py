import csv
import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import DFRTP, DLRTN, OTHERS

pytestmark = pytest.mark.spice

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "reports/data/tt_025C_1v80"
PREFIX = "sky130_fd_sc_hd__"
VDD = 1.8
CONSTRAINT_LOAD = 0.0248204e-12
FAST = 1e-11
# RESET_B is released, a clock pulse stores a 1, the side inputs move, and the timed edge comes at EDGE
RELEASE = 0.2e-9
CAPTURE = (0.7e-9, 1.5e-9)
SIDE = 2.2e-9
EDGE = 3.2e-9
STOP = 4.8e-9
STEP = 5e-12
# the pushout reference leads by a full swing of the largest slew of the tables (1.5 ns)
WIDE = 1.5e-9 / 0.6
MARGINS = {"pass_fail": 3e-12, "pushout": 2e-12}
SUPPLIES = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd"}
OUTPUTS = ("Q", "Q_N")


def _rows(cell, **wanted):
    with open(DATA / f"{cell}.csv", newline="") as stream:
        found = [row for row in csv.DictReader(stream)
                 if all(row[column] == value for column, value in wanted.items())]
    if not found:
        raise AssertionError(f"{cell}: no row with {wanted}")
    return found


def _only(cell, **wanted):
    found = _rows(cell, **wanted)
    assert len(found) == 1, f"{cell}: {len(found)} rows with {wanted}"
    return found[0]


def _slowest(cell, related, table):
    """the row of the slowest side state at the middle slew and load of a written delay table"""
    found = _rows(cell, arc="delay", related_pin=related, table=table, criterion="thresholds")
    slews = sorted({row["index_1"] for row in found}, key=float)
    loads = sorted({row["index_2"] for row in found}, key=float)
    point = (slews[len(slews) // 2], loads[len(loads) // 2])
    return max((row for row in found if (row["index_1"], row["index_2"]) == point),
               key=lambda row: float(row["value"]))


def _side(text):
    """input levels and the stored state of a side column such as 'D=1 RESET_B=1 IQ=0'"""
    levels = {pin: int(level) for pin, level in (item.split("=") for item in text.split())}
    return levels, levels.pop("IQ")


class Source:
    """a PWL input whose edges are straight ramps over slew/0.6, centred on their 50% point"""

    def __init__(self, level):
        self.level = level
        self.points = [(0.0, level * VDD)]

    def to(self, level, middle, slew=FAST):
        if level != self.level:
            half = slew / 0.6 / 2
            self.points += [(middle - half, self.level * VDD), (middle + half, level * VDD)]
            self.level = level
        return self

    def __str__(self):
        return "pwl(" + " ".join(f"{time:.6e} {value:.4f}" for time, value in self.points) + ")"


def _ports(extracted, cell):
    text = (extracted / f"{PREFIX}{cell}.spice").read_text()
    header = re.search(rf"^\.subckt\s+{PREFIX}{cell}\s+(.+)$", text, re.MULTILINE | re.IGNORECASE)
    assert header, f"no .subckt line for {cell} in the extracted netlist"
    return header.group(1).split()


def _copy(name, cell, ports, sources, loads):
    """one instance with its own sources and output loads; outputs without a load are left open"""
    lines, nodes = [], []
    for port in ports:
        if port in SUPPLIES:
            nodes.append(SUPPLIES[port])
            continue
        node = f"{name}_{port.lower()}"
        nodes.append(node)
        if port in sources:
            lines.append(f"v{node} {node} 0 {sources[port]}")
        elif port in OUTPUTS:
            if loads.get(port):
                lines.append(f"c{node} {node} 0 {loads[port]:.6e}")
        else:
            raise AssertionError(f"{cell} {port} is neither driven nor an output")
    lines.append(f"x{name} {' '.join(nodes)} {PREFIX}{cell}")
    return lines


def _meas(name, output="Q"):
    node = f"{name}_{output.lower()}"
    return [f".meas tran {node}_final find v({node}) at={STOP - 1e-11:.6e}",
            f".meas tran {node}_top max v({node}) from={SIDE:.6e} to={STOP:.6e}",
            f".meas tran {node}_bottom min v({node}) from={SIDE:.6e} to={STOP:.6e}",
            f".meas tran {node}_rise when v({node})={VDD / 2} rise=last",
            f".meas tran {node}_fall when v({node})={VDD / 2} fall=last"]


# delay arcs

def _delay(name, cell, ports, related, row):
    """the side state of a delay row set up and held, then the related pin moved at EDGE

    RESET_B is asserted at the start, so the stored state is 0 until a clock
    pulse with D at 1 stores 1. The open latch follows D from the start.
    """
    levels, stored = _side(row["side"])
    rises = row["table"] == "cell_rise"
    slew, load = float(row["index_1"]) * 1e-9, float(row["index_2"]) * 1e-12
    clocked = related != "D"
    if clocked:
        before = 1 if related == "CLK_N" else 0
    else:
        before = 0 if rises else 1
        assert stored == before and levels["GATE_N"] == 0
    assert levels["RESET_B"] == 1
    start = dict(levels, **{related: before})
    if clocked:
        start.update(D=stored, SCE=0, SCD=stored)
        start = {pin: level for pin, level in start.items() if pin in levels or pin == related}
    sources = {pin: Source(level) for pin, level in start.items()}
    sources["RESET_B"] = Source(0).to(1, RELEASE)
    if clocked and stored:
        sources[related].to(1 - before, CAPTURE[0]).to(before, CAPTURE[1])
    for pin, level in levels.items():
        sources[pin].to(level, SIDE)
    sources[related].to(1 - before, EDGE, slew)

    node = f"{name}_q"
    sense = "rise" if rises else "fall"
    begin = EDGE - slew / 0.6 / 2
    lines = _copy(name, cell, ports, sources, {"Q": load})
    lines += [f".meas tran {name}_final find v({node}) at={STOP - 1e-11:.6e}"]
    for label, share in (("middle", 0.5), ("low", 0.2), ("high", 0.8)):
        lines.append(f".meas tran {name}_{label} when v({node})={share * VDD:.4f} {sense}=1 td={begin:.6e}")
    return lines


def _delay_result(found, name, rises):
    want = VDD if rises else 0.0
    final = found[f"{name}_final"]
    assert abs(final - want) <= 0.1 * VDD, f"{name}: Q ends at {final:.3f} V"
    for label in ("middle", "low", "high"):
        assert f"{name}_{label}" in found, f"{name}: Q does not cross its {label} threshold"
    transition = found[f"{name}_high"] - found[f"{name}_low"]
    return found[f"{name}_middle"] - EDGE, transition if rises else -transition


# constraints

def _setup(name, ports, lead, clock_slew, data_slew):
    """dfrtp_1 cleared, then D rising LEAD before the clock edge at EDGE"""
    sources = {"CLK": Source(0).to(1, EDGE, clock_slew),
               "D": Source(0).to(1, EDGE - lead, data_slew),
               "RESET_B": Source(0).to(1, RELEASE)}
    return (_copy(name, "dfrtp_1", ports, sources, {"Q": CONSTRAINT_LOAD}) + _meas(name))


def _releases(name, ports, first, last, lead, first_slew, last_slew):
    """dfbbn_2 with both asynchronous pins asserted from the start, FIRST released LEAD before LAST at EDGE

    Some internal nodes float while both pins are asserted, so the state is
    taken from the operating point, where they have settled. A state entered
    by a transient a few ns before the releases times differently.
    """
    sources = {"CLK_N": Source(1), "D": Source(0),
               first: Source(0).to(1, EDGE - lead, first_slew),
               last: Source(0).to(1, EDGE, last_slew)}
    loads = {"Q": CONSTRAINT_LOAD, "Q_N": CONSTRAINT_LOAD}
    return _copy(name, "dfbbn_2", ports, sources, loads) + _meas(name) + _meas(name, "Q_N")


def _ends(found, name, q, outputs=("Q",)):
    """every output within a tenth of the supply of its state when Q is q"""
    wants = {"Q": q, "Q_N": 1 - q}
    return all(abs(found[f"{name}_{output.lower()}_final"] - wants[output] * VDD) <= 0.1 * VDD
               for output in outputs)


def _still(found, name, rail, share):
    excursion = max(abs(found[f"{name}_q_top"] - rail), abs(found[f"{name}_q_bottom"] - rail))
    return excursion < share * VDD


def _delayed(found, name, sense, edge, reference, reference_edge):
    delay = found.get(f"{name}_q_{sense}")
    if delay is None:
        return False
    return delay - edge <= 1.1 * (found[f"{reference}_q_{sense}"] - reference_edge)


def _judge(found, case):
    """the criterion's own rule for one direct run"""
    name, kind, criterion, lead = case["name"], case["kind"], case["criterion"], case["lead"]
    if kind == "setup":
        if not _ends(found, name, 1):
            return False
        return criterion == "pass_fail" or _delayed(found, name, "rise", EDGE, "setup_reference", EDGE)
    if kind == "reset_first":
        # Q stays at the preset state, so pushout is an excursion limit
        share = 0.5 if criterion == "pass_fail" else 0.1
        return _ends(found, name, 1, OUTPUTS) and _still(found, name, VDD, share)
    if not _ends(found, name, 0, OUTPUTS):
        return False
    # Q falls on the release of SET_B, so its delay is taken from that release
    return criterion == "pass_fail" or _delayed(found, name, "fall", EDGE - lead, "set_first_reference",
                                                EDGE - WIDE)


@pytest.fixture(scope="module")
def direct(extracted, tmp_path_factory):
    ports = {cell: _ports(extracted, cell) for cell in ("dfrtp_1", "sdfrtn_1", "dlrtn_1", "dfbbn_2")}
    lines = []

    delays = {}
    for cell, related in (("dfrtp_1", "CLK"), ("sdfrtn_1", "CLK_N"), ("dlrtn_1", "D")):
        for table in ("cell_rise", "cell_fall"):
            row = _slowest(cell, related, table)
            transition = _only(cell, arc="delay", related_pin=related, side=row["side"], index_1=row["index_1"],
                               index_2=row["index_2"], criterion="thresholds",
                               table=table.replace("cell_", "") + "_transition")
            name = f"{cell}_{table}"
            delays[name] = (row, transition)
            lines += _delay(name, cell, ports[cell], related, row)

    constraints = []
    setup = {criterion: _only("dfrtp_1", arc="setup", timing_type="setup_rising", pin="D", related_pin="CLK",
                              table="rise_constraint", index_1="0.01", index_2="0.5", criterion=criterion)
             for criterion in MARGINS}
    lines += _setup("setup_reference", ports["dfrtp_1"], WIDE, 0.01e-9, 0.5e-9)
    for criterion, margin in MARGINS.items():
        value = float(setup[criterion]["value"]) * 1e-9
        for suffix, lead, expect in (("early", value + margin, True), ("late", value - margin, False)):
            name = f"setup_{criterion}_{suffix}"
            lines += _setup(name, ports["dfrtp_1"], lead, 0.01e-9, 0.5e-9)
            constraints.append(dict(name=name, kind="setup", criterion=criterion, lead=lead, value=value,
                                    expect=expect))

    # RESET_B released first leaves the preset in force, SET_B released first lets the clear pull Q low
    lines += _releases("set_first_reference", ports["dfbbn_2"], "SET_B", "RESET_B", WIDE, 0.5e-9, 0.01e-9)
    for kind, pin, related, slews in (("reset_first", "RESET_B", "SET_B", ("0.5", "0.01")),
                                      ("set_first", "SET_B", "RESET_B", ("0.01", "0.5"))):
        first_slew, last_slew = float(slews[1]) * 1e-9, float(slews[0]) * 1e-9
        for criterion, margin in MARGINS.items():
            row = _only("dfbbn_2", arc="non_seq_setup", timing_type="non_seq_setup_rising", pin=pin,
                        related_pin=related, table="rise_constraint", index_1=slews[0], index_2=slews[1],
                        criterion=criterion)
            value = float(row["value"]) * 1e-9
            for suffix, lead, expect in (("early", value + margin, True), ("late", value - margin, False)):
                name = f"{kind}_{criterion}_{suffix}"
                lines += _releases(name, ports["dfbbn_2"], pin, related, lead, first_slew, last_slew)
                constraints.append(dict(name=name, kind=kind, criterion=criterion, lead=lead, value=value,
                                        expect=expect))

    folder = tmp_path_factory.mktemp("direct_timing")
    deck = folder / "direct_timing.sp"
    deck.write_text("\n".join(
        ["* direct delay, setup and non-sequential runs at tt_025C_1v80",
         f'.lib "{os.environ["PDK_ROOT"]}/sky130A/libs.tech/combined/sky130.lib.spice" tt',
         *[f'.include "{extracted / (cell + ".spice")}"' for cell in (DFRTP, DLRTN, *OTHERS)],
         ".temp 25",
         f"vvdd vdd 0 {VDD}"]
        + lines + [f".tran {STEP / 2:.3e} {STOP:.6e} 0 {STEP:.3e}", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=900,
                          cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stderr[-2000:]
    found = {name: float(value) for name, value in
             re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.MULTILINE)}
    return delays, constraints, found


def _tolerance(value):
    return max(0.05 * abs(value), 2e-12)


@pytest.mark.parametrize("name", ["dfrtp_1_cell_rise", "dfrtp_1_cell_fall", "sdfrtn_1_cell_rise",
                                  "sdfrtn_1_cell_fall", "dlrtn_1_cell_rise", "dlrtn_1_cell_fall"])
def test_delay_against_a_direct_run(direct, name):
    delays, _, found = direct
    row, transition_row = delays[name]
    delay, transition = _delay_result(found, name, name.endswith("rise"))
    for written, measured in ((row, delay), (transition_row, transition)):
        value = float(written["value"]) * 1e-9
        assert abs(measured - value) <= _tolerance(value), (
            f"{name} {written['table']} ({written['side']}) at {written['index_1']} ns, {written['index_2']} pF: "
            f"table {value * 1e12:.2f} ps, direct {measured * 1e12:.2f} ps")


@pytest.mark.parametrize("cell", ["dfrtp_1", "sdfrtn_1", "dlrtn_1"])
def test_rise_and_fall_tell_apart(direct, cell):
    delays, _, _ = direct
    rises, falls = delays[f"{cell}_cell_rise"], delays[f"{cell}_cell_fall"]
    for rise, fall in zip(rises, falls):
        assert (rise["index_1"], rise["index_2"]) == (fall["index_1"], fall["index_2"])
        values = [float(row["value"]) * 1e-9 for row in (rise, fall)]
        assert abs(values[0] - values[1]) > max(_tolerance(value) for value in values), (rise["table"], values)


def test_references_work(direct):
    _, _, found = direct
    assert _ends(found, "setup_reference", 1)
    assert 0.1e-9 < found["setup_reference_q_rise"] - EDGE < 1e-9
    assert _ends(found, "set_first_reference", 0, OUTPUTS)
    assert 0.05e-9 < found["set_first_reference_q_fall"] - (EDGE - WIDE) < 1e-9


# a listed miss (signoff/pending, project:miss:dfbbn_2/non-seq-history): the internal nodes of dfbbn_2 float
# while both asynchronous pins are asserted, so the table, which releases them 1.5 ns after asserting them,
# lies 4 to 9 ps from a run that starts from the operating point with both asserted
HISTORY = pytest.mark.xfail(strict=True, reason="dfbbn_2's non-sequential limits depend on how long both pins "
                                                "were asserted (project:miss:dfbbn_2/non-seq-history)")


@pytest.mark.parametrize("kind", ["setup", pytest.param("reset_first", marks=HISTORY),
                                  pytest.param("set_first", marks=HISTORY)])
def test_constraint_against_direct_runs(direct, kind):
    _, constraints, found = direct
    mine = [case for case in constraints if case["kind"] == kind]
    assert len(mine) == 4
    for case in mine:
        assert _judge(found, case) == case["expect"], (
            case, {key: value for key, value in found.items() if key.startswith(case["name"])})


# the delay gate's direct runs against a deck of this file's own

def _clear_in_state(name, ports, side, slew, load, hold):
    """dfrtp_4 storing 1 with CLK and D moved to a side state, then RESET_B falling; (lines, edge, stop)

    The RESET_B ramp starts HOLD after the side inputs have moved. With CLK high and the slowest
    ramps Q's fall transition depends on it (at 1.394 ns and 1.05 fF: 66.3 ps after 0.5 ns, 67.4 ps
    after 3 ns, 68.1 ps after 6 ns, 68.8 ps after 12 ns), so the deck holds the state as the
    characteriser's bench does.
    """
    levels, stored = _side(side)
    assert stored == 1
    edge = SIDE + hold + slew / 0.6 / 2
    stop = edge + slew / 0.6 / 2 + 2e-9
    sources = {"CLK": Source(0).to(1, CAPTURE[0]).to(0, CAPTURE[1]), "D": Source(1), "RESET_B": Source(1)}
    for pin, level in levels.items():
        sources[pin].to(level, SIDE)
    sources["RESET_B"].to(0, edge, slew)
    node = f"{name}_q"
    begin = edge - slew / 0.6 / 2
    lines = _copy(name, "dfrtp_4", ports, sources, {"Q": load})
    lines += [f".meas tran {name}_final find v({node}) at={stop - 1e-11:.6e}"]
    for label, share in (("middle", 0.5), ("low", 0.2), ("high", 0.8)):
        lines.append(f".meas tran {name}_{label} when v({node})={share * VDD:.4f} fall=1 td={begin:.6e}")
    return lines, edge, stop


def test_delay_gate_against_a_direct_run(extracted, tmp_path):
    from strecov import delaygate
    from strecov.characterise import conventions

    # the middle of the gate's last slew and first load interval of dfrtp_4's clear arc with CLK high
    entries = delaygate.run(["dfrtp_4"], "tt_025C_1v80", ROOT / "lib", tmp_path / "gate", subset=True, workers=2)
    ours = [entry for entry in entries if entry.side == "CLK=1 D=1 IQ=1"]
    slowest_ramp, lightest = max(entry.slew for entry in ours), min(entry.load for entry in ours)
    figures = {entry.table: entry for entry in ours if (entry.slew, entry.load) == (slowest_ramp, lightest)}
    assert sorted(figures) == ["cell_fall", "fall_transition"]
    slew, load = figures["cell_fall"].slew * 1e-9, figures["cell_fall"].load * 1e-12

    rules = conventions("tt_025C_1v80", "sky130_fd_sc_hd__dfrtp_4")
    lines, edge, stop = _clear_in_state("clear", _ports(extracted, "dfrtp_4"), "CLK=1 D=1 IQ=1", slew, load,
                                        rules.settle + rules.unit)
    deck = tmp_path / "clear.sp"
    deck.write_text("\n".join(
        ["* dfrtp_4 RESET_B to Q with CLK high, at the middle of the last slew and first load interval",
         f'.lib "{os.environ["PDK_ROOT"]}/sky130A/libs.tech/combined/sky130.lib.spice" tt',
         f'.include "{extracted / "sky130_fd_sc_hd__dfrtp_4.spice"}"', ".temp 25", f"vvdd vdd 0 {VDD}"]
        + lines + [f".tran {STEP / 5:.3e} {stop:.6e} 0 {STEP / 5:.3e}", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300,
                          cwd=tmp_path, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stderr[-2000:]
    found = {name: float(value) for name, value in
             re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.MULTILINE)}
    assert abs(found["clear_final"]) <= 0.1 * VDD, f"Q ends at {found['clear_final']:.3f} V"
    delay, transition = found["clear_middle"] - edge, found["clear_low"] - found["clear_high"]
    # a halved or doubled figure, or the other edge, would be far outside 2% or 1 ps
    for table, measured in (("cell_fall", delay), ("fall_transition", transition)):
        gate = figures[table].direct * 1e-9
        assert abs(measured - gate) <= max(0.02 * gate, 1e-12), (
            f"{table}: gate {gate * 1e12:.2f} ps, deck {measured * 1e12:.2f} ps")
