import argparse
import csv
import io
import math
import multiprocessing
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, replace
from pathlib import Path

from .arcs import ArcError, Point
from .bench import BenchError, Worker
from .cells import cell as find_cell
from .bisection import GUARD, BisectionError
from .characterise import arc_of, bench_of, plan_jobs, search
from .netlists import NETLIST_KINDS
from .ngspice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
STEP = 0.5e-12
SPARE = 20e-12
# the fine scan looks between lattice points, a tenth of a step apart, this far either side of each value
FINE_STEP = 0.05e-12
FINE_SPAN = 1.5e-12
CHUNK = 40
# the values that moved most since the former search, scanned as well
MOVED_POINTS = 12


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class StudyPoint:
    cell: str
    corner: str
    netlist: str
    kind: str
    pin: str
    related: float  # ns
    constrained: float  # ns
    values: tuple  # ((criterion, (first value, second value)), ...) in ns, both held in the scan's window
    seen: str  # where the two values come from
    seeds: tuple = ()  # ((grid, ((criterion, the previous point's value in ns), ...)), ...)
    table: float = None  # the written table's value at an off-grid pair, ns

    @property
    def title(self):
        return (f"{self.cell} {self.netlist} {self.kind} of {self.pin} at ({self.related:g}, {self.constrained:g}) ns, "
                f"{self.corner}")


# the three values that moved most between the runs of commits 104b6ab and ac7dbb1 at grid points both
# recovery grids share, and the worst unseen-pair miss of each removal table of ss_n40C_1v60 that lib/
# leaves out, from the gate run over every measured table before the ss removal grids gained points
_MOVED = "reports/data of commits 104b6ab and 45c66e3 (the run of commit ac7dbb1)"
_MISSED = ("strecov unseen --measured over the removal tables of ss_n40C_1v60 with the search and the grid of commit "
           "bf0d40f: direct run, table")
POINTS = (
    StudyPoint("dfrtp_4", "tt_025C_1v80", "plain", "recovery", "RESET_B", 0.19375, 1.0,
               (("pass_fail", (-0.506411, -0.506548)), ("pushout", (0.219159, 0.216215))), _MOVED,
               (("of commit 104b6ab, after (0.19375, 0.5) ns", (("pass_fail", -0.372955), ("pushout", 0.001100))),
                ("of commit ac7dbb1, after (0.19375, 0.75) ns", (("pass_fail", -0.443698), ("pushout", 0.107808))))),
    StudyPoint("sdfrtn_1", "tt_025C_1v80", "plain", "recovery", "RESET_B", 0.19375, 1.25,
               (("pass_fail", (-0.657974, -0.657987)), ("pushout", (0.068918, 0.070760))), _MOVED,
               (("of commit 104b6ab, after (0.19375, 1.0) ns", (("pass_fail", -0.595317), ("pushout", 0.007073))),
                ("of commit ac7dbb1, after (0.19375, 1.0) ns", (("pass_fail", -0.595331), ("pushout", 0.007141))))),
    StudyPoint("dlrtn_1", "tt_025C_1v80", "plain", "recovery", "RESET_B", 0.1325, 1.25,
               (("pass_fail", (-0.040794, -0.039515)), ("pushout", (-0.033266, -0.033521))), _MOVED,
               (("of commit 104b6ab, after (0.1325, 1.0) ns", (("pass_fail", -0.032811), ("pushout", -0.025747))),
                ("of commit ac7dbb1, after (0.1325, 1.0) ns", (("pass_fail", -0.032002), ("pushout", -0.025818))))),
    StudyPoint("dfstp_2", "ss_n40C_1v60", "extracted", "removal", "SET_B", 0.6325, 4.6875,
               (("pass_fail", (-0.0709, -0.1075)), ("pushout", (-0.0709, -0.1075))), _MISSED, table=-0.1075),
    StudyPoint("dfbbn_2", "ss_n40C_1v60", "extracted", "removal", "RESET_B", 0.6325, 1.8775,
               (("pass_fail", (0.0273, 0.0362)), ("pushout", (0.0273, 0.0362))), _MISSED, table=0.0362),
    StudyPoint("dfbbn_2", "ss_n40C_1v60", "extracted", "removal", "SET_B", 0.6325, 0.6325,
               (("pass_fail", (0.3577, 0.3977)), ("pushout", (0.3577, 0.3977))), _MISSED, table=0.3977),
    StudyPoint("dlrtn_1", "ss_n40C_1v60", "extracted", "removal", "RESET_B", 0.6325, 3.125,
               (("pass_fail", (-0.0046, -0.0399)), ("pushout", (-0.0046, -0.0399))), _MISSED, table=-0.0399),
)


def window(values, step=STEP, spare=SPARE):
    """arguments in seconds, step apart on a grid of whole steps, holding both values (ns) with spare on each side

    With the default step the arguments are the bisection's own lattice points.
    """
    low = min(values) * 1e-9 - spare
    high = max(values) * 1e-9 + spare
    first, last = math.floor(low / step + 1e-6), math.ceil(high / step - 1e-6)
    return tuple(number * step for number in range(first, last + 1))


def fine_window(values):
    """arguments a tenth of a lattice step apart around each value (ns), off the lattice points themselves"""
    found = set()
    for value in values:
        found.update(argument for argument in window((value,), FINE_STEP, FINE_SPAN)
                     if abs(argument / STEP - round(argument / STEP)) > 1e-6)
    return tuple(sorted(found))


def runs_of(outcomes):
    """(first argument, last argument, trials, outcome) of each run of equal outcomes, in rising order"""
    if not outcomes:
        raise StudyError("no trial to read")
    ordered = sorted(outcomes)
    found = []
    for argument, outcome in ordered:
        if found and found[-1][3] == outcome:
            first, _, count, _ = found[-1]
            found[-1] = (first, argument, count + 1, outcome)
        else:
            found.append((argument, argument, 1, outcome))
    return found


def crossings(outcomes):
    """first passing argument after each failing run, rising; the highest is the conservative crossing

    The scan must start failing and end passing, or the window does not
    hold the boundary.
    """
    found = runs_of(outcomes)
    if found[0][3]:
        raise StudyError(f"the window starts passing at {found[0][0] * 1e9:.4f} ns, so it holds no boundary below")
    if not found[-1][3]:
        raise StudyError(f"the window ends failing at {found[-1][1] * 1e9:.4f} ns, so it holds no boundary above")
    return [first for first, _, _, outcome in found if outcome]


def _job(point):
    cell = find_cell(point.cell)
    for job in plan_jobs(cell.name, point.corner, point.netlist, refine=False):
        if job.kind == point.kind and job.pin == point.pin:
            return replace(job, index_1=(point.related * 1e-9,), index_2=(point.constrained * 1e-9,))
    raise StudyError(f"{point.cell} has no {point.kind} table of {point.pin}")


def _loaded(point, folder, cache=None):
    job = _job(point)
    arc, bench = arc_of(job), bench_of(job)
    worker = Worker(folder, cache)
    simulate = lambda run: worker.run(bench, run)
    where = Point(point.related * 1e-9, point.constrained * 1e-9)
    return arc, job, worker, simulate, where, arc.reference(simulate, where)


def scan_chunk(point, arguments, criteria, folder):
    """each argument's outcome under each criterion, on one loaded bench"""
    os.environ["OMP_NUM_THREADS"] = "1"
    arc, _, worker, simulate, where, reference = _loaded(point, folder)
    found = []
    for argument in arguments:
        trial = arc.trial(argument, where)
        record = simulate(trial.run)
        found.append((argument, {criterion: arc.passes(record, trial, criterion, reference)
                                 for criterion in criteria}))
    return found, worker.simulated


def seeded_search(point, previous, folder, cache=None):
    """criterion -> (value, runs, restarts) of the characteriser's search seeded as after a point of PREVIOUS"""
    os.environ["OMP_NUM_THREADS"] = "1"
    arc, job, _, simulate, where, reference = _loaded(point, folder, cache)
    found = {}
    for criterion, _ in point.values:
        found[criterion] = search(arc, where, simulate, criterion, reference, job.conventions,
                                  dict(previous)[criterion] * 1e-9, found)
    return {criterion: (result.value, result.runs, result.restarts) for criterion, result in found.items()}


def study(points=POINTS, workers=None, progress=print, run_root=None):
    """per point: the lattice and the fine scans (criterion -> [(argument, passes)]) and the seeded searches"""
    run_root = Path(run_root or ROOT / "build/run/crossing")
    tasks = []
    for number, point in enumerate(points):
        for scan, arguments in (("lattice", {argument for _, values in point.values for argument in window(values)}),
                                ("fine", {argument for _, values in point.values for argument in fine_window(values)})):
            arguments = sorted(arguments)
            tasks += [(scan, number, tuple(arguments[start:start + CHUNK]))
                      for start in range(0, len(arguments), CHUNK)]
        tasks += [("seed", number, seed) for seed in point.seeds]
    results = [{"lattice": {criterion: [] for criterion, _ in point.values},
                "fine": {criterion: [] for criterion, _ in point.values}, "seeds": []} for point in points]
    context = multiprocessing.get_context("spawn")
    start, done = time.monotonic(), 0
    weight = lambda task: len(task[2]) if task[0] != "seed" else 2 * CHUNK
    total = sum(weight(task) for task in tasks)
    with ProcessPoolExecutor(max_workers=workers or os.cpu_count(), mp_context=context,
                             max_tasks_per_child=1) as pool:
        futures = {}
        for index, task in enumerate(tasks):
            scan, number, given = task
            folder = run_root / f"{scan}-{number}-{index}"
            if scan == "seed":
                future = pool.submit(seeded_search, points[number], given[1], folder)
            else:
                future = pool.submit(scan_chunk, points[number], given,
                                     tuple(criterion for criterion, _ in points[number].values), folder)
            futures[future] = task
        for future in as_completed(futures):
            scan, number, given = futures[future]
            try:
                found = future.result()
            except (ArcError, BenchError, SpiceError, BisectionError) as error:
                raise StudyError(f"{points[number].title}, {scan}: {error}") from None
            if scan == "seed":
                results[number]["seeds"].append((given[0], found))
            else:
                for argument, outcomes in found[0]:
                    for criterion, outcome in outcomes.items():
                        results[number][scan][criterion].append((argument, outcome))
            done += weight(futures[future])
            elapsed = time.monotonic() - start
            progress(f"[{done}/{total} trials, {elapsed / 60:.1f} min gone, "
                     f"{elapsed * (total - done) / done / 60:.1f} min left] {points[number].title}, {scan}")
    for number, point in enumerate(points):
        order = [label for label, _ in point.seeds]
        results[number]["seeds"].sort(key=lambda item: order.index(item[0]))
    return results


def _ns(seconds):
    return f"{seconds * 1e9:.4f}"


def _runs_table(outcomes):
    return (["| from (ns) | to (ns) | trials | outcome |", "|---|---|---|---|"] +
            [f"| {_ns(first)} | {_ns(last)} | {count} | {'pass' if outcome else 'fail'} |"
             for first, last, count, outcome in runs_of(outcomes)])


def lattice_figures(values, outcomes):
    """(crossings, the spread from the lowest crossing to the last failing trial above it) on the lattice"""
    held = window(values)
    scanned = [(argument, outcome) for argument, outcome in outcomes
               if held[0] - 1e-16 <= argument <= held[-1] + 1e-16]
    found = crossings(scanned)
    failing = [argument for argument, outcome in scanned if not outcome and argument > found[0]]
    return scanned, found, (max(failing) - found[0] if failing else 0.0)


def pockets(fine, found):
    """fine trials that fail above the conservative lattice crossing, and that pass a step below the lowest one

    Trials within one step below a crossing lie inside the bisection's
    resolution, where either outcome agrees with the lattice.
    """
    above = [argument for argument, outcome in fine if not outcome and argument > found[-1] + 1e-16]
    below = [argument for argument, outcome in fine if outcome and argument < found[0] - STEP - 1e-16]
    return above, below


def point_lines(point, result):
    """the report section of one point: runs of pass and fail under each criterion and its crossings"""
    lines = [f"### {point.title}", ""]
    for criterion, values in point.values:
        scanned, found, reach = lattice_figures(values, result["lattice"][criterion])
        lines += [f"{criterion}, values {values[0]:.6f} and {values[1]:.6f} ns ({point.seen}), on the lattice:", ""]
        lines += _runs_table(scanned) + [""]
        if len(found) == 1:
            lines.append(f"On the lattice {criterion} crosses once, at {_ns(found[0])} ns.")
            if point.table is not None:
                lines.append(f"The table gives {point.table:.4f} ns there, {abs(point.table * 1e-9 - found[0]) * 1e12:.1f} "
                             "ps from the one crossing, so its miss is the table's curvature between its points, "
                             "not a second crossing.")
        else:
            lines.append(f"On the lattice {criterion} crosses {len(found)} times, at "
                         f"{', '.join(_ns(value) for value in found)} ns. The crossings lie "
                         f"{(found[-1] - found[0]) * 1e12:.1f} ps apart, the last failing trial lies "
                         f"{reach * 1e12:.1f} ps above the lowest crossing, and the conservative crossing is "
                         f"{_ns(found[-1])} ns.")
        own = set(fine_window(values))
        fine = sorted((argument, outcome) for argument, outcome in result["fine"][criterion] if argument in own)
        above, below = pockets(fine, found)
        lines += ["", f"Between lattice points, {FINE_STEP * 1e12:g} ps apart within {FINE_SPAN * 1e12:g} ps of "
                  f"each value, {len(fine)} trials were run. "
                  + (f"{len(above)} fail above the conservative crossing, up to {_ns(max(above))} ns, "
                     f"{(max(above) - found[-1]) * 1e12:.2f} ps above it. " if above else
                     "None fails above the conservative crossing. ")
                  + (f"{len(below)} pass below the lattice point that fails under the lowest crossing, down to "
                     f"{_ns(min(below))} ns." if below else
                     "None passes below the lattice point that fails under the lowest crossing."), ""]
    if result["seeds"]:
        lines += ["The characteriser's search with the guard, seeded as after the previous point of each grid:", "",
                  "| grid | criterion | committed value (ns) | guarded search (ns) | runs | restarts |",
                  "|---|---|---|---|---|---|"]
        committed = dict(point.values)
        for (label, found), (_, given) in zip(result["seeds"], point.seeds):
            grid = point.seeds.index((label, given))
            for criterion, (value, runs, restarts) in found.items():
                lines.append(f"| {label} | {criterion} | {committed[criterion][grid]:.6f} | {_ns(value)} | {runs} | "
                              f"{restarts} |")
        lines.append("")
    return lines


def spread(points, results):
    """largest distance (s) from the lowest lattice crossing to the last failing trial above it, over every scan"""
    return max(lattice_figures(values, result["lattice"][criterion])[2]
               for point, result in zip(points, results) for criterion, values in point.values)


def moved_lines(points, results):
    """one row a point: its two values, its lattice crossings and the reach above the lowest"""
    lines = ["| point | criterion | former (ns) | now (ns) | crossings on the lattice (ns) | last failure above the "
             "lowest crossing (ps) |", "|---|---|---|---|---|---|"]
    for point, result in zip(points, results):
        for criterion, values in point.values:
            _, found, reach = lattice_figures(values, result["lattice"][criterion])
            lines.append(f"| {point.title} | {criterion} | {values[0]:.6f} | {values[1]:.6f} | "
                         f"{', '.join(_ns(value) for value in found)} | {reach * 1e12:.1f} |")
    return lines + [""]


def write_report(points, results, path, command, before=None, found=None, studied=None):
    """the report; points after the first STUDIED (all by default) are those that moved most since BEFORE"""
    studied = len(points) if studied is None else studied
    lines = ["# Crossings of the boundary search", "",
             f"Generated by `{command}` (strecov/crossing.py). At each point the release is stepped in "
             f"{STEP * 1e12:g} ps steps, the bisection's lattice, over a window that holds both values with "
             f"{SPARE * 1e12:g} ps to spare on each side, and every trial is judged under both criteria. A crossing "
             "is the first passing trial after a failing one, as the bisection reports it. A fine scan then steps "
             f"{FINE_STEP * 1e12:g} ps between the lattice points near each value.", ""]
    for point, result in zip(points[:studied], results[:studied]):
        lines += point_lines(point, result)
    if studied < len(points):
        lines += [f"## The recovery and removal values that moved most since commit {before}", "",
                  "The same lattice scan at the recovery and removal values of reports/data that moved most "
                  f"against commit {before} (listed in the last section), with the former value and the present "
                  "one in the window.", ""]
        lines += moved_lines(points[studied:], results[studied:])
    lines += [f"Over every scan the last failing lattice trial lies at most {spread(points, results) * 1e12:.1f} ps "
              f"above the lowest crossing, within the guard's reach of {GUARD * STEP * 1e12:.1f} ps.", ""]
    if found is not None:
        lines += compare_lines(before, found)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip("\n") + "\n")
    return path


BISECTED = ("pass_fail", "pushout", "triangular")


def _keyed(rows):
    return {(row["cell"], row["arc"], row["pin"], row["related_pin"], row["table"], row["side"],
             float(row["index_1"]), float(row["index_2"]) if row["index_2"] else None, row["criterion"]):
            float(row["value"]) for row in rows if row["criterion"] in BISECTED}


def _committed(commit, path):
    """rows of a measurement file as the commit holds it, or None where it holds none"""
    shown = subprocess.run(["git", "show", f"{commit}:{path}"], cwd=ROOT, capture_output=True, text=True)
    if shown.returncode != 0:
        if "does not exist" in shown.stderr or "exists on disk, but not in" in shown.stderr:
            return None
        raise StudyError(f"git show {commit}:{path}: {shown.stderr.strip()}")
    return list(csv.DictReader(io.StringIO(shown.stdout)))


def moved(old, now):
    """(values both hold, [(key, old, now)] of those more than the resolution apart); values in ns"""
    shared = sorted(set(old) & set(now), key=str)
    return len(shared), [(key, old[key], now[key]) for key in shared if abs(old[key] - now[key]) * 1e-9 > STEP + 1e-16]


def compare(before, data_root=None):
    """(file, shared values, [(key, before, now)] that moved by more than the resolution) of every measurement file"""
    data_root = Path(data_root or ROOT / "reports/data")
    found = []
    for path in sorted(data_root.rglob("*.csv")):
        if path.name == "load_study.csv":
            continue
        if not path.resolve().is_relative_to(ROOT):
            raise StudyError(f"{path} is not inside the project, so no commit holds it")
        shown = path.resolve().relative_to(ROOT).as_posix()
        old = _committed(before, shown)
        if old is None:
            continue
        with open(path, newline="") as stream:
            now = _keyed(csv.DictReader(stream))
        found.append((shown, *moved(_keyed(old), now)))
    if not found:
        raise StudyError(f"no measurement file of {data_root} is held by commit {before}")
    return found


def compare_lines(before, found):
    total = sum(shared for _, shared, _ in found)
    moved = [(path, *item) for path, _, items in found for item in items]
    lines = ["## The tables against those of the former search", "",
             f"Every bisected value of reports/data is compared with the value at the same point, side state and "
             f"criterion in commit {before}, measured by the search without the lattice and the guard. With one "
             f"crossing both searches end less than {STEP * 1e12:g} ps above it, so a value that moved by more than "
             f"that lies at a point that crosses more than once: the former search stopped on a passing trial that "
             "the lattice either does not hold or holds below a failing one.", "",
             "| file | shared values | moved by more than 0.5 ps |", "|---|---|---|"]
    lines += [f"| {path} | {shared} | {len(items)} |" for path, shared, items in found]
    lines += ["", f"{total - len(moved)} of {total} values are reproduced within {STEP * 1e12:g} ps.", ""]
    if moved:
        lines += ["| file | arc | pin | table | side | related slew | constrained slew | criterion | former (ns) | "
                  "now (ns) | moved (ps) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for path, key, old, now in sorted(moved, key=lambda item: -abs(item[3] - item[2])):
            cell, arc, pin, _, table, side, first, second, criterion = key
            lines.append(f"| {path} | {arc} | {pin} | {table} | {side} | {first:g} | "
                         f"{'' if second is None else f'{second:g}'} | {criterion} | {old:.6f} | {now:.6f} | "
                         f"{(now - old) * 1e3:+.2f} |")
        lines.append("")
    return lines


def moved_points(found, before, count=MOVED_POINTS):
    """study points of the COUNT recovery and removal values that moved most"""
    chosen = []
    for path, _, items in found:
        parts = Path(path).parts
        netlist = parts[-3] if parts[-3] in NETLIST_KINDS else "extracted"
        for key, old, now in items:
            cell, arc, pin, _, _, _, first, second, criterion = key
            if arc in ("recovery", "removal") and criterion in ("pass_fail", "pushout"):
                chosen.append((abs(now - old), path, StudyPoint(
                    find_cell(cell).short, parts[-2], netlist, arc, pin, first, second,
                    ((criterion, (old, now)),), f"commit {before} and {path}")))
    chosen.sort(key=lambda item: (-item[0], item[1], item[2].title))
    return [point for _, _, point in chosen[:count]]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m strecov.crossing")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--report", default=str(ROOT / "reports/search.md"))
    parser.add_argument("--before", default=None, metavar="COMMIT",
                        help="compare reports/data with the measurements that COMMIT holds")
    arguments = parser.parse_args(argv)
    command = "python -m strecov.crossing " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        found = compare(arguments.before) if arguments.before else None
        points = list(POINTS) + (moved_points(found, arguments.before) if found else [])
        results = study(points, arguments.workers, progress=lambda line: print(line, flush=True))
        path = write_report(points, results, arguments.report, command.strip(), arguments.before, found,
                            len(POINTS))
    except StudyError as error:
        print(f"crossing study: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
