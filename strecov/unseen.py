import argparse
import csv
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from . import grids, kit, netlists, pending
from .cells import cell as find_cell
from .characterise import (NON_SEQUENTIAL_KINDS, SEQUENCED_KINDS, Job, job_order, arc_of, conventions, plan_jobs,
                           run_jobs, worst_states)
from .grids import BOUND_PCT, BOUND_PS
from .interpolate import bilinear, linear
from .writer import WRITTEN_CRITERION

ROOT = Path(__file__).resolve().parent.parent
CI_CELLS = ("dfrtp_1", "dfrtp_4", "dfstp_2", "dfbbn_2", "sdfrtn_1", "dlrtn_1")
# the CI subset judges setup, hold and the non-sequential checks of these cells only, to bound its run time
TIMING_CI_CELLS = ("dfrtp_1", "dlrtn_1")
TIMING_KINDS = tuple(SEQUENCED_KINDS) + tuple(NON_SEQUENTIAL_KINDS)
JUDGED_TYPES = ("recovery", "removal", "min_pulse_width", "setup", "hold", "non_seq")
CSV_COLUMNS = ("cell", "pin", "timing_type", "table", "first", "second", "direct", "interpolated", "error_ps",
               "bound_ps", "verdict")
# a column the main job's table gains where it judges measured tables that lib/ leaves out
WRITTEN_COLUMN = "written"

# Slew pairs where an independent bench found a table off by more than the
# bound, by table and corner. At tt_025C_1v80 dfrtp_1 recovery was 6.7 ps from
# a direct run at (0.1516, 1.4992) against a 5.5 ps bound, before recovery
# gained points in its first interval, and that pair is judged at every corner
# it was judged at before. At ff_125C_1v95 the table gave 0.0001 ns at
# (0.6162, 1.4447) against -0.0059 ns, where 2 ps is allowed.
_DFRTP_1_RECOVERY = ("dfrtp_1", "RESET_B", "recovery_rising", "rise_constraint")
FIXED_PAIRS = {
    **{(*_DFRTP_1_RECOVERY, corner): ((0.1516, 1.4992),)
       for corner in ("tt_025C_1v80", "ss_n40C_1v60", "ff_100C_1v95", "ss_n55C_1v60")},
    (*_DFRTP_1_RECOVERY, "ff_125C_1v95"): ((0.1516, 1.4992), (0.6162, 1.4447)),
}


class GateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Entry(grids.Judged):
    cell: str
    pin: str
    timing_type: str
    table: str
    first: float  # related slew, ns
    second: float  # constrained slew, ns; None on a 1-D table
    direct: float  # ns
    interpolated: float  # ns
    written: bool = True  # the table stands in lib/, not only in reports/data


def judge(entries):
    """the worst entry, by its error over its bound, and every entry that misses"""
    entries = list(entries)
    if not entries:
        raise GateError("no unseen pair was judged")
    for entry in entries:
        if entry.direct is None or entry.interpolated is None:
            raise GateError(f"{entry.cell} {entry.timing_type} of {entry.pin} at "
                            f"({entry.first}, {entry.second}) has no direct or no table value")
    worst = max(entries, key=lambda entry: entry.error / entry.bound)
    return worst, [entry for entry in entries if not entry.passes]


def _kind(cell, table, rules):
    """the job kind of a written table and its side states, (level, stored) each"""
    if table.timing_type.startswith("recovery"):
        return "recovery", ((0, None),)
    if table.timing_type.startswith("removal"):
        return "removal", ((0, None),)
    if table.pin == cell.clock:
        level = 1 if table.table == "rise_constraint" else 0
        stored = (None,) if rules.pulse_outputs == "away" else (0, 1)
        return "clock_pulse", tuple((level, state) for state in stored)
    return "async_pulse", tuple((level, None) for level in cell.async_pulse_levels())


def timing_table(table):
    return table.timing_type.startswith(("setup", "hold", "non_seq"))


def _timing_jobs(table, planned):
    """the characteriser's jobs of a written setup, hold or non-sequential table, one a side state"""
    found = []
    for job in planned:
        arc = arc_of(job)
        if (arc.pin, arc.related_pin, arc.timing_type, arc.table) == (table.pin, table.related_pin,
                                                                      table.timing_type, table.table):
            found.append(job)
    if not found:
        raise GateError(f"the characteriser plans no job of {table.timing_type} {table.table} of {table.pin} "
                        f"related to {table.related_pin}")
    return found


def _table_key(cell, table):
    return (cell.short, table.pin, table.timing_type, table.table)


def fixed_pairs(cell, table, corner_name):
    return FIXED_PAIRS.get((*_table_key(cell, table), corner_name), ())


def around(table, pair):
    """the grid points of a 2-D table at the corners of the cell that holds an off-grid pair"""
    first, second = pair
    if second is None or not table.index_2:
        return ()
    try:
        low, high = grids.interval_of(table.index_1, first), grids.interval_of(table.index_2, second)
    except ValueError:
        raise GateError(f"{table.timing_type} of {table.pin}: ({first:g}, {second:g}) is no off-grid pair") from None
    return tuple((table.index_1[row], table.index_2[column], table.values[row][column])
                 for row in (low, low + 1) for column in (high, high + 1))


def selected(table, only):
    """whether a table is one of the items TIMING_TYPE[/PIN[/RELATED_PIN]], or every table without items"""
    if not only:
        return True
    for item in only:
        parts = item.split("/")
        if len(parts) > 3 or not all(parts):
            raise GateError(f"{item!r} is not TIMING_TYPE, TIMING_TYPE/PIN or TIMING_TYPE/PIN/RELATED_PIN")
        if tuple(parts) == (table.timing_type, table.pin, table.related_pin)[:len(parts)]:
            return True
    return False


def read_entries(path):
    """entries of a committed gate table; a missing, short or garbled file fails"""
    path = Path(path)
    if not path.is_file():
        raise GateError(f"{path} is missing; run the main job's unseen-pair gate (make unseen)")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = set(CSV_COLUMNS) - set(reader.fieldnames or ())
        if missing:
            raise GateError(f"{path} lacks the columns {sorted(missing)}")
        rows = list(reader)
    if not rows:
        raise GateError(f"{path} holds no entry")
    entries = []
    for number, row in enumerate(rows, start=2):
        try:
            numbers = [float(row[column]) for column in ("first", "direct", "interpolated")]
            second = float(row["second"]) if row["second"] else None
        except (TypeError, ValueError):
            raise GateError(f"{path} line {number}: unreadable number") from None
        if any(not row[column] for column in ("cell", "pin", "timing_type", "table")):
            raise GateError(f"{path} line {number}: the row is short")
        written = row.get(WRITTEN_COLUMN, "yes")
        if written not in ("yes", "no"):
            raise GateError(f"{path} line {number}: written is {written!r}, not yes or no")
        entries.append(Entry(row["cell"], row["pin"], row["timing_type"], row["table"], numbers[0], second,
                             numbers[1], numbers[2], written == "yes"))
    return entries


def worst_interval(entries, key, index):
    """interval (0 is the first) of a 1-D table where the main job found the largest error over bound"""
    found = [entry for entry in entries if (entry.cell, entry.pin, entry.timing_type, entry.table) == key]
    if not found:
        raise GateError(f"the main gate's table holds no entry of {' '.join(key)}")
    worst = max(found, key=lambda entry: entry.error / entry.bound)
    try:
        return grids.interval_of(index, worst.first)
    except ValueError:
        raise GateError(f"{' '.join(key)}: the main gate's slew {worst.first:g} is not inside the "
                        "written grid; run the main gate again") from None


def floor_interval(index, floored):
    """interval just above the last point that is measured below the floor, or None

    floored holds the bisection's flag of each point along index. Above the
    floor a pulse width is slew/0.6 and linear, so its error is zero by
    construction, and the bend lies in this interval.
    """
    if len(floored) != len(index):
        raise GateError("the floored flags do not match the index")
    measured = [number for number, flag in enumerate(floored) if not flag]
    if not measured or measured[-1] == len(index) - 1:
        return None
    return measured[-1]


def _floored_flags(cell, corner_name, table, data_root):
    from .characterise import data_path
    path = data_path(corner_name, cell.name, "extracted", data_root)
    if not path.is_file():
        raise GateError(f"{path} is missing")
    with open(path, newline="") as stream:
        rows = {float(row["index_1"]): row["note"] == "floored" for row in worst_states(csv.DictReader(stream))
                if (row["pin"], row["related_pin"], row["timing_type"], row["table"], row["criterion"])
                == (table.pin, table.related_pin, table.timing_type, table.table, WRITTEN_CRITERION)}
    missing = [value for value in table.index_1 if value not in rows]
    if missing:
        raise GateError(f"{path} has no {WRITTEN_CRITERION} {table.timing_type} of {table.pin} at "
                        f"{', '.join(f'{value:g}' for value in missing)}")
    return [rows[value] for value in table.index_1]


def targets(cell_name, corner_name, lib_root, subset, main_entries=None, data_root=None, only=()):
    """(written table, slew pair) for every pair the gate runs

    The main job takes the first, second, widest and last interval of each
    axis of a 2-D table in every combination, and every interval of a 1-D
    table. The CI subset takes the first and last interval of both axes of a
    2-D table, and of a pulse table the interval where the main job found the
    largest error and the interval above the last point below the floor. Of
    the setup, hold and non-sequential tables it takes those of
    TIMING_CI_CELLS only. Both add the table's fixed pairs at the corner.
    """
    cell = find_cell(cell_name)
    path = lib_root / corner_name / f"{cell.short}.lib"
    if not path.is_file():
        raise GateError(f"{path} is missing")
    found = []
    for table in kit.tables_in(path, cell.name):
        if not table.timing_type.startswith(JUDGED_TYPES) or not selected(table, only):
            continue
        if subset and timing_table(table) and cell.short not in TIMING_CI_CELLS:
            continue
        if table.index_2:
            firsts, seconds = grids.unseen(table.index_1), grids.unseen(table.index_2)
            if subset:
                firsts, seconds = (firsts[0], firsts[-1]), (seconds[0], seconds[-1])
            else:
                # a middle interval of an axis is judged where it is widest
                firsts = tuple(sorted(set(firsts) | {grids.widest(table.index_1)}))
                seconds = tuple(sorted(set(seconds) | {grids.widest(table.index_2)}))
            pairs = [(first, second) for first in firsts for second in seconds]
        else:
            middles = grids.midpoints(table.index_1)
            numbers = range(len(middles))
            if subset:
                if main_entries is None:
                    raise GateError("the CI subset needs the main gate's table")
                numbers = {worst_interval(main_entries, _table_key(cell, table), table.index_1)}
                above = floor_interval(table.index_1, _floored_flags(cell, corner_name, table, data_root))
                if above is not None:
                    numbers.add(above)
            pairs = [(middles[number], None) for number in sorted(numbers)]
        pairs += [pair for pair in fixed_pairs(cell, table, corner_name) if pair not in pairs]
        found.extend((table, pair) for pair in pairs)
    if not found:
        raise GateError(f"{path} holds no constraint table" + (f" of {', '.join(only)}" if only else ""))
    return found


def measured_library(cells, corner_name, data_root, folder):
    """every measured table of the cells, written whole into FOLDER/CORNER whatever signoff/pending leaves out

    Returns the cells written. A cell that the list holds out of the corner
    and that has no measurements there is skipped; any other missing file fails.
    """
    from .characterise import data_path
    from .writer import WriterError, write_library
    found = []
    for name in cells:
        cell = find_cell(name)
        source = data_path(corner_name, cell.name, "extracted", data_root)
        if not source.is_file():
            if pending.cell_absent(cell.name, corner_name):
                continue
            raise GateError(f"{source} is missing")
        try:
            write_library(source, corner_name, folder / corner_name / f"{cell.short}.lib",
                          generator="strecov unseen --measured")
        except WriterError as error:
            raise GateError(str(error)) from None
        found.append(name)
    return found


def _written_tables(cell, corner_name, lib_root):
    path = lib_root / corner_name / f"{cell.short}.lib"
    return {_table_key(cell, table) for table in kit.tables_in(path, cell.name)} if path.is_file() else set()


def run(cells, corner_name, lib_root, folder, subset, workers=None, main_entries=None, data_root=None,
        progress=print, only=(), measured=False):
    corner = kit.corner(corner_name)
    written_root = lib_root
    if measured:
        # the tables left out of lib/ are judged too, from a library of everything measured
        lib_root = folder / "measured"
        cells = measured_library(cells, corner.name, data_root or ROOT / "reports/data", lib_root)
    else:
        # a cell the list holds out of this corner has no written table to judge
        cells = [name for name in cells if not pending.cell_absent(find_cell(name).name, corner.name)]
    if not cells:
        raise GateError(f"no cell is {'measured' if measured else 'written'} at {corner.name}")
    extracted = folder / "extracted"
    netlists.extract([find_cell(name).name for name in cells], extracted)
    jobs, wanted = [], []
    written = {}
    for name in cells:
        cell = find_cell(name)
        written[cell.short] = _written_tables(cell, corner.name, written_root)
        rules = conventions(corner.name, cell.name)
        planned = None
        chosen = [(table, pair, "unseen") for table, pair in
                  targets(cell.name, corner.name, lib_root, subset, main_entries, data_root, only)]
        # the main job runs a fixed pair's four grid points too, to tell the bench from the interpolation
        for table, pair, _ in list(chosen):
            if not subset and pair in fixed_pairs(cell, table, corner.name):
                chosen += [(table, (first, second), "grid") for first, second, _ in around(table, pair)
                           if (table, (first, second), "grid") not in chosen]
        for table, (first, second), role in chosen:
            index_1, index_2 = (first * 1e-9,), () if second is None else (second * 1e-9,)
            if timing_table(table):
                # the characteriser's own jobs, so that the direct runs use its bench and side states
                if planned is None:
                    planned = [job for job in plan_jobs(cell.name, corner.name, "extracted", str(extracted),
                                                        refine=False, rules=rules) if job.kind in TIMING_KINDS]
                table_jobs = [replace(job, index_1=index_1, index_2=index_2, criteria=(WRITTEN_CRITERION,))
                              for job in _timing_jobs(table, planned)]
            else:
                kind, states = _kind(cell, table, rules)
                table_jobs = [Job(cell=cell.name, corner=corner.name, netlist="extracted", kind=kind,
                                  pin=table.pin, level=level, index_1=index_1, index_2=index_2,
                                  conventions=rules, criteria=(WRITTEN_CRITERION,), netlist_folder=str(extracted),
                                  stored=stored)
                              for level, stored in states]
            jobs.extend(table_jobs)
            wanted.append((cell, table, first, second, table_jobs, role))
    outcomes = run_jobs(jobs, workers, progress=progress, run_root=folder / "run")
    outcomes = dict(zip(sorted(jobs, key=job_order), outcomes))
    entries, grid_entries, problems = [], [], []
    for cell, table, first, second, table_jobs, role in wanted:
        values = []
        for job in table_jobs:
            rows, errors, _ = outcomes[job]
            problems.extend(errors)
            values.extend(float(row["value"]) for row in rows if row["table"] == table.table)
        direct = max(values) if len(values) == len(table_jobs) else None
        if table.index_2:
            interpolated = bilinear(table.index_1, table.index_2, table.values, first, second)
        else:
            interpolated = linear(table.index_1, table.values[0], first)
        found = Entry(cell.short, table.pin, table.timing_type, table.table, first, second, direct, interpolated,
                      _table_key(cell, table) in written[cell.short])
        (grid_entries if role == "grid" else entries).append(found)
    if problems:
        raise GateError("direct runs without a result:\n  " + "\n  ".join(problems))
    return entries, grid_entries


def apart(entry, grid_entries):
    """(direct runs at the four grid points around an off-grid pair, their bilinear value at the pair)

    The difference between the pair's direct run and the bilinear value of the
    direct runs around it is the part of its error that lies between grid
    points; the difference of each grid point from the table is the bench's.
    """
    if entry.second is None:
        raise GateError(f"{entry.cell} {entry.timing_type} of {entry.pin}: a 1-D table has no cell around a pair")
    points = {(grid.first, grid.second): grid for grid in grid_entries
              if (grid.cell, grid.pin, grid.timing_type, grid.table) ==
              (entry.cell, entry.pin, entry.timing_type, entry.table)}
    firsts = sorted({first for first, _ in points})
    seconds = sorted({second for _, second in points})
    low_1 = [value for value in firsts if value < entry.first]
    high_1 = [value for value in firsts if value > entry.first]
    low_2 = [value for value in seconds if value < entry.second]
    high_2 = [value for value in seconds if value > entry.second]
    if not (low_1 and high_1 and low_2 and high_2):
        raise GateError(f"{entry.cell} {entry.timing_type} of {entry.pin} at ({entry.first:g}, {entry.second:g}): "
                        "no direct run at the grid points around it")
    index_1, index_2 = (low_1[-1], high_1[0]), (low_2[-1], high_2[0])
    try:
        cell = [[points[(first, second)] for second in index_2] for first in index_1]
    except KeyError as missing:
        raise GateError(f"{entry.cell} {entry.timing_type} of {entry.pin}: no direct run at the grid point "
                        f"{missing}") from None
    if any(grid.direct is None for row in cell for grid in row):
        raise GateError(f"{entry.cell} {entry.timing_type} of {entry.pin}: a grid point has no direct run")
    value = bilinear(index_1, index_2, [[grid.direct for grid in row] for row in cell], entry.first, entry.second)
    return [grid for row in cell for grid in row], value


def _fixed_lines(entries, grid_entries, corner_name):
    lines = []
    for entry in entries:
        fixed = FIXED_PAIRS.get((entry.cell, entry.pin, entry.timing_type, entry.table, corner_name), ())
        if entry.second is None or (entry.first, entry.second) not in fixed:
            continue
        grid, value = apart(entry, grid_entries)
        lines += [f"### {entry.cell} {entry.timing_type} of {entry.pin}, {entry.table}, at "
                  f"({entry.first:g}, {entry.second:g})", "",
                  "| related slew | constrained slew | direct (ns) | table (ns) | direct less table (ps) |",
                  "|---|---|---|---|---|"]
        for point in grid:
            lines.append(f"| {point.first:g} | {point.second:g} | {point.direct:.4f} | {point.interpolated:.4f} | "
                         f"{(point.direct - point.interpolated) * 1e3:+.1f} |")
        lines += [f"| {entry.first:g} | {entry.second:g} | {entry.direct:.4f} | {entry.interpolated:.4f} | "
                  f"{(entry.direct - entry.interpolated) * 1e3:+.1f} |", "",
                  f"Interpolated bilinearly, the direct runs at the four grid points give {value:.4f} ns at the "
                  f"pair, so {(entry.direct - value) * 1e3:+.1f} ps of the pair's direct value lies between grid "
                  f"points, and the direct runs sit {min(point.direct - point.interpolated for point in grid) * 1e3:+.1f} "
                  f"to {max(point.direct - point.interpolated for point in grid) * 1e3:+.1f} ps from the table at "
                  "the grid points.", ""]
    if lines:
        lines = ["## Fixed pairs and the grid points around them", "",
                 "Around each fixed pair of a 2-D table the gate also runs the direct bisection at the four grid "
                 "points of the table's cell that holds it. These runs are reported, not judged.", ""] + lines
    return lines


def write_report(entries, path, command, subset=False, grid_entries=(), corner_name=None, measured=False):
    worst, misses = judge(entries)
    chosen = ("the first and the last interval of each axis of a 2-D table, and of a pulse table the interval "
              "with the largest error in the main job's table and the interval just above the last point "
              f"below the floor (of the setup, hold and non-sequential tables only those of "
              f"{' and '.join(TIMING_CI_CELLS)})" if subset else
              "the first, the second, the widest and the last interval of each axis of a 2-D table in every "
              "combination, and every interval of a 1-D table")
    judged = ("Each measured table, written to lib/ or left out of it, is written whole from reports/data "
              "into the gate's own folder and interpolated bilinearly" if measured else
              "Each written table is interpolated bilinearly")
    lines = [f"# Constraints at unseen slew pairs", "",
             f"Generated by `{command}` (strecov/unseen.py). {judged} "
             f"at slew pairs off its grid, in the middle of {chosen}, and compared with a direct bisection "
             "under the written criterion on a netlist freshly written by `signoff extract` into the gate's "
             f"own folder. The bound is {BOUND_PCT:g}% or {BOUND_PS:g} ps, whichever is larger. Pairs listed "
             "in strecov/unseen.py (FIXED_PAIRS) are judged as well.", "",
             "| cell | pin | timing type | table | related slew | constrained slew | direct (ns) | "
             "table (ns) | error (ps) | bound (ps) | verdict |" + (" in lib/ |" if measured else ""),
             "|---|---|---|---|---|---|---|---|---|---|---|" + ("---|" if measured else "")]
    for entry in entries:
        lines.append(f"| {entry.cell} | {entry.pin} | {entry.timing_type} | {entry.table} | {entry.first:g} | "
                     f"{'' if entry.second is None else f'{entry.second:g}'} | {entry.direct:.4f} | "
                     f"{entry.interpolated:.4f} | {entry.error * 1e3:.1f} | {entry.bound * 1e3:.1f} | "
                     f"{'pass' if entry.passes else 'miss'} |" + (f" {'yes' if entry.written else 'no'} |"
                                                                  if measured else ""))
    lines += ["", f"Worst: {worst.cell} {worst.timing_type} of {worst.pin} ({worst.table}) at "
              f"({worst.first:g}, {'' if worst.second is None else f'{worst.second:g}'}), "
              f"{worst.error * 1e3:.1f} ps against {worst.bound * 1e3:.1f} ps. "
              f"{len(misses)} of {len(entries)} pairs miss.", ""]
    # the CI subset judges the fixed pairs but runs no grid points around them
    if not subset:
        lines += _fixed_lines(entries, grid_entries, corner_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip("\n") + "\n")
    return worst, misses


def write_entries(entries, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(CSV_COLUMNS + (WRITTEN_COLUMN,))
        for entry in entries:
            writer.writerow([entry.cell, entry.pin, entry.timing_type, entry.table, f"{entry.first:.9g}",
                             "" if entry.second is None else f"{entry.second:.9g}", f"{entry.direct:.6f}",
                             f"{entry.interpolated:.6f}", f"{entry.error * 1e3:.2f}", f"{entry.bound * 1e3:.2f}",
                             "pass" if entry.passes else "miss", "yes" if entry.written else "no"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="strecov unseen")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lib", default=str(ROOT / "lib"))
    parser.add_argument("--data", default=str(ROOT / "reports/data"))
    parser.add_argument("--ci", action="store_true", help="the fixed subset CI runs")
    parser.add_argument("--report", default=None)
    parser.add_argument("--table", default=None,
                        help="every entry as CSV; default reports/unseen_CORNER.csv for the main job")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--only", action="append", default=[], metavar="TIMING_TYPE[/PIN[/RELATED_PIN]]",
                        help="judge only these tables (repeatable)")
    parser.add_argument("--measured", action="store_true",
                        help="judge every measured table in reports/data, also those lib/ leaves out")
    arguments = parser.parse_args(argv)
    cells = arguments.cells or (CI_CELLS if arguments.ci else ())
    if not cells:
        parser.error("name the cells, or --ci")
    folder = ROOT / "build/unseen"
    data_root = Path(arguments.data)
    main_table = ROOT / "reports" / f"unseen_{arguments.corner}.csv"
    report = Path(arguments.report) if arguments.report else folder / "report.md"
    # a partial run never replaces the main job's table
    partial = arguments.ci or arguments.only
    table = Path(arguments.table) if arguments.table else (folder / "report.csv" if partial else main_table)
    command = "strecov unseen " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        main_entries = read_entries(main_table) if arguments.ci else None
        entries, grid_entries = run(cells, arguments.corner, Path(arguments.lib), folder, arguments.ci,
                                    arguments.workers, main_entries, data_root, only=tuple(arguments.only),
                                    measured=arguments.measured)
        worst, misses = write_report(entries, report, command, arguments.ci, grid_entries, arguments.corner,
                                     arguments.measured)
        write_entries(entries, table)
    except (GateError, kit.KitError, netlists.NetlistError) as error:
        print(f"unseen pairs: {error}", file=sys.stderr)
        return 2
    print(report.read_text())
    try:
        failing = unlisted(misses, arguments.corner, pending.read())
    except pending.PendingError as error:
        print(f"unseen pairs: {error}", file=sys.stderr)
        return 2
    for entry in misses:
        if entry not in failing:
            print(f"unseen pairs: {entry.cell} {entry.timing_type} of {entry.pin} misses at ({entry.first:g}, "
                  f"{'' if entry.second is None else f'{entry.second:g}'}), left out of lib/ and listed")
    if failing:
        print(f"unseen pairs: {len(failing)} pairs over {BOUND_PCT:g}% or {BOUND_PS:g} ps in tables that lib/ holds "
              "or that signoff/pending does not list with their unseen-pair miss", file=sys.stderr)
        return 1
    return 0


def pending_suffix(entry):
    """the end of the signoff/pending key that leaves the entry's table out"""
    if entry.timing_type == "min_pulse_width" or entry.timing_type.startswith(("setup", "hold")):
        return f"{entry.timing_type}/{entry.pin}"
    return entry.timing_type


def pair_text(entry):
    # rounded as reports/unseen_CORNER.csv keeps it, so a fresh run and the committed table quote alike
    first = float(f"{entry.first:.9g}")
    if entry.second is None:
        return f"{first:g} ns"
    return f"({first:g}, {float(f'{entry.second:.9g}'):g})"


def unlisted(misses, corner_name, rows):
    """the misses that fail the gate: in a written table, or in a left-out one whose row does not quote them

    A measured table that lib/ leaves out may miss while its class stands on
    signoff/pending with a reason that names the unseen-pair gate and the
    table's worst pair.
    """
    worst = {}
    for entry in misses:
        key = (entry.cell, entry.pin, entry.timing_type, entry.table)
        if key not in worst or entry.error / entry.bound > worst[key].error / worst[key].bound:
            worst[key] = entry
    failing = []
    for entry in misses:
        cell = find_cell(entry.cell)
        keys = (f"project:arc:{cell.name}/{corner_name}/{pending_suffix(entry)}",
                f"strecov:liberty:{cell.name}/{corner_name}/present")
        quoted = pair_text(worst[(entry.cell, entry.pin, entry.timing_type, entry.table)])
        listed = [reason for key, reason in rows if key in keys and "unseen-pair" in reason and quoted in reason]
        if entry.written or not listed:
            failing.append(entry)
    return failing


if __name__ == "__main__":
    sys.exit(main())
