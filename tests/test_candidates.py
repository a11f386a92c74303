import os
import re
import subprocess
from dataclasses import replace

import pytest

from conftest import DFRTP, DLRTN
from strecov import netlists
from strecov.arcs import CONSTRAINT_LOAD
from strecov.characterise import Job, job_order, conventions, run_jobs
from test_direct import Wave

pytestmark = pytest.mark.spice

TT = "tt_025C_1v80"
VDD = 1.8
EDGE = 9e-9
STOP = 14e-9
FAST = 1e-11
DFRTP_4 = "sky130_fd_sc_hd__dfrtp_4"
DFBBN = "sky130_fd_sc_hd__dfbbn_2"
SDFRTN = "sky130_fd_sc_hd__sdfrtn_1"
DFRTP_4_FIFTH = 0.0533548e-12
# bisection resolution 0.5 ps, so a margin of 3 ps (pass-fail) or 2 ps (pushout) lies outside it
MARGIN = {"pass_fail": 3e-12, "pushout": 2e-12}


def _copy(name, cell, sources, levels, load):
    """one instance of cell with its own sources; every output loaded and measured"""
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
            lines += [f"c{node} {node} 0 {load:.6e}",
                      f".meas tran final_{node} find v({node}) at={STOP - 1e-11:.6e}",
                      f".meas tran rise_{node} when v({node})={VDD / 2} rise=last",
                      f".meas tran fall_{node} when v({node})={VDD / 2} fall=last"]
        ports.append(node)
    return lines + [f"x_{name} {' '.join(ports)} {cell}"]


def _recovery(name, cell, clock, pin, offset, levels, load=CONSTRAINT_LOAD, clock_slew=0.5e-9):
    rising = clock == "CLK"
    sources = {clock: Wave(0 if rising else 1).ramp(EDGE, clock_slew, 1 if rising else 0),
               pin: Wave(0).ramp(EDGE - offset, FAST, 1)}
    return _copy(name, cell, sources, levels, load)


def _latch(name, offset, opening=False, data_lead=None):
    """dlrtn_1 with RESET_B released offset before the GATE_N edge (closing, or opening)"""
    gate = Wave(1).ramp(EDGE, 0.5e-9, 0) if opening else Wave(0).ramp(EDGE, 0.5e-9, 1)
    sources = {"GATE_N": gate, "RESET_B": Wave(0).ramp(EDGE - offset, FAST, 1)}
    levels = {"D": 1}
    if data_lead is not None:
        sources["D"] = Wave(0).ramp(EDGE - data_lead, FAST, 1)
    return _copy(name, DLRTN, sources, levels, CONSTRAINT_LOAD)


def _falling_pulse(name, width):
    """dfrtp_1 holding 1, then a CLK high pulse of width that must store 0"""
    reset = Wave(0).ramp(0.3e-9, FAST, 1)
    clock = Wave(0).pulse(2e-9, 2e-9, FAST, 1).pulse(EDGE, width, FAST, 1)
    data = Wave(1).ramp(6e-9, FAST, 0)
    return _copy(name, DFRTP, {"CLK": clock, "RESET_B": reset, "D": data}, {}, CONSTRAINT_LOAD)


def _job(cell, kind, rules, first, second=None, stored=None, criterion="pass_fail", pin=None):
    cell_rules = conventions(TT, cell)
    return Job(cell=cell, corner=TT, netlist="extracted", kind=kind, pin=pin, level=1,
               index_1=(first,), index_2=() if second is None else (second,),
               conventions=replace(cell_rules, **rules), criteria=(criterion,), stored=stored)


CASES = {
    # name: (job, direct copy for an offset or width, output, sense, criterion, reference offset)
    "load_0p5f": (_job(DFRTP, "recovery", {"load": 0.5e-15}, 0.5e-9, 0.01e-9, criterion="pushout", pin="RESET_B"),
                  lambda name, value: _recovery(name, DFRTP, "CLK", "RESET_B", value, {"D": 1}, 0.5e-15),
                  "q", "rise", "pushout", 2.5e-9),
    "load_own_fifth": (_job(DFRTP_4, "recovery", {"load": DFRTP_4_FIFTH}, 0.5e-9, 0.01e-9, criterion="pushout",
                            pin="RESET_B"),
                       lambda name, value: _recovery(name, DFRTP_4, "CLK", "RESET_B", value, {"D": 1},
                                                     DFRTP_4_FIFTH),
                       "q", "rise", "pushout", 2.5e-9),
    "reference_far": (_job(DFRTP, "recovery", {"reference_share": 3.0}, 0.5e-9, 0.01e-9, criterion="pushout",
                           pin="RESET_B"),
                      lambda name, value: _recovery(name, DFRTP, "CLK", "RESET_B", value, {"D": 1}),
                      "q", "rise", "pushout", 7.5e-9),
    "observe_q_n": (_job(DFBBN, "recovery", {"observed": "Q_N"}, 0.5e-9, 0.01e-9, criterion="pushout",
                         pin="RESET_B"),
                    lambda name, value: _recovery(name, DFBBN, "CLK_N", "RESET_B", value, {"D": 1, "SET_B": 1}),
                    "q_n", "fall", "pushout", 2.5e-9),
    "scan_capture": (_job(SDFRTN, "recovery", {"capture": "scan"}, 0.5e-9, 0.01e-9, pin="RESET_B"),
                     lambda name, value: _recovery(name, SDFRTN, "CLK_N", "RESET_B", value,
                                                   {"D": 0, "SCE": 1, "SCD": 1}),
                     "q", "rise", "pass_fail", None),
    "latch_opening_edge": (_job(DLRTN, "recovery", {"latch_edge": "opening"}, 0.5e-9, 0.01e-9,
                                criterion="pushout", pin="RESET_B"),
                           lambda name, value: _latch(name, value, opening=True),
                           "q", "rise", "pushout", 2.5e-9),
    "latch_data_edge": (_job(DLRTN, "recovery", {"latch_data_lead": 0.5e-9}, 0.5e-9, 0.01e-9, pin="RESET_B"),
                        lambda name, value: _latch(name, value, data_lead=0.5e-9),
                        "q", "rise", "pass_fail", None),
    "pulse_both": (_job(DFRTP, "clock_pulse", {"pulse_outputs": "both"}, 0.01e-9, stored=0, pin="CLK"),
                   lambda name, value: _falling_pulse(name, value),
                   "q", "fall", "pass_fail", None),
}


@pytest.fixture(scope="module")
def measured(extracted, tmp_path_factory):
    """each candidate's value at its point from the characteriser, and the direct deck around it"""
    jobs = [replace(job, netlist_folder=str(extracted)) for job, *_ in CASES.values()]
    # the same point timed on Q, which the Q_N candidate must differ from
    jobs.append(replace(CASES["observe_q_n"][0], conventions=conventions(TT, DFBBN), netlist_folder=str(extracted)))
    outcomes = dict(zip(sorted(jobs, key=job_order), run_jobs(jobs, 2, progress=lambda line: None,
                                                           run_root=tmp_path_factory.mktemp("run"))))
    values = {}
    for (name, (job, copy, output, sense, criterion, reference)), planned in zip(CASES.items(), jobs):
        rows, errors, _ = outcomes[planned]
        assert not errors and len(rows) == 1, (name, errors)
        values[name] = float(rows[0]["value"]) * 1e-9
    rows, errors, _ = outcomes[jobs[-1]]
    assert not errors and len(rows) == 1, errors
    values["observe_q"] = float(rows[0]["value"]) * 1e-9
    lines = []
    for name, (job, copy, output, sense, criterion, reference) in CASES.items():
        value, margin = values[name], MARGIN[criterion]
        # a constraint passes when the release comes earlier, a pulse when it is wider
        lines += copy(f"{name}_pass", value + margin) + copy(f"{name}_fail", value - margin)
        if reference is not None:
            lines += copy(f"{name}_reference", reference)
    folder = tmp_path_factory.mktemp("candidates")
    cells = (DFRTP, DFRTP_4, DFBBN, SDFRTN, DLRTN)
    deck = folder / "candidates.sp"
    deck.write_text("\n".join(
        ["* direct runs of the convention study's candidates",
         f'.lib "{os.environ["PDK_ROOT"]}/sky130A/libs.tech/combined/sky130.lib.spice" tt',
         *[f'.include "{extracted / (cell + ".spice")}"' for cell in cells],
         ".temp 25", f"vvdd vdd 0 {VDD}", "vvss vss 0 0"]
        + lines + [f".tran 10p {STOP:.6e} 0 10p", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=900, cwd=folder)
    assert done.returncode == 0, done.stderr[-2000:]
    found = {name: float(value) for name, value in
             re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.MULTILINE)}
    return values, found


def _passes(found, name, case, run, edge):
    job, _, output, sense, criterion, reference = case
    node = f"{output}_{name}_{run}"
    final = found[f"final_{node}"]
    expect = 1 if sense == "rise" else 0
    if abs(final - expect * VDD) > 0.1 * VDD:
        return False
    if criterion == "pass_fail":
        return True
    delay = found.get(f"{sense}_{node}")
    limit = 1.1 * (found[f"{sense}_{output}_{name}_reference"] - edge(reference))
    return delay is not None and delay - edge(run) <= limit


@pytest.mark.parametrize("name", list(CASES))
def test_candidate_against_a_direct_run(measured, name):
    values, found = measured
    case = CASES[name]
    value = values[name]
    opening_latch = name == "latch_opening_edge"

    def edge(run):
        # a closing latch is timed from the release, everything else from the clock edge
        if name == "latch_data_edge" or (case[0].cell == DLRTN and not opening_latch):
            offset = {"pass": value + MARGIN[case[4]], "fail": value - MARGIN[case[4]]}.get(run, run)
            return EDGE - offset
        return EDGE

    assert _passes(found, name, case, "pass", edge), (name, value, {k: v for k, v in found.items() if name in k})
    assert not _passes(found, name, case, "fail", edge), (name, value, {k: v for k, v in found.items() if name in k})


def test_q_n_is_timed_apart_from_q(measured):
    values, _ = measured
    assert abs(values["observe_q_n"] - values["observe_q"]) > MARGIN["pushout"], values
