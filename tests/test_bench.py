from dataclasses import replace

import pytest

from conftest import DFRTP, in_fresh_processes
from strecov import characterise
from strecov.arcs import Point
from strecov.bench import BenchError, plan
from strecov.cache import Cache, NoCache, key
from strecov.ngspice import SpiceError

pytestmark = pytest.mark.spice

POINT = Point(1e-11, 1e-11)


def _recovery(folder):
    job = next(job for job in characterise.plan_jobs(DFRTP, "tt_025C_1v80", "extracted", str(folder))
               if job.kind == "recovery")
    return characterise.bench_of(job), characterise.arc_of(job)


def _sequence(folder, run_folder, shifts_list):
    from strecov.bench import Worker
    bench, arc = _recovery(folder)
    worker = Worker(run_folder, cache=NoCache())
    trial = arc.trial(arc.reference_argument(POINT), POINT)
    records, readings = [], []
    for shifts in shifts_list:
        records.append(worker.run(bench, replace(trial.run, shifts=shifts)))
        readings.append({device.name: worker.read_delvto(device.name) for device in bench.circuit.devices})
    try:
        worker.spice.checked("alter @vnowhere[pwl] = [ 0 0 1e-9 1.8 ]")
        refused = ""
    except SpiceError as error:
        refused = str(error)
    return records, readings, dict(worker.nominal), refused


def _q_rise(record):
    return [time for time, sense in record["outputs"]["Q"]["crossings"]["0.5"] if sense == 1][-1]


def test_nominal_after_shift_equals_fresh_load(extracted, tmp_path):
    bench, _ = _recovery(extracted)
    shifted = tuple((device.name, 0.03) for device in bench.circuit.devices)
    (records, readings, nominal, refused), (fresh, _, _, _) = in_fresh_processes([
        (_sequence, (extracted, tmp_path / "w0", [(), shifted, ()])),
        (_sequence, (extracted, tmp_path / "w1", [()])),
    ])

    # the shift moves Q, and nothing of it stays behind
    assert abs(_q_rise(records[1]) - _q_rise(records[0])) > 2e-12
    assert records[2] == fresh[0]
    assert readings[2] == nominal
    assert all(abs(readings[1][name] - nominal[name] - 0.03) < 1e-9 for name in nominal)

    # an ngspice error carries ngspice's own words
    assert "no such device or model name vnowhere" in refused

    # the kit's corner shift sits in every nominal delvto, so an alter that replaced it would show
    assert any(abs(value) > 0.01 for value in nominal.values())


def test_cache_key_follows_shifts_and_deck(extracted):
    bench, arc = _recovery(extracted)
    run = arc.trial(0.0, POINT).run
    device = bench.circuit.devices[0].name
    plain = key(bench.deck, plan(bench, run), "45", bench.section)
    moved = key(bench.deck, plan(bench, replace(run, shifts=((device, 0.01),))), "45", bench.section)
    other = key(bench.deck.replace("reltol", "reltol "), plan(bench, run), "45", bench.section)
    special = next(device.name for device in bench.circuit.devices if device.kind == "special_nfet_01v8")
    modelled = key(bench.deck, plan(bench, replace(run, model_shifts=((special, "voff", 0.01),))), "45",
                   bench.section)
    unmoved = key(bench.deck, plan(bench, replace(run, model_shifts=((special, "voff", 0.0),))), "45",
                  bench.section)
    assert len({plain, moved, other, modelled}) == 4
    assert unmoved == plain


def test_bad_run_fails_and_keeps_the_cache(extracted, tmp_path):
    bench, arc = _recovery(extracted)
    cache = Cache(tmp_path / "cache")
    cache.put("ab" * 32, {"outputs": {}})
    run = arc.trial(0.0, POINT).run
    late = tuple((pin, ((1e-12, 0.0),) + points[1:]) for pin, points in run.waveforms)
    with pytest.raises(BenchError, match="start at 0"):
        plan(bench, replace(run, waveforms=late))
    with pytest.raises(BenchError, match="shifts name devices"):
        plan(bench, replace(run, shifts=(("nfet_01v8:nonet:a:b:0", 0.01),)))
    special = next(device.name for device in bench.circuit.devices if device.kind == "special_nfet_01v8")
    with pytest.raises(BenchError, match="model shifts name"):
        plan(bench, replace(run, model_shifts=((special, "u0", 0.01),)))
    with pytest.raises(BenchError, match="a length shift cannot be applied"):
        plan(bench, replace(run, length_shifts=((special, 1e-9),)))
    assert plan(bench, replace(run, length_shifts=((special, 0.0),))) == plan(bench, run)
    with pytest.raises(BenchError, match="must drive exactly"):
        plan(bench, replace(run, waveforms=run.waveforms[:1]))
    assert cache.get("ab" * 32) == {"outputs": {}}


def test_an_alter_longer_than_ngspice_takes_fails():
    from strecov.bench import MAX_COMMAND, Bench, BenchError, Run, plan
    bench = Bench(cell="sky130_fd_sc_hd__dfrtp_1", corner="tt_025C_1v80", section="tt", temperature=25, vdd=1.8,
                  netlist="plain", family="delay")
    cell_inputs = ("CLK", "D", "RESET_B")

    def run(corners):
        clock = tuple((number * 1e-12, 1.234567891 * (number % 2)) for number in range(corners))
        waves = tuple((pin, clock if pin == "CLK" else ((0.0, 0.0), (1e-9, 0.0))) for pin in cell_inputs)
        return Run(waveforms=waves, stop=1e-9, step=1e-11, load=1e-15)

    def length(count, digits):
        flat = " ".join(f"{t:.{digits}g} {v:.{digits}g}" for t, v in run(count).waveforms[0][1])
        return len(f"alter @vclk[pwl] = [ {flat} ]")

    fits = next(count for count in range(200, 1, -1) if length(count, 9) <= MAX_COMMAND)
    assert "1.23456789 " in plan(bench, run(fits))[0]

    # just past the limit at 9 digits the wave is written to 7
    shortened = plan(bench, run(fits + 1))[0]
    assert "1.234568 " in shortened and "1.23456789" not in shortened

    beyond = next(count for count in range(fits, 400) if length(count, 7) > MAX_COMMAND)
    assert len(plan(bench, run(beyond - 1))[0]) <= MAX_COMMAND
    with pytest.raises(BenchError, match="longer than ngspice takes"):
        plan(bench, run(beyond))


def test_a_time_step_failure_at_the_stop_time_is_told_apart():
    from strecov.bench import _stuck_at
    from strecov.ngspice import SpiceError
    message = ("ngspice, on 'tran 1e-11 8.36770833e-09 0 2e-11': doAnalyses: TRAN:  Timestep too small; "
               "time = 8.36771e-09, timestep = 2.5e-23: trouble with node \"vset_b#branch\"")
    assert _stuck_at(SpiceError(message), 8.36770833e-09)
    # the same failure before the end, or another failure, is an error of the run
    assert not _stuck_at(SpiceError(message.replace("time = 8.36771e-09", "time = 8.2e-09")), 8.36770833e-09)
    assert not _stuck_at(SpiceError("ngspice could not load the deck: singular matrix"), 8.36770833e-09)
