import argparse
import csv
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from . import cells, grids, kit, netlists, pending
from .cells import cell as find_cell
from .characterise import CharacteriseError, arc_of, conventions, data_path, delay_jobs, job_order, run_jobs
from .grids import BOUND_PCT, BOUND_PS
from .interpolate import InterpolationError, bilinear
from .writer import TRANSITIONS

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("dfrtp_1", "dfrtp_4", "dfstp_2", "dfbbn_2", "sdfrtn_1", "dlrtn_1")
# Points where direct runs found a table written at the slowest state of each
# point off by up to 9 times the bound, because that state changed between grid
# points; each is judged at the middle of the interval that holds it, by
# table and corner
FIXED_POINTS = {
    ("dfbbn_2", "Q_N", "SET_B", "cell_fall", "tt_025C_1v80"): ((1.0754, 0.00097),),
    ("dfrtp_4", "Q", "RESET_B", "cell_fall", "tt_025C_1v80"): ((1.0754, 0.00105),),
    ("dfbbn_2", "Q_N", "SET_B", "cell_fall", "ss_n55C_1v60"): ((0.4268, 0.00323),),
    ("dfrtp_4", "Q", "RESET_B", "cell_fall", "ss_n55C_1v60"): ((3.3874, 0.0136),),
    ("dfbbn_2", "Q_N", "SET_B", "cell_fall", "ff_125C_1v95"): ((0.4665, 0.00101),),
    ("dfrtp_4", "Q", "RESET_B", "cell_fall", "ff_125C_1v95"): ((0.4665, 0.0128),),
    ("dfbbn_2", "Q_N", "SET_B", "cell_fall", "ss_n40C_1v60"): ((0.1515, 0.00323),),
}
CSV_COLUMNS = ("cell", "pin", "related_pin", "timing_type", "when", "table", "slew", "load", "side", "direct",
               "interpolated", "error_ps", "bound_ps", "verdict")


class GateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Entry(grids.Judged):
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    when: str
    table: str
    slew: float  # ns
    load: float  # pF
    side: str  # the state whose value is judged
    direct: float  # ns
    interpolated: float  # ns

    @property
    def group(self):
        return (self.cell, self.pin, self.related_pin, self.timing_type, self.when, self.table)


def allowed(states, when, where):
    """the side states (side column -> input levels) that a group's when allows; all of them without one"""
    if not when:
        return dict(states)
    try:
        found = {side: levels for side, levels in states.items() if cells.evaluate(when, levels)}
    except cells.CellError as error:
        raise GateError(f"{where}: {error.args[0]}") from None
    if not found:
        raise GateError(f"{where}: when {when!r} allows none of the measured side states "
                        f"{', '.join(sorted(states))}")
    return found


def slowest(values, where):
    """(side, delay, transition) of the slowest state; of two equal delays the larger transition

    VALUES maps a side state to its (delay, transition), as signoff judges a
    delay: against the slowest side state that the group's when allows.
    """
    if not values:
        raise GateError(f"{where}: no direct run")
    side = max(sorted(values), key=lambda name: values[name])
    return (side, *values[side])


def judge(entries):
    """the worst entry, by its error over its bound, and every entry that misses"""
    entries = list(entries)
    if not entries:
        raise GateError("no delay or slew table was judged")
    worst = max(entries, key=lambda entry: entry.error / entry.bound)
    return worst, [entry for entry in entries if not entry.passes]


def midpoints(index, subset):
    """the middle of every interval, or of the first and the last only"""
    middles = grids.midpoints(index)
    if not middles:
        raise GateError(f"an index of {len(index)} points has no interval")
    return (middles[0], middles[-1]) if subset and len(middles) > 1 else middles


def points(cell_name, table, corner_name, subset):
    """the judged (slew, load) pairs of a table: midpoints in every combination, and its fixed points"""
    slews, loads = midpoints(table.index_1, subset), midpoints(table.index_2, subset)
    found = [(slew, load) for slew in slews for load in loads]
    key = (cell_name, table.pin, table.related_pin, table.table, corner_name)
    for slew, load in FIXED_POINTS.get(key, ()):
        try:
            middle = (grids.midpoints(table.index_1)[grids.interval_of(table.index_1, slew)],
                      grids.midpoints(table.index_2)[grids.interval_of(table.index_2, load)])
        except ValueError:
            raise GateError(f"{cell_name} {table.table} of {table.pin}: the fixed point ({slew:g}, {load:g}) "
                            "lies off the table") from None
        if middle not in found:
            found.append(middle)
    return found


def measured_states(rows):
    """(output, related pin, delay table) -> {side: input levels} of the measured delay rows"""
    found = {}
    for row in rows:
        if row["arc"] != "delay" or row["table"] not in TRANSITIONS:
            continue
        try:
            levels, _ = cells.side_levels(row["side"])
        except cells.CellError as error:
            raise GateError(f"{row['cell']} {row['table']} of {row['pin']}: {error.args[0]}") from None
        found.setdefault((row["pin"], row["related_pin"], row["table"]), {})[row["side"]] = levels
    return found


def _read_rows(path):
    if not path.is_file():
        raise GateError(f"{path} is missing")
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


def targets(cell_name, corner_name, lib_root, data_root, subset):
    """(delay table, its transition table, allowed states, judged points) of every judged group

    A table is judged where its arc's output edge was measured in more than
    one side state.
    """
    cell = find_cell(cell_name)
    path = lib_root / corner_name / f"{cell.short}.lib"
    if not path.is_file():
        raise GateError(f"{path} is missing")
    states = measured_states(_read_rows(data_path(corner_name, cell.name, "extracted", data_root)))
    tables = kit.delay_tables_in(path, cell.name)
    found = []
    for table in tables:
        if table.table not in TRANSITIONS:
            continue
        where = f"{path} {table.timing_type} {table.table} of {table.pin} from {table.related_pin}" + (
            f" when {table.when}" if table.when else "")
        measured = states.get((table.pin, table.related_pin, table.table))
        if not measured:
            raise GateError(f"{where}: reports/data holds no such table")
        if len(measured) < 2:
            continue
        partner = [other for other in tables if (other.pin, other.related_pin, other.timing_type, other.when,
                                                 other.table) == (table.pin, table.related_pin, table.timing_type,
                                                                  table.when, TRANSITIONS[table.table])]
        if len(partner) != 1:
            raise GateError(f"{where}: {len(partner)} {TRANSITIONS[table.table]} tables in the same group")
        if not table.index_2 or (partner[0].index_1, partner[0].index_2) != (table.index_1, table.index_2):
            raise GateError(f"{where}: not a slew by load table on the grid of its transition")
        found.append((table, partner[0], allowed(measured, table.when, where),
                      points(cell.short, table, corner_name, subset)))
    return found


def _jobs(cell, corner_name, folder, wanted):
    """(job, its points in ns and pF) for each side state of each output edge that a judged table needs"""
    rules = conventions(corner_name, cell.name)
    common = dict(cell=cell.name, corner=corner_name, netlist="extracted", conventions=rules,
                  netlist_folder=str(folder))
    needed = {}
    for table, _, states, pairs in wanted:
        for side in states:
            needed.setdefault((table.pin, table.related_pin, table.table, side), set()).update(pairs)
    jobs = {}
    # a job runs every slew with every load it needs, a few more points where fixed points stand off the midpoints
    for job in delay_jobs(cell, kit.corner(corner_name), common, refine=False):
        table = "cell_rise" if job.level == 1 else "cell_fall"
        key = (job.pin, job.related, table, arc_of(job).side)
        if key not in needed:
            continue
        pairs = needed.pop(key)
        slews, loads = sorted({slew for slew, _ in pairs}), sorted({load for _, load in pairs})
        jobs[key] = (replace(job, index_1=tuple(slew * 1e-9 for slew in slews),
                             index_2=tuple(load * 1e-12 for load in loads)),
                     [(slew, load) for slew in slews for load in loads])
    if needed:
        missing = ", ".join(f"{table} of {pin} from {related} ({side})" for pin, related, table, side in needed)
        raise GateError(f"{cell.short}: the characteriser plans no delay run of {missing}")
    return jobs


def _nearest(grid, slew, load):
    """the point of a job's grid that a row, written to six digits, stands for"""
    for point in grid:
        if math.isclose(point[0], slew, rel_tol=1e-5) and math.isclose(point[1], load, rel_tol=1e-5):
            return point
    raise GateError(f"a direct run at ({slew:g} ns, {load:g} pF) that no judged point asked for")


def run(cell_names, corner_name, lib_root, folder, subset, workers=None, data_root=None, progress=print):
    """direct runs at the judged points of every judged table, and the entries that compare them"""
    corner = kit.corner(corner_name)
    names = [name for name in cell_names if not pending.cell_absent(find_cell(name).name, corner.name)]
    if not names:
        raise GateError(f"no cell is written at {corner.name}")
    extracted = folder / "extracted"
    netlists.extract([find_cell(name).name for name in names], extracted)
    plans = []
    for name in names:
        cell = find_cell(name)
        wanted = targets(cell.name, corner.name, lib_root, data_root, subset)
        if wanted:
            plans.append((cell, wanted, _jobs(cell, corner.name, extracted, wanted)))
    if not plans:
        raise GateError(f"no written delay table at {corner.name} has more than one side state")
    jobs = [job for _, _, cell_jobs in plans for job, _ in cell_jobs.values()]
    outcomes = dict(zip(sorted(jobs, key=job_order), run_jobs(jobs, workers, progress=progress,
                                                                run_root=folder / "run")))

    entries, problems = [], []
    for cell, wanted, cell_jobs in plans:
        values = {}
        for key, (job, grid) in cell_jobs.items():
            rows, errors, _ = outcomes[job]
            problems.extend(errors)
            pin, related, table, side = key
            for row in rows:
                point = _nearest(grid, float(row["index_1"]), float(row["index_2"]))
                slot = values.setdefault((pin, related, table, point), {}).setdefault(side, [None, None])
                slot[0 if row["table"] == table else 1] = float(row["value"])
        for table, partner, states, pairs in wanted:
            for slew, load in pairs:
                where = (f"{cell.short} {table.table} of {table.pin} from {table.related_pin}"
                         f"{f' when {table.when}' if table.when else ''} at ({slew:g} ns, {load:g} pF)")
                found = values.get((table.pin, table.related_pin, table.table, (slew, load)), {})
                chosen = {side: tuple(found[side]) for side in states
                          if side in found and None not in found[side]}
                if len(chosen) != len(states):
                    problems.append(f"{where}: no direct run of "
                                    f"{', '.join(sorted(set(states) - set(chosen)))}")
                    continue
                side, delay, transition = slowest(chosen, where)
                for judged, direct in ((table, delay), (partner, transition)):
                    try:
                        interpolated = bilinear(judged.index_1, judged.index_2, judged.values, slew, load)
                    except InterpolationError as error:
                        raise GateError(f"{where}: {error}") from None
                    entries.append(Entry(cell.short, judged.pin, judged.related_pin, judged.timing_type,
                                         judged.when, judged.table, slew, load, side, direct, interpolated))
    if problems:
        raise GateError("direct runs without a result:\n  " + "\n  ".join(problems))
    return entries


def _group_lines(entries):
    groups = {}
    for entry in entries:
        groups.setdefault(entry.group, []).append(entry)
    lines = ["| cell | output | related pin | timing type | when | table | points | worst slew (ns) | "
             "worst load (pF) | state | direct (ns) | table (ns) | error (ps) | bound (ps) | misses |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for key, members in groups.items():
        worst, misses = judge(members)
        lines.append(f"| {worst.cell} | {worst.pin} | {worst.related_pin} | {worst.timing_type} | "
                     f"{worst.when or '(none)'} | {worst.table} | {len(members)} | {worst.slew:.6g} | "
                     f"{worst.load:.6g} | {worst.side} | {worst.direct:.4f} | {worst.interpolated:.4f} | "
                     f"{worst.error * 1e3:.2f} | {worst.bound * 1e3:.2f} | {len(misses)} |")
    return lines


def write_report(entries, path, command, corner_name, subset):
    worst, misses = judge(entries)
    chosen = ("the first and the last interval of each axis" if subset else
              "every interval of both axes, in every combination")
    lines = [f"# Delay and slew tables between grid points at {corner_name}", "",
             f"Generated by `{command}` (strecov/delaygate.py). Every written delay table whose output edge "
             "was measured in more than one side state, and the transition table of its timing group, is "
             f"interpolated bilinearly in the middle of {chosen} and compared with direct runs on a netlist "
             "freshly written by `signoff extract` into the gate's own folder. Each side state that the "
             "group's when allows (every measured state of the edge where it has none) is run, and the table "
             "is judged against the slowest of them, its transition against that same state's. The bound "
             f"is {BOUND_PCT:g}% or {BOUND_PS:g} ps, whichever is larger. Each row gives the group's worst "
             "point.", ""]
    lines += _group_lines(entries)
    lines += ["", f"Worst: {worst.cell} {worst.table} of {worst.pin} from {worst.related_pin}"
              f"{f' when {worst.when}' if worst.when else ''} at ({worst.slew:g} ns, {worst.load:g} pF), "
              f"{worst.error * 1e3:.2f} ps against {worst.bound * 1e3:.2f} ps. {len(misses)} of {len(entries)} "
              "points miss."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return worst, misses


def write_entries(entries, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(CSV_COLUMNS)
        for entry in entries:
            writer.writerow([entry.cell, entry.pin, entry.related_pin, entry.timing_type, entry.when, entry.table,
                             f"{entry.slew:.9g}", f"{entry.load:.9g}", entry.side, f"{entry.direct:.6f}",
                             f"{entry.interpolated:.6f}", f"{entry.error * 1e3:.3f}", f"{entry.bound * 1e3:.3f}",
                             "pass" if entry.passes else "miss"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m strecov.delaygate")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lib", default=str(ROOT / "lib"))
    parser.add_argument("--data", default=str(ROOT / "reports/data"))
    parser.add_argument("--ci", action="store_true", help="the first and last interval of each axis only")
    parser.add_argument("--report", default=None, help="default reports/delays_CORNER.md, build/ with --ci")
    parser.add_argument("--workers", type=int, default=None)
    arguments = parser.parse_args(argv)
    folder = ROOT / "build/delaygate" / arguments.corner
    report = Path(arguments.report) if arguments.report else (
        folder / "report.md" if arguments.ci else ROOT / "reports" / f"delays_{arguments.corner}.md")
    command = "python -m strecov.delaygate " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        entries = run(arguments.cells, arguments.corner, Path(arguments.lib), folder, arguments.ci,
                      arguments.workers, Path(arguments.data))
        worst, misses = write_report(entries, report, command, arguments.corner, arguments.ci)
        write_entries(entries, folder / "entries.csv")
    except (GateError, CharacteriseError, cells.CellError, kit.KitError, netlists.NetlistError,
            pending.PendingError) as error:
        print(f"delay gate: {error}", file=sys.stderr)
        return 2
    print(report.read_text())
    if misses:
        print(f"delay gate: {len(misses)} points of written tables over {BOUND_PCT:g}% or {BOUND_PS:g} ps "
              "between grid points", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
