import argparse
import multiprocessing
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bisection, kit, netlists
from .bench import BenchError, Worker
from .cells import cell as find_cell
from .characterise import (CharacteriseError, Job, arc_of, bench_of, conventions, data_path, job_order,
                           read_rows, run_jobs, worst_states)
from .ngspice import SpiceError
from .writer import WRITTEN_CRITERION

ROOT = Path(__file__).resolve().parent.parent
PROCESS = "ff"
VOLTAGE = 1.95
TEMPERATURES = (100, 105, 110, 115, 120, 125, 130, 135, 140)
# coarser steps down to the kit's coldest library, which place the turn
BELOW = (-40, -20, 0, 20, 40, 60, 80)
# the corners whose committed tables the direct runs are compared with
COMMITTED = ("ff_100C_1v95", "ff_125C_1v95")
CRITERIA = ("pass_fail", "pushout")
RESOLUTION_PS = bisection.RESOLUTION * 1e12
KELVIN = 273.15
_OPTION_TEMPERATURE = re.compile(r"^(?:stdout\s+)?temp\s*=\s*([-+0-9.eE]+)\s*$")


class TrendError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    cell: str
    kind: str
    pin: str
    related_slew: float  # ns
    constrained_slew: float  # ns

    @property
    def name(self):
        return f"{self.cell} {self.kind} of {self.pin} at ({self.related_slew:g}, {self.constrained_slew:g})"


POINTS = (
    Point("sdfrtn_1", "removal", "RESET_B", 0.01, 0.01),
    Point("dfrtp_1", "removal", "RESET_B", 1.5, 1.5),
    Point("dfrtp_4", "removal", "RESET_B", 1.5, 1.5),
)


@dataclass(frozen=True)
class Fit:
    temperatures: tuple  # C
    values: tuple  # ps
    fitted: tuple  # ps
    slopes: tuple  # ps/C of the fit at the first and the last temperature
    turn: float  # C where the fitted slope is zero inside the range, or None

    @property
    def residuals(self):
        return tuple(value - fitted for value, fitted in zip(self.values, self.fitted))

    @property
    def worst(self):
        """(temperature, residual) of the largest residual by size, the first of equals"""
        return max(zip(self.temperatures, self.residuals), key=lambda pair: abs(pair[1]))

    @property
    def smooth(self):
        return abs(self.worst[1]) <= RESOLUTION_PS


def corner_name(process, temperature, voltage):
    """PROCESS_TEMPC_VvFF, as the kit names its libraries (ff_110C_1v95, ss_n40C_1v60)"""
    degrees = round(temperature)
    if degrees != temperature:
        raise TrendError(f"{temperature} C is not a whole number of degrees, which a corner name needs")
    millivolts = round(voltage * 1000)
    if millivolts % 10:
        raise TrendError(f"{voltage} V is not a whole number of 10 mV, which a corner name needs")
    degrees = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
    return f"{process}_{degrees}C_{millivolts // 1000}v{millivolts % 1000 // 10:02d}"


def study_corners(temperatures, process=PROCESS, voltage=VOLTAGE):
    """the kit corner of each temperature; a name that resolves to another temperature or voltage fails"""
    found = []
    for temperature in temperatures:
        corner = kit.corner(corner_name(process, temperature, voltage))
        if (corner.process, corner.temperature, corner.voltage) != (process, temperature, voltage):
            raise TrendError(f"{corner.name} resolves to {corner.process} at {corner.temperature:g} C and "
                             f"{corner.voltage:g} V, not {process} at {temperature:g} C and {voltage:g} V")
        found.append(corner)
    return found


def fit(temperatures, values):
    """least-squares quadratic in temperature (C) through values (ps)

    At least four temperatures are needed, one more than the coefficients,
    or every residual would be zero by construction.
    """
    temperatures, values = tuple(temperatures), tuple(values)
    if len(temperatures) != len(values):
        raise TrendError(f"{len(temperatures)} temperatures against {len(values)} values")
    if len(temperatures) < 4:
        raise TrendError(f"{len(temperatures)} temperatures cannot judge a quadratic; at least 4 are needed")
    if any(value is None for value in values):
        raise TrendError("a temperature has no value")
    if not all(np.isfinite(values)) or not all(np.isfinite(temperatures)):
        raise TrendError("a temperature or value is not a finite number")
    if any(later <= earlier for earlier, later in zip(temperatures, temperatures[1:])):
        raise TrendError("the temperatures must rise without repeats")

    # centred and scaled, so that the fit stays well conditioned
    middle = (temperatures[0] + temperatures[-1]) / 2
    half = (temperatures[-1] - temperatures[0]) / 2
    scaled = np.array([(temperature - middle) / half for temperature in temperatures])
    matrix = np.vstack([np.ones_like(scaled), scaled, scaled ** 2]).T
    (constant, linear, square), *_ = np.linalg.lstsq(matrix, np.array(values, dtype=float), rcond=None)
    fitted = tuple(float(value) for value in matrix @ np.array([constant, linear, square]))
    slopes = tuple(float((linear + 2 * square * end) / half) for end in (-1, 1))
    turn = None
    if square != 0:
        vertex = -linear / (2 * square)
        if -1 < vertex < 1:
            turn = float(middle + vertex * half)
    return Fit(temperatures, values, fitted, slopes, turn)


def circuit_temperature(lines):
    """the circuit temperature in C from the output of ngspice's option command, which gives kelvin"""
    found = [match.group(1) for match in map(_OPTION_TEMPERATURE.match, (line.strip() for line in lines))
             if match]
    if len(found) != 1:
        raise TrendError(f"ngspice's option output gives {len(found)} temperatures, not one: "
                         f"{' | '.join(line.strip() for line in lines)[:200]}")
    return float(found[0]) - KELVIN


def deck_temperature(deck):
    """the temperature of the .temp line of a rendered deck"""
    found = re.findall(r"^\.temp\s+(\S+)\s*$", deck, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise TrendError(f"the deck holds {len(found)} .temp lines, not one")
    return float(found[0])


def _simulated_temperature(bench, folder):
    """load a bench in this process, run a short transient and ask ngspice for the circuit's temperature

    ngspice applies .temp when an analysis sets up the circuit, and reports
    the default of 27 C before, so the option command is read after a run.
    """
    worker = Worker(folder)
    worker.load(bench)
    spice = worker.spice
    try:
        spice.checked("tran 1p 20p")
        return circuit_temperature(spice.checked("option"))
    finally:
        spice.command("destroy all")


def check_temperatures(jobs, folder, workers):
    """every deck's .temp against its corner, and ngspice's circuit temperature on one bench a corner"""
    for job in jobs:
        wanted = kit.corner(job.corner).temperature
        if deck_temperature(bench_of(job).deck) != wanted:
            raise TrendError(f"the {job.kind} deck of {job.cell} at {job.corner} does not set {wanted:g} C")
    chosen = {}
    for job in sorted(jobs, key=job_order):
        chosen.setdefault(job.corner, bench_of(job))
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context, max_tasks_per_child=1) as pool:
        futures = {corner: pool.submit(_simulated_temperature, bench, folder / f"temperature-{corner}")
                   for corner, bench in chosen.items()}
        found = {}
        for corner, future in futures.items():
            try:
                found[corner] = future.result()
            except (SpiceError, BenchError, netlists.NetlistError, BrokenProcessPool) as error:
                raise TrendError(f"the temperature of {corner} could not be read from ngspice: {error}") from None
    for corner, degrees in found.items():
        wanted = kit.corner(corner).temperature
        if abs(degrees - wanted) > 1e-6:
            raise TrendError(f"ngspice runs the bench of {corner} at {degrees:g} C, not {wanted:g} C")
    return found


def job_at(point, corner, extracted):
    cell = find_cell(point.cell)
    return Job(cell=cell.name, corner=corner.name, netlist="extracted", kind=point.kind, pin=point.pin, level=0,
               index_1=(point.related_slew * 1e-9,), index_2=(point.constrained_slew * 1e-9,),
               conventions=conventions(corner.name, cell.name), criteria=CRITERIA,
               netlist_folder=str(Path(extracted).resolve()))


def value_of(rows, criterion):
    """the one value (ns) of a criterion among a direct run's rows; none or several fail"""
    found = [float(row["value"]) for row in rows if row["criterion"] == criterion]
    if len(found) != 1:
        raise TrendError(f"{len(found)} {criterion} values where one was expected")
    return found[0]


def run(temperatures, folder, workers=None, progress=print, points=POINTS):
    """direct bisections of every point at every temperature

    Returns ({(point, temperature): {criterion: ns}}, {corner: C from ngspice},
    simulated runs, runs in all).
    """
    corners = study_corners(temperatures)
    extracted = folder / "extracted"
    netlists.extract(sorted({find_cell(point.cell).name for point in points}), extracted)
    jobs = {(point, corner.temperature): job_at(point, corner, extracted) for point in points for corner in corners}

    # a series is one method at every temperature, or its steps would mix the two
    for point in points:
        if len({jobs[(point, corner.temperature)].conventions for corner in corners}) != 1:
            raise TrendError(f"{point.name}: the conventions differ between the corners of the series")
    progress(f"checking the temperature of {len(corners)} corners")
    simulated_temperatures = check_temperatures(jobs.values(), folder, workers)
    ordered = sorted(jobs.values(), key=job_order)
    outcomes = dict(zip(ordered, run_jobs(ordered, workers, progress=progress, run_root=folder / "run",
                                          cache_folder=folder / "cache")))
    values, problems = {}, []
    simulated = total = 0
    for (point, temperature), job in jobs.items():
        rows, errors, runs = outcomes[job]
        simulated += runs
        total += sum(int(row["runs"]) for row in rows)
        problems.extend(f"{point.name} at {job.corner}: {error}" for error in errors)
        if errors:
            continue
        try:
            values[(point, temperature)] = {criterion: value_of(rows, criterion) for criterion in CRITERIA}
        except TrendError as error:
            problems.append(f"{point.name} at {job.corner}: {error}")
    if problems:
        raise TrendError("direct runs without a result:\n  " + "\n  ".join(problems))
    return values, simulated_temperatures, simulated, total


def committed_value(point, corner_name_, data_root):
    """the written value (worse side state, written criterion) of reports/data at the point, in ns"""
    cell = find_cell(point.cell)
    path = data_path(corner_name_, cell.name, "extracted", data_root)
    if not path.is_file():
        raise TrendError(f"{path} is missing")
    rules = conventions(corner_name_, cell.name)
    probe = Job(cell=cell.name, corner=corner_name_, netlist="extracted", kind=point.kind, pin=point.pin,
                level=0, index_1=(), index_2=(), conventions=rules)
    arc = arc_of(probe)
    found = []
    for row in worst_states(read_rows(path)):
        try:
            at = (float(row["index_1"]), float(row["index_2"]))
        except ValueError:
            continue
        if ((row["pin"], row["related_pin"], row["timing_type"], row["table"], row["criterion"])
                == (arc.pin, arc.related_pin, arc.timing_type, arc.table, WRITTEN_CRITERION)
                and at == (point.related_slew, point.constrained_slew)):
            found.append(float(row["value"]))
    if len(found) != 1:
        raise TrendError(f"{path} holds {len(found)} {WRITTEN_CRITERION} values of {point.name}, not one")
    return found[0], arc


def lowest(temperatures, values):
    """(temperature, value) of the least value, the first of equals"""
    if not temperatures or len(temperatures) != len(values) or any(value is None for value in values):
        raise TrendError("the lowest value needs one value at every temperature")
    return min(zip(temperatures, values), key=lambda pair: pair[1])


def _ns(value):
    return f"{value:.5f}"


def _place(temperatures, coldest):
    """where a least value lies, in words"""
    index = temperatures.index(coldest)
    if 0 < index < len(temperatures) - 1:
        return f"{coldest:g} (between {temperatures[index - 1]:g} and {temperatures[index + 1]:g})"
    return f"{coldest:g} (an end of the range)"


def write_report(values, simulated_temperatures, data_root, path, command, runs, points=POINTS,
                 judged=TEMPERATURES, below=BELOW):
    coldest, hottest = kit.temperature_range()
    everything = tuple(sorted(set(below) | set(judged)))
    libraries = sorted({kit.library_path(corner).name for corner in study_corners(everything)})
    simulated, total = runs
    lines = ["# Removal against temperature at ff, 1.95 V", "",
             f"Generated by `{command}` (strecov/trend.py). Each point is bisected directly under both "
             f"criteria at {len(everything)} temperatures at {VOLTAGE:.2f} V on the kit's {PROCESS} device "
             f"models, from {judged[0]:g} C to {judged[-1]:g} C in steps of {judged[1] - judged[0]:g} C, "
             f"where the step of the trend tables lies, and from {below[0]:g} C to {judged[0]:g} C in steps "
             f"of {below[1] - below[0]:g} C. The netlist is written afresh by `signoff extract` into "
             "build/trend, and the jobs are those of the unseen-pair gate, with each corner's conventions "
             f"from the header and index values of {' and '.join(libraries)}, which the study checks are "
             f"the same at every temperature. The kit's cell libraries stop at {coldest:g} C and {hottest:g} C, so the temperatures "
             f"above {hottest:g} C lie outside them and the device models are extrapolated there. The study "
             f"made {total} ngspice runs, {simulated} of them simulated in this invocation and the rest read "
             "from its own cache in build/trend/cache.", "",
             "Every deck sets .temp to its corner's temperature. For one bench at each corner ngspice "
             "reported that temperature after a short transient (its option command gives the default of "
             "27 C until an analysis has set the circuit up).", "",
             f"A quadratic in temperature is fitted by least squares to the {WRITTEN_CRITERION} values of a "
             f"point from {judged[0]:g} C to {judged[-1]:g} C. The point is smooth in temperature when every "
             f"residual is at most {RESOLUTION_PS:g} ps, the bisection's resolution, and scattered otherwise. "
             "The fitted slope is given at both ends, and the temperature where it changes sign where that "
             "lies inside the range. Over the whole run the lowest value places the turn. The committed "
             f"values are the written ones (worse side state, {WRITTEN_CRITERION}) of reports/data, and the "
             f"kit's values are those of its {PROCESS} tables at {VOLTAGE:.2f} V at the same point.", ""]
    verdicts = ["## Verdicts", "",
                f"| point | verdict | largest residual (ps) | at (C) | slope at {judged[0]:g} C and "
                f"{judged[-1]:g} C (ps/C) | slope changes sign at (C) | {COMMITTED[0]} to {COMMITTED[1]}, "
                "direct (ps) | the same, committed (ps) |", "|---|---|---|---|---|---|---|---|"]
    turns = ["## Turn", "",
             f"| point | lowest {WRITTEN_CRITERION} (ns) | at (C) | {below[0]:g} C to {judged[0]:g} C, direct (ps) "
             "| the same step in the kit (ns) |", "|---|---|---|---|---|"]
    sections = []
    fits = {}
    for point in points:
        cell = find_cell(point.cell)
        series = {temperature: values[(point, temperature)] for temperature in everything}
        found = fit(judged, [series[temperature][WRITTEN_CRITERION] * 1e3 for temperature in judged])
        fits[point] = found
        committed = {}
        for name in COMMITTED:
            committed[kit.corner(name).temperature], arc = committed_value(point, name, data_root)
        cold, hot = (kit.corner(name).temperature for name in COMMITTED)
        direct_step = (series[hot][WRITTEN_CRITERION] - series[cold][WRITTEN_CRITERION]) * 1e3
        where, worst = found.worst
        verdicts.append(
            f"| {point.name} | {'smooth' if found.smooth else 'scattered'} | {worst:+.2f} | {where:g} | "
            f"{found.slopes[0]:+.3f}, {found.slopes[1]:+.3f} | "
            f"{'none' if found.turn is None else f'{found.turn:.0f}'} | {direct_step:+.2f} | "
            f"{(committed[hot] - committed[cold]) * 1e3:+.2f} |")

        least, least_value = lowest(everything, [series[temperature][WRITTEN_CRITERION] for temperature in everything])
        key = (arc.pin, arc.related_pin, arc.timing_type, arc.table)
        step = kit.temperature_step(cell.name, key, (point.related_slew, point.constrained_slew), PROCESS, VOLTAGE)
        theirs = "no point" if step is None else \
            f"{step[0][1]:.4f} at {step[0][0]} to {step[1][1]:.4f} at {step[1][0]}"
        turns.append(f"| {point.name} | {_ns(least_value)} | {_place(everything, least)} | "
                     f"{(series[judged[0]][WRITTEN_CRITERION] - series[below[0]][WRITTEN_CRITERION]) * 1e3:+.2f} | "
                     f"{theirs} |")

        sections += [f"## {point.cell}, {arc.timing_type} of {arc.pin} against {arc.related_pin}, "
                     f"{arc.table}, at ({point.related_slew:g}, {point.constrained_slew:g}) ns", "",
                     "| temperature (C) | corner | pass-fail (ns) | pushout (ns) | fit (ns) | residual (ps) | "
                     "committed (ns) | direct less committed (ps) |",
                     "|---|---|---|---|---|---|---|---|"]
        fitted = dict(zip(judged, zip(found.fitted, found.residuals)))
        for temperature in everything:
            entry, mine = series[temperature], committed.get(temperature)
            curve, residual = fitted.get(temperature, (None, None))
            sections.append(
                f"| {temperature:g} | {corner_name(PROCESS, temperature, VOLTAGE)} | "
                f"{_ns(entry['pass_fail'])} | {_ns(entry['pushout'])} | "
                f"{'' if curve is None else _ns(curve * 1e-3)} | {'' if residual is None else f'{residual:+.2f}'} | "
                f"{'' if mine is None else _ns(mine)} | "
                f"{'' if mine is None else f'{(entry[WRITTEN_CRITERION] - mine) * 1e3:+.2f}'} |")
        sections.append("")
    checked = ", ".join(f"{degrees:g}" for _, degrees in sorted(
        simulated_temperatures.items(), key=lambda item: kit.corner(item[0]).temperature))
    lines += verdicts + [""] + turns + ["", f"ngspice's circuit temperatures, in C: {checked}.", ""] + sections
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return fits


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m strecov.trend")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--data", default=str(ROOT / "reports/data"))
    parser.add_argument("--report", default=str(ROOT / "reports/trend_ff_1v95.md"))
    arguments = parser.parse_args(argv)
    command = " ".join(["python -m strecov.trend", *(argv if argv is not None else sys.argv[1:])])
    folder = ROOT / "build/trend"
    try:
        values, temperatures, simulated, total = run(sorted(set(BELOW) | set(TEMPERATURES)), folder,
                                                     arguments.workers)
        fits = write_report(values, temperatures, Path(arguments.data), Path(arguments.report), command,
                            (simulated, total))
    except (TrendError, CharacteriseError, kit.KitError, netlists.NetlistError) as error:
        print(f"trend: {error}", file=sys.stderr)
        return 2
    print(Path(arguments.report).read_text())
    scattered = [point.name for point, found in fits.items() if not found.smooth]
    if scattered:
        print(f"trend: {len(scattered)} of {len(fits)} points scatter by more than {RESOLUTION_PS:g} ps: "
              + "; ".join(scattered), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
