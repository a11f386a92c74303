import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from . import grids, kit, netlists
from .cells import cell as find_cell
from .characterise import Job, _order, conventions, run_jobs
from .interpolate import bilinear, linear
from .writer import WRITTEN_CRITERION

ROOT = Path(__file__).resolve().parent.parent
BOUND_PCT = 5.0
BOUND_PS = 2.0
CI_CELLS = ("dfrtp_1", "dfrtp_4", "dfstp_2", "dfbbn_2", "sdfrtn_1", "dlrtn_1")


class GateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Entry:
    cell: str
    pin: str
    timing_type: str
    table: str
    first: float  # related slew, ns
    second: float  # constrained slew, ns; None on a 1-D table
    direct: float  # ns
    interpolated: float  # ns

    @property
    def error(self):
        return abs(self.interpolated - self.direct)

    @property
    def bound(self):
        """5% or 2 ps, whichever is larger"""
        return max(BOUND_PCT / 100 * abs(self.direct), BOUND_PS * 1e-3)

    @property
    def passes(self):
        return self.error <= self.bound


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


def _kind(cell, table):
    if table.timing_type.startswith("recovery"):
        return "recovery", (0,)
    if table.timing_type.startswith("removal"):
        return "removal", (0,)
    if table.pin == cell.clock:
        return "clock_pulse", (1 if table.table == "rise_constraint" else 0,)
    return "async_pulse", cell.async_pulse_levels()


def targets(cell_name, corner_name, lib_root, subset):
    """(written table, slew pair) for every pair the gate runs"""
    cell = find_cell(cell_name)
    path = lib_root / corner_name / f"{cell.short}.lib"
    if not path.is_file():
        raise GateError(f"{path} is missing")
    found = []
    for table in kit.tables_in(path, cell.name):
        if not table.timing_type.startswith(("recovery", "removal", "min_pulse_width")):
            continue
        firsts, seconds = grids.unseen(table.index_1), grids.unseen(table.index_2) if table.index_2 else (None,)
        pairs = [(first, second) for first in firsts for second in seconds]
        # a 1-D table is cheap to judge in every interval, which finds a bend the fixed pairs miss
        if not table.index_2:
            pairs = [(middle, None) for middle in grids.midpoints(table.index_1)]
        if subset:
            pairs = [(firsts[-1], seconds[-1])]
            # the points near (0.01, 0.01) that the dfstp_2 fault moves
            if cell.short == "dfstp_2" and table.index_2:
                pairs.append((grids.midpoints(table.index_1)[0],
                              grids.midpoints(table.index_2)[0] if table.index_2 else None))
        found.extend((table, pair) for pair in pairs)
    if not found:
        raise GateError(f"{path} holds no constraint table")
    return found


def run(cells, corner_name, lib_root, folder, subset, workers=None):
    corner = kit.corner(corner_name)
    extracted = folder / "extracted"
    netlists.extract([find_cell(name).name for name in cells], extracted)
    jobs, wanted = [], []
    for name in cells:
        cell = find_cell(name)
        rules = conventions(corner.name, cell.name)
        for table, (first, second) in targets(cell.name, corner.name, lib_root, subset):
            kind, levels = _kind(cell, table)
            for level in levels:
                job = Job(cell=cell.name, corner=corner.name, netlist="extracted", kind=kind, pin=table.pin,
                          level=level, index_1=(first * 1e-9,),
                          index_2=() if second is None else (second * 1e-9,),
                          conventions=rules, criteria=(WRITTEN_CRITERION,), netlist_folder=str(extracted))
                jobs.append(job)
            wanted.append((cell, table, first, second, [job for job in jobs[-len(levels):]]))
    outcomes = dict(zip(sorted(jobs, key=_order), run_jobs(jobs, workers, progress=lambda line: None)))
    entries, problems = [], []
    for cell, table, first, second, table_jobs in wanted:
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
        entries.append(Entry(cell.short, table.pin, table.timing_type, table.table, first, second, direct,
                             interpolated))
    if problems:
        raise GateError("direct runs without a result:\n  " + "\n  ".join(problems))
    return entries


def write_report(entries, path, command):
    worst, misses = judge(entries)
    lines = [f"# Constraints at unseen slew pairs", "",
             f"Generated by `{command}` (strecov/unseen.py). Each written table is interpolated bilinearly "
             "at slew pairs off its grid, in the middle of the second interval and of the last interval of "
             "each axis, and compared with a direct bisection under the written criterion on a netlist "
             f"freshly written by `signoff extract` into the gate's own folder. The bound is {BOUND_PCT:g}% "
             f"or {BOUND_PS:g} ps, whichever is larger.", "",
             "| cell | pin | timing type | table | related slew | constrained slew | direct (ns) | "
             "table (ns) | error (ps) | bound (ps) | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for entry in entries:
        lines.append(f"| {entry.cell} | {entry.pin} | {entry.timing_type} | {entry.table} | {entry.first:g} | "
                     f"{'' if entry.second is None else f'{entry.second:g}'} | {entry.direct:.4f} | "
                     f"{entry.interpolated:.4f} | {entry.error * 1e3:.1f} | {entry.bound * 1e3:.1f} | "
                     f"{'pass' if entry.passes else 'miss'} |")
    lines += ["", f"Worst: {worst.cell} {worst.timing_type} of {worst.pin} ({worst.table}) at "
              f"({worst.first:g}, {'' if worst.second is None else f'{worst.second:g}'}), "
              f"{worst.error * 1e3:.1f} ps against {worst.bound * 1e3:.1f} ps. "
              f"{len(misses)} of {len(entries)} pairs miss."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return worst, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="strecov unseen")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lib", default=str(ROOT / "lib"))
    parser.add_argument("--ci", action="store_true", help="the fixed subset CI runs")
    parser.add_argument("--report", default=None)
    parser.add_argument("--workers", type=int, default=None)
    arguments = parser.parse_args(argv)
    cells = arguments.cells or (CI_CELLS if arguments.ci else ())
    if not cells:
        parser.error("name the cells, or --ci")
    folder = ROOT / "build/unseen"
    report = Path(arguments.report) if arguments.report else folder / "report.md"
    command = "strecov unseen " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        entries = run(cells, arguments.corner, Path(arguments.lib), folder, arguments.ci, arguments.workers)
        worst, misses = write_report(entries, report, command)
    except (GateError, kit.KitError, netlists.NetlistError) as error:
        print(f"unseen pairs: {error}", file=sys.stderr)
        return 2
    print(report.read_text())
    if misses:
        print(f"unseen pairs: {len(misses)} pairs over {BOUND_PCT:g}% or {BOUND_PS:g} ps", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
