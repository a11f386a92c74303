import multiprocessing
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import characterise
from .arcs import Point
from .bench import Worker
from .bisection import bisect
from .cache import NoCache

ROOT = Path(__file__).resolve().parent.parent


def _fresh_run(bench, run, folder):
    return Worker(folder, cache=NoCache()).run(bench, run)


def _bisect(job, simulate):
    arc = characterise.arc_of(job)
    point = Point(job.index_1[0], job.index_2[0])
    reference = arc.reference(simulate, point)

    def passes(argument):
        trial = arc.trial(argument, point)
        return arc.passes(simulate(trial.run), trial, "pushout", reference)

    low, high = arc.seed(point)
    return bisect(passes, low, high)


def main(cell_name="dfrtp_1", corner_name="tt_025C_1v80"):
    job = next(job for job in characterise.plan_jobs(cell_name, corner_name, "extracted")
               if job.kind == "recovery")
    bench = characterise.bench_of(job)
    print(f"recovery of {bench.cell} at {bench.corner}, CLK {job.index_1[0] * 1e9:g} ns, "
          f"{job.pin} {job.index_2[0] * 1e9:g} ns, pushout, no cache")

    worker = Worker(ROOT / "build/run/bench-loaded", cache=NoCache())
    start = time.time()
    worker.load(bench)
    loading = time.time() - start
    start = time.time()
    loaded = _bisect(job, lambda run: worker.run(bench, run))
    per_loaded = (time.time() - start) / worker.simulated

    context = multiprocessing.get_context("spawn")
    count = 0
    start = time.time()
    with ProcessPoolExecutor(max_workers=1, mp_context=context, max_tasks_per_child=1) as pool:
        def simulate(run):
            nonlocal count
            count += 1
            return pool.submit(_fresh_run, bench, run, ROOT / "build/run/bench-fresh").result()
        fresh = _bisect(job, simulate)
    per_fresh = (time.time() - start) / count

    if abs(fresh.value - loaded.value) > 1e-15:
        raise SystemExit(f"the two routes disagree: {loaded.value:.4e} s against {fresh.value:.4e} s")
    print(f"result {loaded.value * 1e9:.4f} ns by both routes")
    print(f"runs per bisection: {loaded.runs} (plus one reference run)")
    print(f"loaded bench: {loading:.1f} s to load once, then {per_loaded:.3f} s per run")
    print(f"fresh ngspice for every run: {per_fresh:.2f} s per run")
    print(f"ratio: {per_fresh / per_loaded:.0f}")
