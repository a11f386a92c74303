import argparse
import csv
import json
import re
import resource
import shutil
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

from . import kit, kitgate
from .cells import CELLS
from .cells import cell as find_cell
from .characterise import COLUMNS, CharacteriseError, job_order, conventions, plan_jobs, run_jobs

ROOT = Path(__file__).resolve().parent.parent
STUDY_CORNERS = ("tt_025C_1v80", "ss_n40C_1v60", "ff_100C_1v95")
TEST_CORNERS = ("tt_100C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
KINDS = ("recovery", "removal", "clock_pulse", "async_pulse")
CLASS_OF_KIND = {"recovery": "recovery", "removal": "removal", "clock_pulse": "clock_pulse",
                 "async_pulse": "async_pulse"}
LIMIT = 10.0
FOLDER = ROOT / "build/conventions"
STUDY_COLUMNS = ("candidate",) + COLUMNS
FAILED_CRITERION = re.compile(r"^\S+ \S+ (pass_fail|pushout|triangular) at ")
# adopted candidates and the reason for each
ADOPTED_REASONS = {
    "pulse_both": "adopted as the written method, not as the kit's convention. The data a clock pulse stores is "
                  "a side state, and a table is written at the worse state of each point, so that the library is "
                  "never shorter than the cell needs. The kit gate compares at the worse state, because no "
                  "candidate found the state of the kit's tables",
}

# what the study found no convention for, in the words of the report
UNEXPLAINED = (
    "No candidate brings the recovery and removal of dfbbn_2 and dlrtn_1, the recovery of sdfrtn_1, the GATE_N "
    "pulse of dlrtn_1 or the RESET_B pulse of dfrtp_1 within the bound at tt_025C_1v80. At ss_n40C_1v60 and "
    "ff_100C_1v95 most classes miss under every candidate, the recovery of dfrtp_1 by 23% at ss among them. "
    "Each of the kit's three libraries sets sim_opt \"runlvl=5 accurate=1\" on its timing groups, options of "
    "another simulator, and names no device model, so the models behind its tables are not stated. The written "
    "library is characterised with libs.tech/combined, the models that signoff simulates with.",
)
ADOPTED_NAMES = tuple(ADOPTED_REASONS)


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Candidate:
    """one convention, applied alike to every point of every cell"""

    name: str
    about: str
    kinds: tuple
    change: object = None  # (corner, cell, Conventions) -> Conventions, or None where it does not apply
    states: dict = None  # the kit state by class, for tables measured at several side states

    def rules(self, corner_name, cell_name):
        """the conventions it measures with, or None where it measures as before the study"""
        base = before(corner_name, cell_name)
        if self.change is None:
            return None
        changed = self.change(corner_name, cell_name, base)
        return None if changed is None or changed == base else changed


# the conventions of the written library before the study, which every candidate changes
BEFORE = {"pulse_outputs": "away"}
BEFORE_STATES = {"async_pulse": "worse", "clock_pulse": "worse"}


def before(corner_name, cell_name):
    return replace(conventions(corner_name, cell_name), **BEFORE)


def _adopted(corner_name, cell_name, rules):
    return conventions(corner_name, cell_name)


def _own_fifth_load(corner_name, cell_name, rules):
    return replace(rules, load=kit.delay_loads(corner_name, cell_name)[4] * 1e-12)


def _both_outputs(corner_name, cell_name, rules):
    return replace(rules, pulse_outputs="both")


def _scan_capture(corner_name, cell_name, rules):
    return replace(rules, capture="scan") if "SCD" in find_cell(cell_name).inputs else None


def _latch(**changes):
    def change(corner_name, cell_name, rules):
        return replace(rules, **changes) if find_cell(cell_name).storage == "latch" else None
    return change


def _observe_complement(corner_name, cell_name, rules):
    return replace(rules, observed="Q_N") if "Q_N" in find_cell(cell_name).outputs else None


TODAY = Candidate("before", "the conventions of the written library before the study", KINDS, None,
                  states=BEFORE_STATES)
ADOPTED = Candidate("adopted", "the conventions adopted by the study, which the written library now follows",
                    KINDS, _adopted, states=kitgate.KIT_STATE)
CANDIDATES = (
    TODAY,
    ADOPTED,
    Candidate("load_0p5f", "every output loaded with 0.5 fF instead of 0.0248204 pF", KINDS,
              lambda corner, cell, rules: replace(rules, load=0.5e-15)),
    Candidate("load_own_fifth", "every output loaded with the fifth load of the cell's own delay-table axis",
              KINDS, _own_fifth_load),
    Candidate("reference_far", "the pushout reference three largest full swings away instead of one",
              ("recovery", "clock_pulse", "async_pulse"),
              lambda corner, cell, rules: replace(rules, reference_share=3.0)),
    Candidate("observe_q_n", "Q_N observed and timed where the cell has it (dfbbn_2)", KINDS, _observe_complement),
    Candidate("async_clock_inactive", "an asynchronous pulse compared with the clock at its inactive level "
              "(CLK low, CLK_N high)", ("async_pulse",), states={"async_pulse": "inactive"}),
    Candidate("async_clock_active", "an asynchronous pulse compared with the clock at its active level",
              ("async_pulse",), states={"async_pulse": "active"}),
    Candidate("scan_capture", "a release captured through the scan input (SCE = 1, D at the asynchronous "
              "state) where the cell has one (sdfrtn_1)", ("recovery", "removal"), _scan_capture),
    Candidate("latch_opening_edge", "the latch's recovery taken against its opening edge, timed gate to Q",
              ("recovery",), _latch(latch_edge="opening")),
    Candidate("latch_data_edge", "the latch's D moving to the captured state 0.5 ns before the closing edge, "
              "rather than held", ("recovery", "removal"), _latch(latch_data_lead=0.5e-9)),
    Candidate("pulse_both", "a clock pulse measured storing each state, Q rising and Q falling, and compared "
              "at the worse", ("clock_pulse",), _both_outputs),
    Candidate("pulse_both_kit_fall", "a clock pulse measured storing each state and compared where Q falls",
              ("clock_pulse",), _both_outputs, states={"clock_pulse": "fall"}),
    Candidate("pulse_both_kit_rise", "a clock pulse measured storing each state and compared where Q rises",
              ("clock_pulse",), _both_outputs, states={"clock_pulse": "rise"}),
)


def candidate(name):
    for found in CANDIDATES:
        if found.name == name:
            return found
    raise StudyError(f"no candidate {name}; the study knows {', '.join(found.name for found in CANDIDATES)}")


def _jobs(chosen, corner_name, cell_name, folder):
    """the jobs a candidate runs at the kit's points of one cell"""
    if chosen.name == TODAY.name:
        rules = before(corner_name, cell_name)
        kinds = KINDS
    else:
        rules = chosen.rules(corner_name, cell_name)
        if rules is None:
            return []
        kinds = chosen.kinds
    return [job for job in plan_jobs(cell_name, corner_name, "extracted", str(folder), refine=False, rules=rules)
            if job.kind in kinds]


def run(corner_name, chosen, cells, workers, folder=FOLDER, progress=print):
    """measure every candidate at one corner; rows with a failed point carry no value and say why"""
    from . import netlists
    corner = kit.corner(corner_name)
    extracted = ROOT / "build/extracted"
    netlists.extract([find_cell(name).name for name in cells], extracted)
    planned = []
    for entry in chosen:
        for name in cells:
            planned += [(entry.name, job) for job in _jobs(entry, corner.name, find_cell(name).name, extracted)]
    jobs = sorted({job for _, job in planned}, key=job_order)
    # a cache of the study's own, emptied first, so that the cost it reports is that of every run
    cache = folder / "cache" / corner.name
    shutil.rmtree(cache, ignore_errors=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    outcomes = dict(zip(jobs, run_jobs(jobs, workers, progress, run_root=folder / "run", cache_folder=cache)))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    rows = []
    for name, job in planned:
        found, errors, _ = outcomes[job]
        rows += [{"candidate": name, **row} for row in found]
        for error in errors:
            # measure_table names the criterion that failed; a failed reference fails them all
            named = FAILED_CRITERION.match(error)
            rows.append({"candidate": name, "cell": job.cell, "corner": job.corner, "netlist": job.netlist,
                         "arc": job.kind, "timing_type": "", "pin": job.pin, "related_pin": "", "table": "",
                         "side": f"level={job.level}", "index_1": "", "index_2": "",
                         "criterion": named.group(1) if named else "", "value": "", "unit": "ns", "runs": "",
                         "note": f"failed: {error}"})
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{corner.name}.csv"
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=STUDY_COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    return path, seconds / 60, (time.monotonic() - start) / 60


def read(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing; run the study first")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = set(STUDY_COLUMNS) - set(reader.fieldnames or ())
        if missing:
            raise StudyError(f"{path} lacks the columns {sorted(missing)}")
        rows = list(reader)
    if not rows:
        raise StudyError(f"{path} holds no row")
    for number, row in enumerate(rows, start=2):
        if row["note"].startswith("failed"):
            continue
        try:
            float(row["value"])
        except ValueError:
            raise StudyError(f"{path} line {number}: unreadable value {row['value']!r}") from None
    return rows


@dataclass(frozen=True)
class Result:
    figure: kitgate.Figure
    failed: int

    @property
    def complete(self):
        return self.failed == 0 and self.figure.median is not None


def figures(rows, chosen, corner_name, criterion="pushout"):
    """(cell, class) -> Result of a candidate at one corner, with the rows from before where it changes nothing

    A failed point makes its class incomplete, never a zero.
    """
    by_candidate = {}
    for row in rows:
        if row["corner"] == corner_name:
            by_candidate.setdefault((row["candidate"], row["cell"]), []).append(row)
    found = {}
    for cell_name in sorted({row["cell"] for row in rows if row["corner"] == corner_name}):
        today = by_candidate.get((TODAY.name, cell_name), [])
        own = by_candidate.get((chosen.name, cell_name), []) if chosen.name != TODAY.name else today
        if not today:
            raise StudyError(f"no rows of the conventions before the study for {cell_name} at {corner_name}")
        for kind in KINDS:
            kind_rows = [row for row in own if _kind(row) == kind] if kind in chosen.kinds else []
            if not kind_rows:
                kind_rows = [row for row in today if _kind(row) == kind]
            failed = sum(1 for row in kind_rows if row["note"].startswith("failed")
                         and row["criterion"] in ("", criterion))
            measured = [row for row in kind_rows if not row["note"].startswith("failed")]
            if not kind_rows:
                continue
            rules = chosen.states if kind in chosen.kinds else TODAY.states
            class_figures = kitgate.figures_of(measured, corner_name, cell_name, criterion, rules=rules) \
                if measured else {}
            figure = class_figures.get(CLASS_OF_KIND[kind], kitgate.Figure(None, 0, 0))
            found[(cell_name, CLASS_OF_KIND[kind])] = Result(figure, failed)
    return found


def _kind(row):
    if row["note"].startswith("failed"):
        return row["arc"]
    if row["arc"] in ("recovery", "removal"):
        return row["arc"]
    if row["arc"] == "min_pulse_width":
        return "clock_pulse" if row["pin"] == find_cell(row["cell"]).clock else "async_pulse"
    return None


def verdicts(rows, chosen, corners, limit=LIMIT):
    """classes a candidate brings within the limit at every corner, and classes it pushes over anywhere

    A class is pushed over where it met the limit at a corner before the study
    and misses it there with the candidate.
    """
    today = {corner: figures(rows, TODAY, corner) for corner in corners}
    own = {corner: figures(rows, chosen, corner) for corner in corners}

    def meets(found, corner, key):
        result = found[corner][key]
        return result.complete and result.figure.median <= limit

    keys = sorted(set.intersection(*(set(found) for found in today.values())))
    fixed = [key for key in keys if not all(meets(today, corner, key) for corner in corners)
             and all(meets(own, corner, key) for corner in corners)]
    broken = [key for key in keys if any(meets(today, corner, key) and not meets(own, corner, key)
                                         for corner in corners)]
    return fixed, broken


def _median(result):
    if result.failed:
        return f"{result.failed} failed"
    if result.figure.median is None:
        return "no judged point"
    return f"{result.figure.median:.1f}"


def report_lines(rows, corners, cost, adopted=()):
    commands = sorted({found[2] for found in cost.values()})
    lines = [f"# Conventions of the kit's constraint tables", "",
             f"Generated by `strecov convention-study --report-only` (strecov/study.py) from the runs of "
             f"{', '.join(f'`{command}`' for command in commands)}. Each candidate convention is applied to every "
             "constraint table of the six cells, on their extracted netlists, at the kit's own points "
             f"({', '.join(corners)}), and compared with the kit's tables by the rule of the kit gate "
             "(strecov/kitgate.py). A class keeps the figures of the conventions before the study where a "
             "candidate changes nothing in it. A failed point makes its class incomplete and is counted, never "
             "taken as a zero. Figures are median errors in percent, pushout criterion first and pass-fail "
             f"second; the bound is {LIMIT:g}%. A candidate is adopted only where it brings a class within the "
             "bound at all three corners and pushes no class that met it over.",
             "", "## Cost", "", "| corner | core-minutes | minutes |", "|---|---|---|"]
    for corner, (spent, wall, _) in cost.items():
        lines.append(f"| {corner} | {spent:.1f} | {wall:.1f} |")
    lines += ["", "## Summary", "",
              "| candidate | what it changes | classes it brings within the bound at every corner | "
              "classes it pushes over | adopted |", "|---|---|---|---|---|"]
    run_names = {row["candidate"] for row in rows}
    shown_candidates = [entry for entry in CANDIDATES
                        if entry.name in run_names or (entry.states and entry.change is None)]
    for entry in shown_candidates:
        if entry.name in (TODAY.name, ADOPTED.name):
            continue
        fixed, broken = verdicts(rows, entry, corners)
        shown = lambda keys: ", ".join(f"{find_cell(cell).short} {name}" for cell, name in keys) or "none"
        lines.append(f"| {entry.name} | {entry.about} | {shown(fixed)} | {shown(broken)} | "
                     f"{'yes, see below' if entry.name in adopted else 'no'} |")
    lines += ["", "## Adopted", ""]
    lines += [f"- {name}: {ADOPTED_REASONS[name]}." for name in adopted] or ["No candidate was adopted."]
    lines += ["", "## Not explained", "", *UNEXPLAINED]
    for entry in shown_candidates:
        lines += ["", f"## {entry.name}", "", entry.about[0].upper() + entry.about[1:] + ".", ""]
        header = "| cell | class | " + " | ".join(corners) + " |"
        lines += [header, "|---|---|" + "---|" * len(corners)]
        by_corner = {corner: (figures(rows, entry, corner), figures(rows, entry, corner, "pass_fail"))
                     for corner in corners}
        keys = sorted(set.intersection(*(set(found[0]) for found in by_corner.values())))
        for cell_name, name in keys:
            if entry.name != TODAY.name and CLASS_OF_KIND.get(name) not in entry.kinds:
                continue
            cells = [f"{_median(by_corner[corner][0][(cell_name, name)])} / "
                     f"{_median(by_corner[corner][1][(cell_name, name)])}" for corner in corners]
            lines.append(f"| {find_cell(cell_name).short} | {name} | " + " | ".join(cells) + " |")
    return lines


def _cost_path(corner_name, folder=FOLDER):
    return folder / f"{corner_name}.cost.json"


def _run_corner(corner, chosen, cells, workers, command):
    print(f"convention study at {corner}: {len(chosen)} candidates, {len(cells)} cells")
    path, spent, wall = run(corner, chosen, cells, workers)
    _cost_path(corner).write_text(json.dumps({"command": command, "core_minutes": spent, "minutes": wall}))
    print(f"wrote {path}: {spent:.1f} core-minutes in {wall:.1f} minutes")


def _cost(corner):
    path = _cost_path(corner)
    if not path.is_file():
        raise StudyError(f"{path} is missing; run the study at {corner} first")
    found = json.loads(path.read_text())
    return found["core_minutes"], found["minutes"], found["command"]


def test_lines(rows, corners):
    """the adopted conventions at corners the study never used"""
    lines = ["", "## Test at corners the study never used", "",
             f"The adopted conventions were run unchanged at the kit's points of {', '.join(corners)}. Nothing "
             f"was chosen or tuned there. A class over {LIMIT:g}% stands on signoff/pending under that corner.",
             "", "| cell | class | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    by_corner = {corner: (figures(rows, ADOPTED, corner), figures(rows, ADOPTED, corner, "pass_fail"))
                 for corner in corners}
    keys = sorted(set.intersection(*(set(found[0]) for found in by_corner.values())))
    for cell_name, name in keys:
        cells = [f"{_median(by_corner[corner][0][(cell_name, name)])} / "
                 f"{_median(by_corner[corner][1][(cell_name, name)])}" for corner in corners]
        lines.append(f"| {find_cell(cell_name).short} | {name} | " + " | ".join(cells) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="strecov convention-study")
    parser.add_argument("--corners", nargs="*", default=list(STUDY_CORNERS))
    parser.add_argument("--test-corners", nargs="*", default=list(TEST_CORNERS),
                        help="shipped corners the study never used, where the adopted conventions are tested")
    parser.add_argument("--candidates", nargs="+", default=[entry.name for entry in CANDIDATES])
    parser.add_argument("--cells", nargs="+", default=[cell.short for cell in CELLS.values()])
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--report", default=str(ROOT / "reports/conventions_tt_025C_1v80.md"))
    parser.add_argument("--report-only", action="store_true", help="rebuild the report from build/conventions")
    arguments = parser.parse_args(argv)
    command = "strecov convention-study " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        chosen = [candidate(name) for name in arguments.candidates]
        if TODAY not in chosen:
            chosen.insert(0, TODAY)
        if not arguments.report_only:
            for corner in arguments.corners:
                _run_corner(corner, chosen, arguments.cells, arguments.workers, command)
            for corner in arguments.test_corners:
                _run_corner(corner, [TODAY, ADOPTED], arguments.cells, arguments.workers, command)
        study_corners, test_corners = list(STUDY_CORNERS), list(TEST_CORNERS)
        rows = [row for corner in study_corners for row in read(FOLDER / f"{corner}.csv")]
        tests = [row for corner in test_corners for row in read(FOLDER / f"{corner}.csv")]
        cost = {corner: _cost(corner) for corner in study_corners + test_corners}
        lines = report_lines(rows, study_corners, cost, ADOPTED_NAMES)
        lines += test_lines(tests, test_corners)
    except (StudyError, CharacteriseError, kitgate.GateError, kit.KitError) as error:
        print(f"convention study: {error}", file=sys.stderr)
        return 2
    Path(arguments.report).write_text("\n".join(lines) + "\n")
    print(f"wrote {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
