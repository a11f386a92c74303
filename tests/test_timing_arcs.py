import numpy as np
import pytest

from strecov import cells
from strecov import characterise as characterise_module
from strecov.arcs import ArcError, Conventions, Delay, Hold, NonSequentialSetup, Point, Setup, densified, prepared

RULES = Conventions(vdd=1.8, largest_slew=1.5e-9, smallest_slew=0.01e-9)


def _delay(rises=True):
    cell = cells.cell("dfrtp_1")
    arc = next(arc for arc in cells.delay_arcs(cell) if arc.related == "CLK")
    levels, state = cells.side_states(cell, arc, rises)[0]
    return Delay(cell.name, arc, rises, levels, state, RULES)


def _record(edges, final):
    """an output record with crossings (time, sense) per level share"""
    return {"outputs": {"Q": {"crossings": {f"{level:g}": found for level, found in edges.items()},
                              "final": final, "low": 0.0, "high": final}}}


def test_delay_and_slew_of_a_rising_output():
    delay = _delay()
    record = _record({0.2: [(1.10e-9, 1)], 0.5: [(1.15e-9, 1)], 0.8: [(1.22e-9, 1)]}, 1.8)
    found, transition = delay.measure(record, 1.0e-9, 0.01e-9)
    assert found == pytest.approx(0.15e-9)
    assert transition == pytest.approx(0.12e-9)


def test_a_falling_output_takes_its_slew_from_80_to_20_percent():
    delay = _delay(rises=False)
    record = _record({0.8: [(1.10e-9, -1)], 0.5: [(1.13e-9, -1)], 0.2: [(1.30e-9, -1)]}, 0.0)
    found, transition = delay.measure(record, 1.0e-9, 0.01e-9)
    assert (found, transition) == (pytest.approx(0.13e-9), pytest.approx(0.20e-9))


def test_crossings_before_the_related_ramp_are_not_taken():
    delay = _delay()
    # the output rose once during the preparation, 1 ns before this edge's ramp starts
    record = _record({0.2: [(0.1e-9, 1), (1.10e-9, 1)], 0.5: [(0.12e-9, 1), (1.15e-9, 1)],
                      0.8: [(0.14e-9, 1), (1.22e-9, 1)]}, 1.8)
    assert delay.measure(record, 1.0e-9, 0.01e-9)[0] == pytest.approx(0.15e-9)


def test_an_output_short_of_its_rail_fails():
    delay = _delay()
    record = _record({0.2: [(1.10e-9, 1)], 0.5: [(1.15e-9, 1)], 0.8: [(1.22e-9, 1)]}, 1.8 * 0.89)
    with pytest.raises(ArcError, match="ends at"):
        delay.measure(record, 1.0e-9, 0.01e-9)
    assert delay.measure(_record({0.2: [(1.10e-9, 1)], 0.5: [(1.15e-9, 1)], 0.8: [(1.22e-9, 1)]}, 1.8 * 0.91),
                         1.0e-9, 0.01e-9)


def test_a_missing_slew_threshold_fails():
    with pytest.raises(ArcError, match="slew thresholds"):
        _delay().measure(_record({0.2: [(1.10e-9, 1)], 0.5: [(1.15e-9, 1)], 0.8: []}, 1.8), 1.0e-9, 0.01e-9)
    with pytest.raises(ArcError, match="does not cross"):
        _delay().measure(_record({0.2: [], 0.5: [(1.15e-9, -1)], 0.8: []}, 1.8), 1.0e-9, 0.01e-9)


def test_the_preparation_stores_then_moves_the_side_inputs():
    cell = cells.cell("sdfrtn_1")
    levels = {"CLK_N": 0, "D": 0, "RESET_B": 1, "SCD": 1, "SCE": 1}
    waves, ready = prepared(cell, RULES, levels, 1)
    # the stored value is captured with D at it and the scan input off
    assert waves["D"].points[0][1] == pytest.approx(1.8) and waves["SCE"].points[0][1] == 0
    finals = {pin: wave.points[-1][1] / 1.8 for pin, wave in waves.items()}
    assert finals == pytest.approx(levels)
    assert all(wave.points[-1][0] <= ready for wave in waves.values())


def test_setup_and_hold_of_a_flop_capture_the_other_value():
    point = Point(0.01e-9, 0.01e-9)
    setup = Setup("dfrtp_1", "D", True, RULES).trial(0.1e-9, point)
    hold = Hold("dfrtp_1", "D", True, RULES).trial(0.1e-9, point)
    assert setup.expect == 1 and hold.expect == 0
    assert setup.moves and hold.moves
    clock = dict(setup.run.waveforms)["CLK"]
    data = dict(setup.run.waveforms)["D"]
    # the data edge comes 0.1 ns before the clock edge, both at the 50% point
    assert _middle(clock, 1) - _middle(data, 1) == pytest.approx(0.1e-9, abs=1e-15)


def test_a_latch_hold_must_not_move_its_output():
    trial = Hold("dlrtn_1", "D", False, RULES).trial(0.0, Point(0.01e-9, 0.01e-9))
    assert not trial.moves and trial.expect == 1


def test_the_non_sequential_setup_of_set_b_ends_cleared():
    trial = NonSequentialSetup("dfbbn_2", "SET_B", RULES).trial(0.2e-9, Point(0.01e-9, 0.01e-9))
    # SET_B is released first, so RESET_B alone clears Q, which moves from the joint state's 1
    assert trial.expect == 0 and trial.moves
    set_b, reset_b = dict(trial.run.waveforms)["SET_B"], dict(trial.run.waveforms)["RESET_B"]
    assert _middle(reset_b, 1) - _middle(set_b, 1) == pytest.approx(0.2e-9, abs=1e-15)
    reverse = NonSequentialSetup("dfbbn_2", "RESET_B", RULES).trial(0.2e-9, Point(0.01e-9, 0.01e-9))
    assert reverse.expect == 1 and not reverse.moves


def _middle(points, rising):
    """the last 50% crossing of a PWL wave in one direction"""
    found = None
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < 0.9 <= v1) if rising else (v0 > 0.9 >= v1):
            found = t0 + (0.9 - v0) / (v1 - v0) * (t1 - t0)
    return found


class _Worker:
    """gives every run a rising edge of a set transition, and keeps the CLK wave of each run"""

    def __init__(self, transition):
        self.transition = transition
        self.clocks = []

    def run(self, bench, run):
        self.clocks.append(dict(run.waveforms)["CLK"])
        return self.transition


@pytest.mark.parametrize("transition, reruns", [(0.199e-9, True), (0.201e-9, False)])
def test_a_short_output_edge_is_run_again_with_time_points_around_it(monkeypatch, transition, reruns):
    job = next(job for job in characterise_module.plan_jobs("dfrtp_1", "tt_025C_1v80", "extracted")
               if job.kind == "delay" and job.related == "CLK")
    job = characterise_module.replace(job, index_1=job.index_1[:1], index_2=job.index_2[:1])
    monkeypatch.setattr(characterise_module.Delay, "measure", lambda self, record, edge, slew: (3e-10, record))
    worker = _Worker(transition)
    rows, errors = characterise_module.measure_delay(worker, job)
    assert not errors
    assert len(worker.clocks) == (2 if reruns else 1)
    if reruns:
        coarse, dense = worker.clocks
        added = sorted(set(dense) - set(coarse))
        spacing = [later[0] - earlier[0] for earlier, later in zip(added, added[1:])]
        assert len(added) >= 28 and max(spacing) <= transition / 10 * 1.001
        # the added corners lie on the wave, which is otherwise the same
        assert [value for _, value in added] == pytest.approx([np.interp(time, *zip(*coarse)) for time, _ in added])


def test_densified_keeps_the_wave():
    wave = ((0.0, 0.0), (1e-9, 0.0), (2e-9, 1.8), (5e-9, 1.8))
    dense = densified(wave, 0.5e-9, 2.5e-9, 0.1e-9)
    assert set(wave) <= set(dense)
    # 21 corners from 0.5 to 2.5 ns, two of them the wave's own
    assert len(dense) == len(wave) + 19
    assert [value for _, value in dense] == pytest.approx([np.interp(time, *zip(*wave)) for time, _ in dense])
