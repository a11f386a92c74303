import argparse
import math
import multiprocessing
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit, netlists
from ..bisection import RESOLUTION
from ..cache import NoCache
from ..cells import cell as find_cell
from . import mismatch
from . import point as point_module
from . import reference as reference_module

ROOT = Path(__file__).resolve().parent.parent.parent
COPIES = 25
PAIR_BOUND = RESOLUTION + 0.5e-12
SIGMA_BOUND = 1e-12
SCALE_BOUND = 0.15
CHUNK = 25
USERS_CORNER = "ss_n55C_1v60"


class CompareError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sample:
    """one sample's shifts: delvto ((device, volts), ...) and model ((device, parameter, shift), ...)"""

    shifts: tuple
    model_shifts: tuple


def mismatch_section(corner_name):
    return f"{kit.corner(corner_name).process}_mm"


# tasks, each in a process of its own with one libngspice

def _enter(folder):
    os.environ["OMP_NUM_THREADS"] = "1"
    Path(folder).mkdir(parents=True, exist_ok=True)
    os.chdir(folder)


def nominal_task(point, folder):
    from ..bench import Worker
    _enter(folder)
    worker = Worker(folder, NoCache())
    worker.load(point.bench)
    result = point_module.search(point, lambda run: worker.run(point.bench, run))
    return {"delvto": worker.nominal, "models": worker.models, "value": result.value, "runs": result.runs + 1}


def reference_task(point, section, seed, count, folder):
    _enter(folder)
    start = time.process_time()
    copies = reference_module.Copies(point.bench, count, section)
    runner = reference_module.CopiesRunner(copies, seed)
    draws, bins = reference_module.read_draws(runner.spice, copies)
    found = reference_module.lockstep([lambda simulate: point_module.search(point, simulate)] * count,
                                      runner.round)
    # a copy's runs count its reference run
    results = [str(result) if isinstance(result, Exception) else (result.value, result.runs + 1) for result in found]
    return {"draws": draws, "bins": bins, "results": results, "rounds": runner.runs,
            "seconds": time.process_time() - start}


def explicit_task(point, samples, folder):
    from ..bench import Worker
    _enter(folder)
    start = time.process_time()
    # every sample is simulated, so that the report's costs are those of simulation
    worker = Worker(folder, NoCache())
    simulate = lambda run: worker.run(point.bench, run)
    results = []
    for sample in samples:
        try:
            result = point_module.search(point, point_module.with_shifts(simulate, sample.shifts,
                                                                         sample.model_shifts))
            results.append((result.value, result.runs + 1))
        except Exception as error:
            results.append(str(error))
    return {"results": results, "seconds": time.process_time() - start, "runs": worker.simulated}


def scale_task(cell, section, netlist_folder, folder):
    _enter(folder)
    return mismatch.scales(cell, section, netlist_folder or None)


# samples

def paired_samples(draws, bins, nominal):
    """the explicit shifts of each reference copy: its drawn values less the explicit bench's nominal"""
    models = nominal["models"]
    if set(bins) != set(models):
        raise CompareError("the reference deck and the explicit bench vary different model parameters")
    for key, (card, _) in models.items():
        if not card.endswith(bins[key]):
            raise CompareError(f"{key[0]} {key[1]}: the reference copy uses model bin {bins[key]}, "
                               f"the explicit bench {card}")
    samples = []
    for delvto, cards in draws:
        shifts = tuple((name, delvto[name] - value) for name, value in sorted(nominal["delvto"].items()))
        model_shifts = tuple((name, parameter, cards[(name, parameter)] - value)
                             for (name, parameter), (_, value) in sorted(models.items()))
        samples.append(Sample(shifts, model_shifts))
    return samples


def drawn_samples(scales, count, seed):
    """COUNT samples of unit normal draws times each quantity's scale, in a fixed parameter order"""
    keys = sorted(key for key, scale in scales.items() if scale.value != 0)
    draws = np.random.default_rng(seed).standard_normal((count, len(keys)))
    samples = []
    for row in draws:
        shifts = tuple((name, float(z * scales[name, quantity].value))
                       for (name, quantity), z in zip(keys, row) if not scales[name, quantity].model)
        model_shifts = tuple((name, quantity, float(z * scales[name, quantity].value))
                             for (name, quantity), z in zip(keys, row) if scales[name, quantity].model)
        samples.append(Sample(shifts, model_shifts))
    return samples


# gates

def sigma(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise CompareError(f"a sigma needs two or more finite values, not {len(values)}")
    return float(np.std(values, ddof=1))


def sigma_error(value, count):
    """standard error of a normal sample's sigma"""
    return value / math.sqrt(2 * (count - 1))


def worst_pair(references, explicit):
    """(index, explicit less reference) of the pair that differs most; a failed run is an error"""
    if len(references) != len(explicit) or not references:
        raise CompareError(f"{len(references)} reference values against {len(explicit)} explicit ones")
    worst = None
    for index, (ours, theirs) in enumerate(zip(explicit, references)):
        if not all(isinstance(value, float) and math.isfinite(value) for value in (ours, theirs)):
            raise CompareError(f"sample {index} has no value: reference {theirs!r}, explicit {ours!r}")
        if worst is None or abs(ours - theirs) > abs(worst[1]):
            worst = (index, ours - theirs)
    return worst


def scale_figures(samples, scales, circuit):
    """{(device type, quantity): (draws, sigma of shift over scale)} over the samples' shifts"""
    kinds = {device.name: device.kind for device in circuit.devices}
    ratios = {}
    for sample in samples:
        entries = [(name, "delvto", shift) for name, shift in sample.shifts]
        entries += list(sample.model_shifts)
        for name, quantity, shift in entries:
            scale = scales.get((name, quantity))
            if scale is None or scale.value == 0:
                if shift != 0:
                    raise CompareError(f"{name} {quantity} moved by {shift:.3g}, which the kit does not draw")
                continue
            ratios.setdefault((kinds[name], quantity), []).append(shift / scale.value)
    return {key: (len(values), sigma(values)) for key, values in sorted(ratios.items())}


def scale_verdicts(figures, bound=SCALE_BOUND):
    return {key: abs(spread - 1) <= bound for key, (_, spread) in figures.items()}


# run

def _minutes(seconds):
    return f"{seconds / 60:.1f} min"


class Pool:
    """tasks over a process pool, each in a fresh process, with a progress line as each ends"""

    def __init__(self, workers, progress):
        self.workers = workers
        self.progress = progress
        self.start = time.monotonic()

    def run(self, tasks, label):
        """tasks: {name: (function, arguments, weight)}; the time left follows the weight done"""
        context = multiprocessing.get_context("spawn")
        begun = time.monotonic()
        total, done, outcomes = sum(task[2] for task in tasks.values()), 0, {}
        with ProcessPoolExecutor(max_workers=self.workers, mp_context=context, max_tasks_per_child=1) as pool:
            futures = {pool.submit(function, *arguments): name for name, (function, arguments, _) in tasks.items()}
            for future in as_completed(futures):
                name = futures[future]
                outcomes[name] = future.result()
                done += tasks[name][2]
                now = time.monotonic()
                self.progress(f"[{label}: {len(outcomes)}/{len(tasks)} tasks, {_minutes(now - self.start)} gone, "
                              f"{_minutes((now - begun) * (total - done) / done)} left in this step] {name}")
        return outcomes


def _chunks(group, point, samples, run_root, weight):
    return {f"{group} {start + 1} to {start + len(samples[start:start + CHUNK])}":
            (explicit_task, (point, samples[start:start + CHUNK], run_root / f"{group.replace(' ', '_')}_{start}"),
             weight * len(samples[start:start + CHUNK]))
            for start in range(0, len(samples), CHUNK)}


def _gathered(outcomes, names):
    results, seconds, runs = [], 0.0, 0
    for name in names:
        results += outcomes[name]["results"]
        seconds += outcomes[name]["seconds"]
        runs += outcomes[name]["runs"]
    return results, seconds, runs


def run(cell_name, corner_name, samples, seed, unpaired, unpaired_seed, workers, netlist_folder="",
        users_corner=USERS_CORNER, run_root=None, progress=print):
    cell = find_cell(cell_name)
    if samples % COPIES or samples <= 0:
        raise CompareError(f"the paired run takes whole reference decks of {COPIES} copies, not {samples} samples")
    run_root = Path(run_root or ROOT / "build/mismatch")
    point = point_module.middle_point(cell.name, corner_name, "RESET_B", netlist_folder)
    section = mismatch_section(corner_name)
    seeds = [seed + number for number in range(samples // COPIES)]
    pool = Pool(workers, progress)
    circuit = netlists.load(cell.name, "extracted", netlist_folder or None)
    sigmas = mismatch.read_sigmas(mismatch.device_types(circuit))
    users_point = (point_module.middle_point(cell.name, users_corner, "RESET_B", netlist_folder)
                   if unpaired and users_corner else None)

    # nominal, scales and the reference decks
    tasks = {"nominal": (nominal_task, (point, run_root / "nominal"), 1),
             "scales": (scale_task, (cell.name, section, netlist_folder, run_root / "scales"), 1)}
    for deck_seed in seeds:
        tasks[f"reference deck, seed {deck_seed}"] = (
            reference_task, (point, section, deck_seed, COPIES, run_root / f"reference_{deck_seed}"), 2 * COPIES)
    if users_point:
        tasks[f"nominal at {users_corner}"] = (nominal_task, (users_point, run_root / f"nominal_{users_corner}"), 1)
        tasks[f"scales at {users_corner}"] = (scale_task, (cell.name, mismatch_section(users_corner), netlist_folder,
                                                           run_root / f"scales_{users_corner}"), 1)
    first = pool.run(tasks, "nominal, scales and reference decks")
    nominal, scales = first["nominal"], first["scales"]
    decks = [first[f"reference deck, seed {deck_seed}"] for deck_seed in seeds]

    # the explicit samples
    paired = [sample for deck in decks for sample in paired_samples(deck["draws"], deck["bins"], nominal)]
    drawn = drawn_samples(scales, unpaired, unpaired_seed) if unpaired else []
    users = drawn_samples(first[f"scales at {users_corner}"], unpaired, unpaired_seed) if users_point else []
    groups = {"paired samples": _chunks("paired samples", point, paired, run_root, 1),
              "unpaired samples": _chunks("unpaired samples", point, drawn, run_root, 1),
              f"unpaired samples at {users_corner}": _chunks(f"unpaired samples at {users_corner}", users_point,
                                                             users, run_root, 3)}
    second = pool.run({name: task for group in groups.values() for name, task in group.items()}, "explicit samples")
    gathered = {group: _gathered(second, names) for group, names in groups.items()}
    return Outcome(
        cell=cell.name, corner=corner_name, point=point, seeds=seeds, sigmas=sigmas, scales=scales,
        circuit=circuit, nominal=nominal, decks=decks, paired=paired, explicit=gathered["paired samples"],
        unpaired_seed=unpaired_seed, unpaired=gathered["unpaired samples"] if unpaired else None,
        users_point=users_point, users_nominal=first.get(f"nominal at {users_corner}"),
        users=gathered[f"unpaired samples at {users_corner}"] if users_point else None)


@dataclass
class Outcome:
    cell: str
    corner: str
    point: object
    seeds: list
    sigmas: dict
    scales: dict
    circuit: object
    nominal: dict
    decks: list
    paired: list
    explicit: tuple  # (results, core seconds, runs)
    unpaired_seed: int
    unpaired: tuple
    users_point: object
    users_nominal: dict
    users: tuple

    @property
    def references(self):
        return [result for deck in self.decks for result in deck["results"]]

    def values(self, results):
        return [result[0] if isinstance(result, tuple) else result for result in results]

    def gates(self):
        """[(gate, figure text, bound text, passed)]"""
        rows = []
        references, explicit = self.values(self.references), self.values(self.explicit[0])
        try:
            index, difference = worst_pair(references, explicit)
            rows.append(("every paired sample within the bisection's resolution plus 0.5 ps of its copy",
                         f"worst {abs(difference) * 1e12:.2f} ps (sample {index + 1})",
                         f"{PAIR_BOUND * 1e12:.1f} ps", abs(difference) <= PAIR_BOUND * (1 + 1e-9)))
            gap = sigma(explicit) - sigma(references)
            rows.append((f"sigma of the {len(explicit)} paired explicit samples against the reference",
                         f"{gap * 1e12:+.3f} ps", f"{SIGMA_BOUND * 1e12:.1f} ps", abs(gap) <= SIGMA_BOUND))
        except CompareError as error:
            rows.append(("paired samples", f"undecided: {error}", f"{PAIR_BOUND * 1e12:.1f} ps", False))
        figures = scale_figures(self.paired, self.scales, self.circuit)
        for (kind, quantity), passed in scale_verdicts(figures).items():
            count, spread = figures[kind, quantity]
            rows.append((f"scale of {kind} {quantity}: sigma of {count} read-back shifts over the scale",
                         f"{spread:.3f}", f"1 +- {SCALE_BOUND:.2f}", passed))
        return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="strecov mismatch")
    parser.add_argument("cell")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, default=200, help="paired samples, whole decks of 25 copies")
    parser.add_argument("--seed", type=int, default=1, help="seed of the first reference deck")
    parser.add_argument("--unpaired", type=int, default=200, help="samples of the unpaired explicit run")
    parser.add_argument("--unpaired-seed", type=int, default=1001)
    parser.add_argument("--users-corner", default=USERS_CORNER)
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--netlists", default="", help="extracted netlists; default build/extracted")
    parser.add_argument("--report", default=str(ROOT / "reports/mismatch.md"))
    arguments = parser.parse_args(argv)
    from . import mismatch_report
    command = "strecov mismatch " + " ".join(argv if argv is not None else sys.argv[2:])
    outcome = run(arguments.cell, arguments.corner, arguments.samples, arguments.seed, arguments.unpaired,
                  arguments.unpaired_seed, arguments.workers or os.cpu_count(), arguments.netlists,
                  arguments.users_corner)
    path = Path(arguments.report)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(mismatch_report.render(outcome, command))
    print(f"wrote {path}")
    missed = [row for row in outcome.gates() if not row[3]]
    for gate, figure, bound, _ in missed:
        print(f"strecov mismatch: missed: {gate}: {figure} against {bound}", file=sys.stderr)
    return 1 if missed else 0
