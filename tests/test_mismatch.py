import math
import threading
from dataclasses import replace

import numpy as np
import pytest

from conftest import DFRTP, in_fresh_processes
from strecov.variation import compare, mismatch_report, reference
from strecov.variation.compare import CompareError, Sample
from strecov.variation.mismatch import Scale


def test_worst_pair_whichever_order():
    references = [-0.250e-9, -0.300e-9, -0.200e-9]
    explicit = [-0.2505e-9, -0.299e-9, -0.200e-9]
    assert compare.worst_pair(references, explicit) == (1, pytest.approx(1e-12))
    assert compare.worst_pair(references[::-1], explicit[::-1]) == (1, pytest.approx(1e-12))
    # a negative difference counts by its size
    assert compare.worst_pair([0.0, 0.0], [-2e-12, 1e-12]) == (0, pytest.approx(-2e-12))
    assert compare.worst_pair([0.0, 0.0], [1e-12, -2e-12]) == (1, pytest.approx(-2e-12))


def test_worst_pair_without_a_value_fails():
    with pytest.raises(CompareError, match="sample 1 has no value"):
        compare.worst_pair([0.0, 0.0], [0.0, "no bracket after 6 expansions"])
    with pytest.raises(CompareError, match="2 reference values against 1"):
        compare.worst_pair([0.0, 0.0], [0.0])


def test_sigma_and_its_standard_error_by_hand():
    # by hand: deviations -1.5 -0.5 0.5 1.5, squares 5 over 3 degrees of freedom
    assert compare.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(CompareError):
        compare.sigma([1.0])
    with pytest.raises(CompareError):
        compare.sigma([1.0, float("nan")])
    # by hand: two independent sigmas of 200 samples differ by 0.071 sigma of noise
    assert math.hypot(compare.sigma_error(1.0, 200), compare.sigma_error(1.0, 200)) == pytest.approx(0.0709, abs=1e-4)


def test_scale_gate_just_inside_and_past_each_side():
    figures = {("a", "delvto"): (100, 1.1499), ("b", "delvto"): (100, 1.1501),
               ("c", "vth0"): (100, 0.8501), ("d", "vth0"): (100, 0.8499)}
    assert compare.scale_verdicts(figures) == {("a", "delvto"): True, ("b", "delvto"): False,
                                               ("c", "vth0"): True, ("d", "vth0"): False}


class _Device:
    def __init__(self, name, kind):
        self.name, self.kind = name, kind


class _Circuit:
    devices = (_Device("n1", "nfet_01v8"), _Device("n2", "nfet_01v8"), _Device("s1", "special_nfet_01v8"))


SCALES = {("n1", "delvto"): Scale(0.05, 0.0, "m.x1.x1.mn", False),
          ("n2", "delvto"): Scale(0.02, 0.0, "m.x1.x2.mn", False),
          ("s1", "vth0"): Scale(0.01, -0.3, "x1.x3:special.1", True),
          ("s1", "nfactor"): Scale(0.0, 7.0, "x1.x3:special.1", True)}


def test_scale_figures_divide_each_shift_by_its_own_scale():
    samples = [Sample((("n1", 0.05), ("n2", -0.02), ("s1", 0.0)), (("s1", "vth0", 0.02), ("s1", "nfactor", 0.0))),
               Sample((("n1", -0.05), ("n2", 0.02), ("s1", 0.0)), (("s1", "vth0", -0.02), ("s1", "nfactor", 0.0)))]
    figures = compare.scale_figures(samples, SCALES, _Circuit)
    # by hand: nfet ratios 1 -1 -1 1, sigma sqrt(4/3); special ratios 2 -2, sigma sqrt(8)
    assert figures[("nfet_01v8", "delvto")] == (4, pytest.approx(math.sqrt(4 / 3)))
    assert figures[("special_nfet_01v8", "vth0")] == (2, pytest.approx(math.sqrt(8)))
    assert ("special_nfet_01v8", "nfactor") not in figures

    moved = [replace(samples[0], shifts=(("n1", 0.05), ("n2", -0.02), ("s1", 0.001)))]
    with pytest.raises(CompareError, match="s1 delvto moved"):
        compare.scale_figures(moved, SCALES, _Circuit)


def test_paired_shifts_are_the_draw_less_nominal():
    nominal = {"delvto": {"n1": 0.0, "p1": -0.0103175},
               "models": {("s1", "vth0"): ("x1.x3:special__model.1", -0.2993932)}}
    draws = [({"n1": 0.012, "p1": -0.0203175}, {("s1", "vth0"): -0.2893932})]
    [sample] = compare.paired_samples(draws, {("s1", "vth0"): ":special__model.1"}, nominal)
    assert dict(sample.shifts) == pytest.approx({"n1": 0.012, "p1": -0.01})
    assert sample.model_shifts[0][:2] == ("s1", "vth0")
    assert sample.model_shifts[0][2] == pytest.approx(0.01)
    with pytest.raises(CompareError, match="model bin"):
        compare.paired_samples(draws, {("s1", "vth0"): ":special__model.0"}, nominal)


def test_drawn_samples_repeat_with_their_seed_and_follow_the_scales():
    first = compare.drawn_samples(SCALES, 400, 7)
    assert first == compare.drawn_samples(SCALES, 400, 7)
    assert first != compare.drawn_samples(SCALES, 400, 8)
    assert {name for name, _ in first[0].shifts} == {"n1", "n2"}
    assert {(name, quantity) for name, quantity, _ in first[0].model_shifts} == {("s1", "vth0")}
    figures = compare.scale_figures(first, SCALES, _Circuit)
    assert all(abs(spread - 1) < 0.1 for _, spread in figures.values())


class _Outcome(compare.Outcome):
    def __init__(self, references, explicit):
        self.decks = [{"results": [(value, 18) for value in references]}]
        self.explicit = ([(value, 18) for value in explicit], 0.0, 0)
        self.paired = []
        self.scales = SCALES
        self.circuit = _Circuit


def _gate(rows, start):
    return next(row for row in rows if row[0].startswith(start))


def test_sigma_and_pair_gates_just_past_their_bounds():
    spread = np.array([-1.0, 1.0]) * 20e-12
    rows = _Outcome(list(spread), list(spread * (1 + 0.99e-12 / compare.sigma(spread)))).gates()
    assert _gate(rows, "sigma of the")[3]
    rows = _Outcome(list(spread), list(spread * (1 + 1.01e-12 / compare.sigma(spread)))).gates()
    assert not _gate(rows, "sigma of the")[3]

    assert _gate(_Outcome([0.0, -250e-12], [1.0e-12, -250e-12]).gates(), "every paired")[3]
    assert not _gate(_Outcome([0.0, -250e-12], [1.001e-12, -250e-12]).gates(), "every paired")[3]
    assert not _gate(_Outcome([-250e-12, 0.0], [-250e-12, -1.001e-12]).gates(), "every paired")[3]


def test_a_failed_sample_leaves_the_pair_gate_undecided():
    outcome = _Outcome([0.0, -250e-12], [0.0, -250e-12])
    outcome.explicit = ([(0.0, 18), "no bracket after 6 expansions"], 0.0, 0)
    row = _gate(outcome.gates(), "paired samples")
    assert row[1].startswith("undecided") and not row[3]


REPORT = """# Mismatch

## Gates

| gate | figure | bound | result |
|---|---|---|---|
| every paired sample within the bisection's resolution plus 0.5 ps of its copy | worst 0.50 ps | 1.0 ps | pass |
| sigma of the 200 paired explicit samples against the reference | -0.1 ps | 1.0 ps | pass |
| scale of nfet_01v8 delvto: sigma of 2000 read-back shifts over the scale | 0.99 | 1 +- 0.15 | pass |

## Paired samples
"""


def test_report_check(tmp_path):
    path = tmp_path / "mismatch.md"
    assert mismatch_report.check(path) == [f"{path} is missing"]
    path.write_text(REPORT)
    assert mismatch_report.check(path) == []
    path.write_text(REPORT.replace("| 0.99 | 1 +- 0.15 | pass |", "| 1.2 | 1 +- 0.15 | miss |"))
    assert mismatch_report.check(path) == [f"{path}: missed: scale of nfet_01v8 delvto: sigma of 2000 "
                                           "read-back shifts over the scale: 1.2 against 1 +- 0.15"]
    path.write_text(REPORT.replace("| 0.99 | 1 +- 0.15 | pass |", "| 0.99 | 1 +- 0.15 | fine |"))
    assert "unreadable gate row" in mismatch_report.check(path)[0]
    path.write_text(REPORT.replace("| sigma of the 200", "| spread of the 200"))
    assert mismatch_report.check(path) == [f"{path}: no gate 'sigma of the...' in ## Gates"]
    path.write_text(REPORT.replace("## Gates", "## Figures"))
    assert "has no '## Gates' section" in mismatch_report.check(path)[0]


def test_lockstep_gathers_one_trial_of_every_search_into_a_round():
    rounds = []

    def simulate_round(trials):
        rounds.append(sorted(trials))
        if trials == {0: "bad"}:
            raise ValueError("ngspice refused the round")
        return {index: f"record of {run}" for index, run in trials.items()}

    def search(trials):
        def body(simulate):
            return [simulate(trial) for trial in trials]
        return body

    results = reference.lockstep([search(["a", "b", "c"]), search(["d"]), search([])], simulate_round)
    assert results == [["record of a", "record of b", "record of c"], ["record of d"], []]
    assert rounds == [[0, 1], [0], [0]]

    failed = reference.lockstep([search(["bad"])], simulate_round)
    assert isinstance(failed[0], ValueError)
    assert threading.active_count() < 10


def test_the_paired_run_takes_whole_decks():
    with pytest.raises(CompareError, match="whole reference decks"):
        compare.run(DFRTP, "tt_025C_1v80", 30, 1, 0, 1001, 1)


def _copies_draw(folder, run_folder):
    import os
    from strecov.variation import point as point_module
    os.makedirs(run_folder, exist_ok=True)
    os.chdir(run_folder)
    point = point_module.middle_point(DFRTP, "tt_025C_1v80", "RESET_B", str(folder))
    copies = reference.Copies(point.bench, 2, "tt_mm")
    runner = reference.CopiesRunner(copies, 1)
    return reference.read_draws(runner.spice, copies)


def _explicit_reads(folder, run_folder, draws, bins):
    from strecov.bench import Worker
    from strecov.cache import NoCache
    from strecov.variation import point as point_module
    point = point_module.middle_point(DFRTP, "tt_025C_1v80", "RESET_B", str(folder))
    worker = Worker(run_folder, cache=NoCache())
    trial = point.arc.trial(point.arc.reference_argument(point.slews), point.slews)
    fresh = worker.run(point.bench, trial.run)
    nominal = {"delvto": dict(worker.nominal), "models": dict(worker.models)}
    sample = compare.paired_samples(draws, bins, nominal)[1]
    shifted = worker.run(point.bench, replace(trial.run, shifts=sample.shifts, model_shifts=sample.model_shifts))
    delvto = {device.name: worker.read_delvto(device.name) for device in point.bench.circuit.devices}
    models = {key: worker.read_model(*key) for key in worker.models}
    after = worker.run(point.bench, trial.run)
    back = {key: worker.read_model(*key) for key in worker.models}
    return fresh, shifted, after, delvto, models, back, nominal


@pytest.mark.spice
def test_read_back_draws_set_on_the_explicit_bench(extracted, tmp_path):
    [(draws, bins)] = in_fresh_processes([(_copies_draw, (extracted, tmp_path / "copies"))])
    [(fresh, shifted, after, delvto, models, back, nominal)] = in_fresh_processes(
        [(_explicit_reads, (extracted, tmp_path / "explicit", draws, bins))])

    # the second copy's own draw, read through delvto and the model card on both benches
    drawn_delvto, drawn_models = draws[1]
    assert delvto == pytest.approx(drawn_delvto, rel=1e-12, abs=1e-15)
    assert models == pytest.approx(drawn_models, rel=1e-12)
    assert any(abs(value) > 0.01 for value in drawn_delvto.values())

    # the sample moves Q, and a nominal run after it is the fresh load's
    assert shifted != fresh
    assert after == fresh
    assert back == pytest.approx({key: value for key, (_, value) in nominal["models"].items()}, rel=1e-12)


def _nominal(folder, run_folder):
    from strecov.variation import point as point_module
    point = point_module.middle_point(DFRTP, "tt_025C_1v80", "RESET_B", str(folder))
    return compare.nominal_task(point, run_folder)["value"]


@pytest.mark.spice
def test_nominal_point_is_the_characterised_table_value(extracted, tmp_path):
    import csv
    from strecov.characterise import data_path
    [value] = in_fresh_processes([(_nominal, (extracted, tmp_path / "nominal"))])
    with open(data_path("tt_025C_1v80", DFRTP, "extracted")) as stream:
        table = next(float(row["value"]) for row in csv.DictReader(stream)
                     if (row["arc"], row["criterion"], row["index_1"], row["index_2"]) ==
                     ("recovery", "pushout", "0.5", "0.5"))
    assert value * 1e9 == pytest.approx(table, abs=1e-6)


def _ss_zero_shift(folder, run_folder):
    from strecov.bench import Worker
    from strecov.cache import NoCache
    from strecov.variation import point as point_module
    point = point_module.middle_point(DFRTP, "ss_n55C_1v60", "RESET_B", str(folder))
    worker = Worker(run_folder, cache=NoCache())
    worker.load(point.bench)
    loaded = {device.name: worker.read_delvto(device.name) for device in point.bench.circuit.devices}
    trial = point.arc.trial(point.arc.reference_argument(point.slews), point.slews)
    worker.run(point.bench, replace(trial.run, shifts=tuple((name, 0.0) for name in loaded)))
    written = {device.name: worker.read_delvto(device.name) for device in point.bench.circuit.devices}
    geometry = {device.name: (device.kind, device.width, device.length) for device in point.bench.circuit.devices}
    return loaded, written, geometry


@pytest.mark.spice
def test_zero_shift_at_ss_n55_keeps_the_kit_thresholds(extracted, tmp_path):
    [(loaded, written, geometry)] = in_fresh_processes([(_ss_zero_shift, (extracted, tmp_path / "ss"))])
    assert written == pytest.approx(loaded, rel=1e-12, abs=1e-15)
    # the ss corner's own shift, which an alter that replaced delvto would lose
    nfet = next(name for name, shape in geometry.items() if shape == ("nfet_01v8", 0.42, 0.15))
    assert loaded[nfet] == pytest.approx(0.0622, abs=0.0005)


class _Point:
    def __init__(self, corner, slew):
        self.corner, self.constrained_slew = corner, slew
        self.bench = type("Bench", (), {"section": "tt"})

    def describe(self):
        return f"dfrtp_1 recovery at {self.corner}"


def test_rendered_report_states_its_figures(tmp_path):
    spread = [-0.30e-9, -0.25e-9, -0.20e-9]
    outcome = _Outcome(spread * 25, spread * 25)
    outcome.cell, outcome.corner, outcome.seeds = DFRTP, "tt_025C_1v80", [1, 2, 3]
    outcome.point, outcome.users_point = _Point("tt_025C_1v80", 0.5e-9), _Point("ss_n55C_1v60", 2.5e-9)
    outcome.nominal, outcome.users_nominal = {"value": -0.251e-9, "runs": 19}, {"value": -0.435e-9, "runs": 22}
    outcome.decks[0].update(rounds=22, seconds=60.0)
    outcome.unpaired_seed = 1001
    outcome.unpaired = ([(value, 20) for value in spread * 25], 30.0, 1500)
    outcome.users = ([(2 * value, 22) for value in spread * 25], 90.0, 1650)
    outcome.sigmas, outcome.scales = {}, {}
    text = mismatch_report.render(outcome, "strecov mismatch dfrtp_1 --samples 75")
    # by hand: three values 50 ps apart repeated 25 times, sigma 50 * sqrt(50 / 74) ps
    assert f"| 75 | -0.2500 | {50 * math.sqrt(50 / 74):.2f} | -0.3000 | -0.2500 | -0.2000 |" in text
    assert f"| 75 | -0.5000 | {100 * math.sqrt(50 / 74):.2f} |" in text
    assert "edges here are 5 times slower" in text
    assert "with a standard error of the difference of" in text
    path = tmp_path / "mismatch.md"
    path.write_text(text)
    # no scale rows without draws, so the committed-report check must refuse it
    assert mismatch_report.check(path) == [f"{path}: no gate 'scale of ...' in ## Gates"]
