import csv
import itertools
import math
import multiprocessing
import os
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, replace
from pathlib import Path

from . import arcs as arc_module
from . import grids, kit
from .arcs import (ArcError, AsyncPulse, ClockPulse, Conventions, Delay, Hold, NonSequentialHold,
                   NonSequentialSetup, Point, Recovery, Removal, Setup)
from .bench import Bench, BenchError, Run, Worker
from .cache import Cache
from .bisection import BisectionError, bisect
from . import cells as cell_module
from .cells import cell as find_cell
from .netlists import NETLIST_KINDS
from .ngspice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("cell", "corner", "netlist", "arc", "timing_type", "pin", "related_pin", "table", "side",
           "index_1", "index_2", "criterion", "value", "unit", "runs", "note")
ARC_KINDS = {"recovery": Recovery, "removal": Removal}
SEQUENCED_KINDS = {"setup": Setup, "hold": Hold}
NON_SEQUENTIAL_KINDS = {"non_seq_setup": NonSequentialSetup, "non_seq_hold": NonSequentialHold}
# an output edge shorter than FINE_SHARE time steps is run again with time
# points a tenth of its length apart around it: with 20 ps steps the rise of
# dfrtp_1 at 0.5 fF came out 38.1 ps, against 32.4 ps with 1 ps steps and
# 32.4 ps with the added points
FINE_SHARE = 10
# a delay job of more points runs in a process of its own
DELAY_SHARED = 16
TIMING_KINDS = ("delay", "setup", "hold", "non_seq_setup", "non_seq_hold")
KINDS = ("recovery", "removal", "clock_pulse", "async_pulse", "capacitance") + TIMING_KINDS
STUDY_KINDS = ("recovery", "removal", "clock_pulse", "async_pulse")

# delay and slew tables are characterised at every corner, on the extracted
# netlists; setup, hold and the non-sequential checks at these corners only
SEQUENCED_CORNERS = ("tt_025C_1v80",)


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    cell: str
    corner: str
    netlist: str
    kind: str  # recovery, removal, clock_pulse, async_pulse, capacitance
    pin: str
    level: int
    index_1: tuple
    index_2: tuple
    conventions: Conventions
    criteria: tuple = arc_module.CRITERIA
    netlist_folder: str = ""
    stored: int = None  # the state a clock pulse stores, where both are measured
    related: str = ""  # a delay arc's input pin
    side: tuple = ()  # a delay arc's input levels before the edge, and the stored state

    @property
    def family(self):
        return {"clock_pulse": "pulse", "async_pulse": "pulse", "non_seq_setup": "setup",
                "non_seq_hold": "hold"}.get(self.kind, self.kind)


def data_path(corner, cell, netlist, data_root=None):
    if netlist not in NETLIST_KINDS:
        raise CharacteriseError(f"unknown netlist kind {netlist}; use one of {NETLIST_KINDS}")
    root = data_root or ROOT / "reports/data"
    folder = root / corner if netlist == "extracted" else root / netlist / corner
    return folder / f"{find_cell(cell).short}.csv"


def _attribute(group, name):
    for attribute in group.attributes:
        if str(attribute.name) == name:
            return float(str(attribute.value).strip('"'))
    raise kit.KitError(f"the kit's header has no {name}")


def conventions(corner_name, cell_name, load=arc_module.CONSTRAINT_LOAD):
    corner = kit.corner(corner_name)
    header = kit.header(corner)
    slews = set()
    for table in kit.kit_tables(corner, cell_name):
        if table.timing_type.startswith(("recovery", "removal", "min_pulse_width")):
            slews.update(table.index_1)
            slews.update(table.index_2)
    if not slews:
        raise kit.KitError(f"the kit gives {cell_name} no recovery, removal or pulse table")
    return Conventions(
        vdd=corner.voltage, largest_slew=max(slews) * 1e-9, smallest_slew=min(slews) * 1e-9,
        threshold=_attribute(header, "input_threshold_pct_rise") / 100,
        slew_low=_attribute(header, "slew_lower_threshold_pct_rise") / 100,
        slew_high=_attribute(header, "slew_upper_threshold_pct_rise") / 100,
        derate=_attribute(header, "slew_derate_from_library"),
        degrade=kit.degrade_pct(corner) / 100, load=load)


def bench_of(job):
    corner = kit.corner(job.corner)
    return Bench(cell=find_cell(job.cell).name, corner=corner.name, section=corner.process,
                 temperature=corner.temperature, vdd=corner.voltage, netlist=job.netlist,
                 family=job.family, netlist_folder=job.netlist_folder)


def arc_of(job):
    if job.kind in ARC_KINDS:
        return ARC_KINDS[job.kind](job.cell, job.pin, job.conventions)
    if job.kind == "clock_pulse":
        return ClockPulse(job.cell, job.level, job.conventions, job.stored)
    if job.kind == "async_pulse":
        return AsyncPulse(job.cell, job.pin, job.level, job.conventions)
    if job.kind in SEQUENCED_KINDS:
        return SEQUENCED_KINDS[job.kind](job.cell, job.pin, job.level == 1, job.conventions, job.stored)
    if job.kind in NON_SEQUENTIAL_KINDS:
        return NON_SEQUENTIAL_KINDS[job.kind](job.cell, job.pin, job.conventions)
    if job.kind == "delay":
        levels, state = job.side
        arc = next(arc for arc in cell_module.delay_arcs(find_cell(job.cell))
                   if (arc.output, arc.related) == (job.pin, job.related))
        return Delay(job.cell, arc, job.level == 1, dict(levels), state, job.conventions)
    raise CharacteriseError(f"unknown job kind {job.kind}")


def plan_jobs(cell_name, corner_name, netlist, netlist_folder="", load=arc_module.CONSTRAINT_LOAD,
              refine=True, rules=None):
    cell = find_cell(cell_name)
    corner = kit.corner(corner_name)
    rules = rules or conventions(corner.name, cell.name, load)
    jobs = []

    def index(pin, timing_type, table, related_pin):
        first, second = kit.constraint_index(corner, cell.name, pin, timing_type, table, related_pin)
        if refine:
            first, second = grids.table_index(timing_type, first, second)
        return tuple(value * 1e-9 for value in first), tuple(value * 1e-9 for value in second)

    common = dict(cell=cell.name, corner=corner.name, netlist=netlist, conventions=rules,
                  netlist_folder=netlist_folder)
    for pin in cell.asynchronous:
        for kind in ("recovery", "removal"):
            first, second = index(pin.name, cell.constraint_type(kind), "rise_constraint", cell.clock)
            jobs.append(Job(kind=kind, pin=pin.name, level=0, index_1=first, index_2=second, **common))
    stored = (None,) if rules.pulse_outputs == "away" else (0, 1)
    for table, level in cell.clock_pulses():
        first, _ = index(cell.clock, "min_pulse_width", table, cell.clock)
        for state in stored:
            jobs.append(Job(kind="clock_pulse", pin=cell.clock, level=level, index_1=first, index_2=(),
                            criteria=arc_module.CRITERIA + ("triangular",), stored=state, **common))
    for pin in cell.asynchronous:
        first, _ = index(pin.name, "min_pulse_width", "fall_constraint", pin.name)
        for clock_level in cell.async_pulse_levels():
            jobs.append(Job(kind="async_pulse", pin=pin.name, level=clock_level, index_1=first,
                            index_2=(), criteria=arc_module.CRITERIA + ("triangular",), **common))
    if netlist == "extracted":
        jobs += delay_jobs(cell, corner, common, refine)
        if corner.name in SEQUENCED_CORNERS:
            jobs += data_constraint_jobs(cell, corner, common, refine)
    first = (rules.smallest_slew,)
    jobs.append(Job(kind="capacitance", pin="", level=0, index_1=first, index_2=(), criteria=("charge",),
                    **common))
    return jobs


def delay_index(corner, cell_name, output, related, table):
    """(input slews, loads) in ns and pF of the kit's delay table of one arc"""
    for kit_table in kit.delay_tables(corner, cell_name):
        if (kit_table.pin, kit_table.related_pin, kit_table.table) == (output, related, table):
            return kit_table.index_1, kit_table.index_2
    raise kit.KitError(f"{kit.library_path(corner).name} {cell_name}: no {table} of {output} from {related}")


def delay_jobs(cell, corner, common, refine=True):
    """delay jobs, one for each side state of each output edge, on the kit's grid of the nearest shipped library"""
    jobs = []
    for arc in cell_module.delay_arcs(cell):
        for rises in (True, False):
            states = cell_module.side_states(cell, arc, rises)
            if not states:
                continue
            table = "cell_rise" if rises else "cell_fall"
            slews, loads = delay_index(corner, cell.name, arc.output, arc.related, table)
            if refine:
                steps = grids.DELAY_STEPS.get((cell.short, arc.output, arc.related, corner.process))
                slews, loads = grids.delay_index(slews, loads, steps)
            for levels, state in states:
                jobs.append(Job(kind="delay", pin=arc.output, level=1 if rises else 0,
                                index_1=tuple(value * 1e-9 for value in slews),
                                index_2=tuple(value * 1e-12 for value in loads), criteria=("thresholds",),
                                related=arc.related, side=(tuple(sorted(levels.items())), state), **common))
    return jobs


def data_constraint_jobs(cell, corner, common, refine=True):
    """the setup, hold and non-sequential tables"""
    jobs = []
    for constraint in cell_module.data_constraints(cell):
        timing_type = constraint.timing_type(cell)
        for table in constraint.tables:
            first, second = kit.constraint_index(corner, cell.name, constraint.pin, timing_type, table,
                                                 constraint.related)
            if refine:
                first, second = grids.table_index(timing_type, first, second)
            stored = (0, 1) if constraint.pin == "SCE" else (None,)
            for state in stored:
                jobs.append(Job(kind=constraint.kind, pin=constraint.pin, level=1 if table == "rise_constraint" else 0,
                                index_1=tuple(value * 1e-9 for value in first),
                                index_2=tuple(value * 1e-9 for value in second), stored=state,
                                related=constraint.related, **common))
    return jobs


def measure_delay(worker, job):
    """delay and slew of one output edge in one side state at every slew and load"""
    bench = bench_of(job)
    arc = arc_of(job)
    rows, errors = [], []
    for slew, load in itertools.product(job.index_1, job.index_2):
        try:
            run, edge = arc.trial(slew, load)
            delay, transition = arc.measure(worker.run(bench, run), edge, slew)
            # the time step limits a fast output edge: run again with time points a tenth of it apart there
            if transition < FINE_SHARE * run.step:
                middle = edge + delay
                run, edge = arc.trial(slew, load, dense=(middle - 1.5 * transition, middle + 1.5 * transition,
                                                         transition / FINE_SHARE))
                delay, transition = arc.measure(worker.run(bench, run), edge, slew)
        except (ArcError, SpiceError, BenchError) as error:
            errors.append(f"delay {job.pin} from {job.related} ({arc.side}) at {slew * 1e9:.6g} ns, "
                          f"{load * 1e12:.6g} pF: {error}")
            continue
        for table, value in zip(arc.tables, (delay, transition)):
            rows.append({
                "cell": bench.cell, "corner": bench.corner, "netlist": job.netlist, "arc": "delay",
                "timing_type": arc.arc.timing_type, "pin": job.pin, "related_pin": job.related,
                "table": table, "side": arc.side, "index_1": f"{slew * 1e9:.6g}",
                "index_2": f"{load * 1e12:.6g}", "criterion": "thresholds", "value": f"{value * 1e9:.6f}",
                "unit": "ns", "runs": 1, "note": ""})
    return rows, errors


def _seed(arc, point, previous, conventions):
    if previous is None:
        return arc.seed(point)
    span = 0.1 * (conventions.full(point.related_slew) + conventions.full(point.constrained_slew)) + 10e-12
    return previous - span, previous + span


def search(arc, point, simulate, criterion, reference, rules, previous=None, found=None):
    """one criterion at one point, seeded from PREVIOUS (the last point's value) and the criteria FOUND there"""
    found = found or {}
    judged = "pass_fail" if criterion == "triangular" else criterion

    def passes(argument):
        trial = arc.trial(argument, point)
        return arc.passes(simulate(trial.run), trial, judged, reference)

    full = rules.full(point.related_slew)
    if criterion == "triangular":
        if not found["pass_fail"].floored:
            return found["pass_fail"]
        return bisect(passes, 0.0, full)
    low, high = _seed(arc, point, previous, rules)
    if criterion == "pushout" and "pass_fail" in found:
        # a width that fails the pass-fail test fails the pushout test too
        low = found["pass_fail"].failing
        high = max(high, found["pass_fail"].value + 0.1 * full + 10e-12)
    return bisect(passes, low, high, floor=full if arc.floor_at_full else None)


def measure_table(worker, job):
    """bisect every point of one table under each criterion, seeding from the last point"""
    bench = bench_of(job)
    arc = arc_of(job)
    rules = job.conventions
    simulate = lambda run: worker.run(bench, run)
    rows, errors = [], []
    last = {}
    second_axis = job.index_2 or (None,)
    for related, constrained in itertools.product(job.index_1, second_axis):
        point = Point(related, related if constrained is None else constrained)
        try:
            reference = arc.reference(simulate, point)
        except (ArcError, SpiceError, BenchError) as error:
            errors.append(f"{job.kind} {job.pin} at {point}: {error}")
            continue
        found = {}
        for criterion in job.criteria:
            try:
                result = search(arc, point, simulate, criterion, reference, rules, last.get(criterion), found)
            except (BisectionError, ArcError, SpiceError, BenchError, KeyError) as error:
                errors.append(f"{job.kind} {job.pin} {criterion} at {point}: {error}")
                continue
            found[criterion] = result
            if criterion != "triangular":
                last[criterion] = result.value
            note = ""
            if criterion != "triangular" and result.floored:
                note = "floored"
            elif criterion == "triangular" and result is found.get("pass_fail"):
                note = "full swing needed"
            rows.append({
                "cell": bench.cell, "corner": bench.corner, "netlist": job.netlist,
                "arc": arc.name, "timing_type": arc.timing_type, "pin": arc.pin,
                "related_pin": arc.related_pin, "table": arc.table,
                "side": " ".join(f"{pin}={level}" for pin, level in sorted(arc.side.items())),
                "index_1": f"{point.related_slew * 1e9:.6g}",
                "index_2": "" if constrained is None else f"{point.constrained_slew * 1e9:.6g}",
                "criterion": criterion, "value": f"{result.value * 1e9:.6f}", "unit": "ns",
                "runs": result.runs, "note": note})
    return rows, errors


def measure_capacitance(worker, job):
    bench = bench_of(job)
    cell = find_cell(job.cell)
    rules = job.conventions
    slew = job.index_1[0]
    full = rules.full(slew)
    state = {pin: 0 for pin in cell.inputs}
    for pin in cell.asynchronous:
        state[pin.name] = 1
    state[cell.data] = cell.asynchronous[0].asserted_q
    state.update(cell.side_inputs)
    state[cell.clock] = 0 if cell.launching_edge == "rise" else 1
    rows = []
    for pin in cell.inputs:
        waves = {name: arc_module.Wave(level, rules) for name, level in state.items()}
        waves[pin] = arc_module.Wave(0, rules)
        first = rules.lead + full / 2
        second = first + rules.settle
        waves[pin].edge(first, slew).edge(second, slew)
        stop = second + rules.settle
        windows = ((pin, first - full / 2, second - full / 2), (pin, second - full / 2, stop))
        run = Run(waveforms=tuple((name, wave.result(stop)) for name, wave in waves.items()),
                  stop=stop, step=rules.step, load=rules.load, windows=windows)
        record = worker.run(bench, run)
        charges = [record["charge"][f"{pin}:{start:.6g}"] for _, start, _ in windows]
        for table, charge in zip(("rise_capacitance", "fall_capacitance"), (charges[0], -charges[1])):
            rows.append({
                "cell": bench.cell, "corner": bench.corner, "netlist": job.netlist,
                "arc": "capacitance", "timing_type": "", "pin": pin, "related_pin": "", "table": table,
                "side": " ".join(f"{name}={level}" for name, level in sorted(state.items()) if name != pin),
                "index_1": "", "index_2": "", "criterion": "charge",
                "value": f"{charge / rules.vdd * 1e12:.7f}", "unit": "pF", "runs": 1, "note": ""})
    return rows, []


def bench_task(jobs, folder, cache_folder=None):
    """all jobs of one bench in a fresh process, which loads the bench once

    ngspice parses each further circuit more slowly than the last in one
    process (12, 30, 57 s for three benches at tt), so a process serves one
    bench and exits.
    """
    os.environ["OMP_NUM_THREADS"] = "1"
    worker = Worker(folder, Cache(cache_folder) if cache_folder else None)
    results = []
    for job in jobs:
        before = worker.simulated
        if job.kind == "capacitance":
            rows, errors = measure_capacitance(worker, job)
        elif job.kind == "delay":
            rows, errors = measure_delay(worker, job)
        else:
            rows, errors = measure_table(worker, job)
        results.append((rows, errors, worker.simulated - before))
    return results


def job_order(job):
    stored = -1 if job.stored is None else job.stored
    return (job.cell, job.netlist, job.family, job.kind, job.pin, job.level, stored, job.related, str(job.side))


def _group(job):
    """jobs that share one process: a bench, or one table of the timing families, which are long

    A side state of a delay table with more than DELAY_SHARED points takes a
    process of its own, because sdfrtn_1 has 16 states on one edge of its
    clear arc. Smaller jobs share the table's process and its model load.
    """
    if job.kind == "delay" and _points(job) > DELAY_SHARED:
        return (bench_of(job), job.kind, job.pin, job.related, job.level, arc_of(job).side.replace(" ", "_"))
    if job.kind in TIMING_KINDS:
        return (bench_of(job), job.kind, job.pin, job.related, job.level)
    return (bench_of(job),)


def _points(job):
    return len(job.index_1) * max(1, len(job.index_2)) * len(job.criteria)


def _minutes(seconds):
    return f"{seconds / 60:.1f} min"


def run_jobs(jobs, workers=None, progress=print, run_root=None, cache_folder=None):
    """run jobs grouped by bench over a pool of processes; a crashed task is retried once

    Each finished bench is reported with the jobs done, the total and the time
    left, estimated from the share of table points done so far.
    """
    workers = workers or max(1, os.cpu_count() or 1)
    run_root = Path(run_root or ROOT / "build/run")
    groups = {}
    for job in sorted(jobs, key=job_order):
        groups.setdefault(_group(job), []).append(job)
    results = {}
    attempts = dict.fromkeys(groups, 0)
    pending = list(groups)
    context = multiprocessing.get_context("spawn")
    start = time.monotonic()
    total = len(jobs)
    weight = {job: _points(job) for job in jobs}
    work, done = sum(weight.values()), 0
    while pending:
        broken = []
        # the longest groups start first, so that no long one is left alone at the end
        pending.sort(key=lambda key: -sum(weight[job] for job in groups[key]))
        with ProcessPoolExecutor(max_workers=workers, mp_context=context, max_tasks_per_child=1) as pool:
            futures = {}
            for key in pending:
                bench = key[0]
                name = "-".join([find_cell(bench.cell).short, bench.corner, bench.netlist, bench.family,
                                 *(str(part) for part in key[1:])])
                futures[pool.submit(bench_task, groups[key], run_root / name, cache_folder)] = key
            for future in as_completed(futures):
                key = futures[future]
                bench = key[0]
                try:
                    outcome = future.result()
                except BrokenProcessPool:
                    broken.append(key)
                    continue
                runs = errors = 0
                for job, (rows, job_errors, simulated) in zip(groups[key], outcome):
                    results[job] = (rows, job_errors, simulated)
                    runs += simulated
                    errors += len(job_errors)
                    done += weight[job]
                elapsed = time.monotonic() - start
                left = elapsed * (work - done) / done
                progress(f"[{len(results)}/{total} jobs, {_minutes(elapsed)} gone, {_minutes(left)} left] "
                         f"{find_cell(bench.cell).short} {bench.netlist} {' '.join([bench.family, *map(str, key[2:])])}: "
                         f"{len(groups[key])} jobs, {runs} runs" + (f", {errors} errors" if errors else ""))
        for key in broken:
            attempts[key] += 1
            if attempts[key] > 1:
                raise CharacteriseError(f"a worker crashed twice on the {key[0].family} bench of {key[0].cell}")
        pending = broken
    return [results[job] for job in sorted(jobs, key=job_order)]


def _point(row):
    return (row["cell"], row["arc"], row["pin"], row["related_pin"], row["table"], row["index_1"],
            row["index_2"], row["criterion"])


def _order_rows(rows):
    return sorted(rows, key=lambda row: (
        row["arc"], row["pin"], row["table"], row["criterion"], float(row["index_1"] or 0),
        float(row["index_2"] or 0), row["side"]))


def combine(rows):
    """every side state of every point, once, in a fixed order

    A table measured at several side states keeps a row for each, so that the
    writer can take the worse and the kit gate the kit's own state.
    """
    kept = {}
    for row in rows:
        key = _point(row) + (row["side"],)
        if key in kept:
            raise CharacteriseError(f"{row['cell']} {row['arc']} of {row['pin']} at {row['index_1']} "
                                    f"{row['index_2']} ({row['side'] or 'no side state'}) was measured twice")
        kept[key] = row
    return _order_rows(kept.values())


def worst_states(rows):
    """the worse side state of each point, as the library is written"""
    kept = {}
    for row in rows:
        key = _point(row)
        if key not in kept or float(row["value"]) > float(kept[key]["value"]):
            kept[key] = row
    return _order_rows(kept.values())


def write_rows(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".csv.part")
    with open(temporary, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    os.replace(temporary, path)


def _pulse_table(job):
    """the written table a pulse job measures one side state of"""
    if job.kind == "clock_pulse":
        return (job.cell, job.netlist, job.pin, job.level)
    return (job.cell, job.netlist, job.pin)


def knee_points(jobs, outcomes, corner_name, step=grids.PULSE_STEP):
    """points a pulse table gains where the bound between points needs them

    Above the floor a width is slew/0.6, a straight line that needs no point
    between, so only the intervals of the kit's first interval whose lower end
    is measured below the floor, the bend among them, are cut into steps no
    wider than step (ns). Returns (job, added slews in seconds) for every side
    state of such a table.
    """
    from .writer import WRITTEN_CRITERION
    tables = {}
    for job, (rows, _, _) in zip(jobs, outcomes):
        if job.kind in ("clock_pulse", "async_pulse"):
            tables.setdefault(_pulse_table(job), []).append((job, rows))
    added = []
    for members in tables.values():
        job = members[0][0]
        table = "rise_constraint" if job.kind == "clock_pulse" and job.level == 1 else "fall_constraint"
        kit_first, _ = kit.constraint_index(kit.corner(corner_name), job.cell, job.pin, "min_pulse_width", table)
        worst = {}
        for _, rows in members:
            for row in rows:
                if row["criterion"] != WRITTEN_CRITERION:
                    continue
                slew = float(row["index_1"])
                if slew not in worst or float(row["value"]) > float(worst[slew]["value"]):
                    worst[slew] = row
        slews = sorted(worst)
        points = []
        for low, high in zip(slews, slews[1:]):
            if high > kit_first[1] + 1e-12 or worst[low]["note"] == "floored":
                continue
            pieces = math.ceil(round((high - low) / step, 9))
            points += [round(low + (high - low) * piece / pieces, 12) for piece in range(1, pieces)]
        if points:
            added += [(member, tuple(point * 1e-9 for point in points)) for member, _ in members]
    return added


def _table_of(row):
    return (row["arc"], row["timing_type"], row["pin"], row["related_pin"], row["table"])


def read_rows(path):
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


def characterise(cells, corner_name, netlists, workers=None, progress=print, netlist_folder="",
                 data_root=None, classes=None, kinds=None):
    """measure CELLS at a corner; CLASSES (cell -> arc classes), where given, limits the constraint tables

    With KINDS only jobs of those kinds run, and their rows replace the rows of
    the same tables in the cell's existing measurements, which must exist.
    """
    jobs = []
    for cell_name, netlist in itertools.product(cells, netlists):
        planned = plan_jobs(cell_name, corner_name, netlist, netlist_folder)
        if kinds is not None:
            planned = [job for job in planned if job.kind in kinds]
            if not planned:
                continue
        if classes is not None:
            wanted = classes.get(find_cell(cell_name).name, set())
            planned = [job for job in planned if job.kind == "capacitance" or job.kind in wanted]
            if all(job.kind == "capacitance" for job in planned):
                raise CharacteriseError(f"{cell_name} has no table of {', '.join(sorted(wanted)) or 'no class'} "
                                        "to measure")
        jobs.extend(planned)
    outcomes = run_jobs(jobs, workers, progress)
    jobs = sorted(jobs, key=job_order)

    # points near the bend of each pulse table, in a second pass
    extra = [replace(job, index_1=points) for job, points in knee_points(jobs, outcomes, corner_name)]
    if extra:
        progress(f"{len(extra)} pulse jobs gain points below the floor")
        outcomes = outcomes + run_jobs(extra, workers, progress)
        jobs = jobs + sorted(extra, key=job_order)
    return _write_outcomes(jobs, outcomes, corner_name, data_root, kinds)


def study(cells, corner_name, netlist, workers=None, progress=print, data_root=None):
    """the recovery, removal and pulse tables at the kit's own points, with no knee pass

    A study compares a netlist with the kit at the kit's points only, so it
    needs neither the refined grid nor the points near the floor.
    """
    jobs = [job for cell_name in cells for job in plan_jobs(cell_name, corner_name, netlist, refine=False)
            if job.kind in STUDY_KINDS]
    outcomes = run_jobs(jobs, workers, progress)
    return _write_outcomes(sorted(jobs, key=job_order), outcomes, corner_name, data_root)


def _write_outcomes(jobs, outcomes, corner_name, data_root, kinds=None):
    by_target = {}
    problems = []
    for job, (rows, errors, _) in zip(jobs, outcomes):
        by_target.setdefault((job.cell, job.netlist), []).extend(rows)
        problems.extend(f"{find_cell(job.cell).short} {job.netlist}: {error}" for error in errors)
    # a table with a failed point is never written, so the last good one stays
    if problems:
        raise CharacteriseError("points without a result:\n  " + "\n  ".join(problems))
    written = []
    for (cell_name, netlist), rows in sorted(by_target.items()):
        path = data_path(corner_name, cell_name, netlist, data_root)
        if kinds is not None:
            if not path.is_file():
                raise CharacteriseError(f"{path} does not exist, so only some kinds cannot be measured into it")
            measured = {_table_of(row) for row in rows}
            rows = [row for row in read_rows(path) if _table_of(row) not in measured] + rows
        write_rows(path, combine(rows))
        written.append(path)
    return written


def _recovery_at_load(cell_name, corner_name, load, folder):
    job = next(job for job in plan_jobs(cell_name, corner_name, "extracted", load=load, refine=False)
               if job.kind == "recovery")
    # the largest loads slow Q beyond the usual settling window, so every load gets a longer one
    job = replace(job, criteria=arc_module.CRITERIA,
                  conventions=replace(job.conventions, settle_share=1.5))
    rows, errors = measure_table(Worker(folder), job)
    return load, [row for row in rows if row["criterion"] == "pushout"], errors


def load_study(cell_name, corner_name, loads, workers=None, data_root=None):
    """pushout recovery at each output load against the kit's recovery table"""
    cell = find_cell(cell_name)
    corner = kit.corner(corner_name)
    tables = [table for table in kit.kit_tables(corner, cell.name)
              if table.timing_type == cell.constraint_type("recovery")]
    context = multiprocessing.get_context("spawn")
    found = []
    with ProcessPoolExecutor(max_workers=workers or os.cpu_count(), mp_context=context,
                             max_tasks_per_child=1) as pool:
        futures = [pool.submit(_recovery_at_load, cell.name, corner.name, load,
                               ROOT / "build/run" / f"load-{corner.name}-{index}")
                   for index, load in enumerate(loads)]
        for future in futures:
            load, rows, errors = future.result()
            for row in rows:
                table = next(table for table in tables if table.pin == row["pin"])
                theirs = table.value(row["index_1"], row["index_2"])
                found.append({"load_pf": f"{load * 1e12:.7f}", "index_1": row["index_1"],
                              "index_2": row["index_2"], "value": row["value"], "kit": f"{theirs:.7f}",
                              "error_pct": f"{abs(float(row['value']) - theirs) / abs(theirs) * 100:.2f}",
                              "note": ""})
            # a point without a result is kept as a failure of that load, never as a value
            for error in errors:
                found.append({"load_pf": f"{load * 1e12:.7f}", "index_1": "", "index_2": "", "value": "",
                              "kit": "", "error_pct": "", "note": f"failed: {error}"})
    path = (data_root or ROOT / "reports/data") / corner.name / "load_study.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(found[0]))
        writer.writeheader()
        writer.writerows(found)
    return path
