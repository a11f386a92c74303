import math

import pytest

from strecov.bisection import GUARD, MAX_RESTARTS, BisectionError, bisect


def step(threshold):
    return lambda argument: argument >= threshold


def pocket(lowest, fails):
    """passes from lowest up, but at the lattice points in fails"""
    return lambda argument: argument >= lowest and not any(abs(argument - failing) < 1e-16 for failing in fails)


def arguments(result):
    return [argument for argument, _ in result.trials]


def on_lattice(argument, resolution=0.5e-12):
    return abs(argument / resolution - round(argument / resolution)) < 1e-6


# threshold

def test_cold_bracket_finds_threshold():
    passes = step(0.3371e-9)
    result = bisect(passes, 0.0, 1e-9)
    assert passes(result.value)
    assert not passes(result.failing)
    assert result.value - result.failing == pytest.approx(0.5e-12, abs=1e-18)
    assert result.failing < 0.3371e-9 <= result.value
    assert result.runs == len(result.trials)
    assert not result.floored


def test_single_crossing_gives_one_value_from_every_seed():
    # the first lattice point at or above the threshold, less than one resolution above it
    passes = step(0.3371e-9)
    seeds = [(0.0, 1e-9), (0.33e-9, 0.34e-9), (0.3372e-9, 0.35e-9), (0.2e-9, 0.3e-9), (-1e-9, 0.3371e-9)]
    values = {bisect(passes, low, high).value for low, high in seeds}
    assert len(values) == 1
    value = values.pop()
    assert 0 <= value - 0.3371e-9 < 0.5e-12
    assert on_lattice(value)


def test_seeded_bracket_takes_fewer_runs():
    passes = step(0.337e-9)
    cold = bisect(passes, 0.0, 1e-9)
    seeded = bisect(passes, 0.33e-9, 0.34e-9)
    assert seeded.value == cold.value
    assert seeded.runs < cold.runs


def test_trials_record_outcomes_once_each():
    passes = step(0.3)
    result = bisect(passes, 0.0, 1.0, resolution=0.01)
    assert all(outcome == passes(argument) for argument, outcome in result.trials)
    assert result.trials[:2] == [(0.0, False), (1.0, True)]
    assert len(set(arguments(result))) == len(result.trials)


def test_every_trial_but_the_floor_lies_on_the_lattice():
    result = bisect(step(0.4123e-9), 0.0123e-9, 0.9877e-9, floor=0.10001e-9)
    assert result.trials[0] == (0.10001e-9, False)
    assert all(on_lattice(argument) for argument in arguments(result)[1:])


# two crossings: the conservative one, whatever the seed

@pytest.mark.parametrize("seed", [(0.200e-9, 0.2170e-9), (0.2186e-9, 0.2300e-9), (0.0, 1e-9), (0.2165e-9, 0.2175e-9)])
def test_two_crossings_give_the_upper_from_seeds_on_both_sides(seed):
    # passes from 0.2165 ns, fails again at 0.2185 ns, passes from 0.2190 ns
    passes = pocket(0.2165e-9, [0.2185e-9])
    result = bisect(passes, *seed)
    assert result.value == pytest.approx(0.2190e-9, abs=1e-18)
    assert result.failing == pytest.approx(0.2185e-9, abs=1e-18)


def test_lower_crossing_seed_restarts_once():
    result = bisect(pocket(0.2165e-9, [0.2185e-9]), 0.200e-9, 0.2170e-9)
    assert result.restarts == 1
    assert result.runs == len(result.trials)


# guard reach

def test_failure_at_the_last_guard_point_is_found():
    lowest = 100 * 0.5e-12
    passes = pocket(lowest, [lowest + GUARD * 0.5e-12])
    result = bisect(passes, lowest - 5e-12, lowest + 0.1e-12)
    assert result.value == pytest.approx(lowest + (GUARD + 1) * 0.5e-12, abs=1e-18)


def test_failure_just_past_the_guard_is_not_found():
    lowest = 100 * 0.5e-12
    passes = pocket(lowest, [lowest + (GUARD + 1) * 0.5e-12])
    result = bisect(passes, lowest - 5e-12, lowest + 0.1e-12)
    assert result.value == pytest.approx(lowest, abs=1e-18)
    assert result.restarts == 0


def test_guard_size_is_a_parameter():
    lowest = 100 * 0.5e-12
    passes = pocket(lowest, [lowest + 3 * 0.5e-12])
    assert bisect(passes, 0.0, 1e-10, guard=2).value == pytest.approx(lowest, abs=1e-18)
    assert bisect(passes, 0.0, 1e-10, guard=3).value == pytest.approx(lowest + 4 * 0.5e-12, abs=1e-18)


# restart limit: failing points five steps apart, so that each guard reaches one and each search passes it

def staircase(count):
    lowest = 100 * 0.5e-12
    return pocket(lowest, [lowest + 5 * (number + 1) * 0.5e-12 for number in range(count)]), lowest


def test_restarts_up_to_the_limit_succeed():
    passes, lowest = staircase(MAX_RESTARTS)
    result = bisect(passes, lowest - 2e-12, lowest + 0.1e-12)
    assert result.restarts == MAX_RESTARTS
    assert result.value == pytest.approx(lowest + (5 * MAX_RESTARTS + 1) * 0.5e-12, abs=1e-18)


def test_one_restart_past_the_limit_raises():
    passes, lowest = staircase(MAX_RESTARTS + 1)
    with pytest.raises(BisectionError, match=f"after {MAX_RESTARTS} restarts"):
        bisect(passes, lowest - 2e-12, lowest + 0.1e-12)


def test_pockets_within_one_restart_are_passed_together():
    # a restart whose first passing end lies above several failing points takes them all at once
    lowest = 100 * 0.5e-12
    passes = pocket(lowest, [(100 + 2) * 0.5e-12, (100 + 8) * 0.5e-12])
    result = bisect(passes, lowest - 2e-12, lowest + 0.1e-12)
    assert result.value == pytest.approx((100 + 9) * 0.5e-12, abs=1e-18)
    assert result.restarts == 1


# resolution

def test_bracket_one_step_wide_takes_no_halving():
    result = bisect(step(1e-12), 0.5e-12, 1e-12, guard=0)
    assert arguments(result) == pytest.approx([0.5e-12, 1e-12], abs=1e-18)


def test_bracket_two_steps_wide_takes_one_halving():
    result = bisect(step(1e-12), 0.5e-12, 1.5e-12, guard=0)
    assert arguments(result) == pytest.approx([0.5e-12, 1.5e-12, 1e-12], abs=1e-18)


def test_seed_off_the_lattice_widens_to_it():
    result = bisect(step(1e-12), 0.7e-12, 1.2e-12, guard=0)
    assert arguments(result)[:2] == pytest.approx([0.5e-12, 1.5e-12], abs=1e-18)


# halving limit

# a threshold just below the top end keeps every halving in the upper part of the bracket

def test_bracket_needing_max_halvings_succeeds():
    resolution = 0.5e-12
    high = resolution * 2**24
    threshold = high - 0.25 * resolution
    result = bisect(step(threshold), 0.0, high, resolution=resolution, max_halvings=24, guard=0)
    assert result.runs == 2 + 24
    assert result.failing < threshold <= result.value


def test_bracket_needing_one_more_halving_raises():
    resolution = 0.5e-12
    high = resolution * (2**24 + 1)
    with pytest.raises(BisectionError, match="halvings"):
        bisect(step(high - 0.25 * resolution), 0.0, high, resolution=resolution, max_halvings=24)


# expansion limit

# a failing bracket [0, 1] moves up to [1, 3], [3, 7], ... and reaches [63, 127] after 6 expansions
def test_failing_bracket_reached_with_six_expansions():
    result = bisect(step(127.0), 0.0, 1.0, resolution=1.0)
    assert arguments(result)[:8] == [0.0, 1.0, 3.0, 7.0, 15.0, 31.0, 63.0, 127.0]
    assert result.value == 127.0
    assert result.failing == 126.0


def test_failing_bracket_needing_seven_expansions_raises():
    with pytest.raises(BisectionError, match="6 expansions: both ends fail"):
        bisect(step(127.5), 0.0, 1.0, resolution=1.0)


# a passing bracket [0, 1] moves down to [-2, 0], [-6, -2], ... and reaches [-126, -62] after 6 expansions
def test_passing_bracket_reached_with_six_expansions():
    result = bisect(step(-125.5), 0.0, 1.0, resolution=1.0)
    assert arguments(result)[:8] == [0.0, 1.0, -2.0, -6.0, -14.0, -30.0, -62.0, -126.0]
    assert (result.failing, result.value) == (-126.0, -125.0)


def test_passing_bracket_needing_seven_expansions_raises():
    with pytest.raises(BisectionError, match="6 expansions: both ends pass"):
        bisect(step(-126.0), 0.0, 1.0, resolution=1.0)


def test_expansion_limit_is_a_parameter():
    with pytest.raises(BisectionError, match="2 expansions"):
        bisect(step(15.0), 0.0, 1.0, resolution=1.0, max_expansions=2)
    assert bisect(step(15.0), 0.0, 1.0, resolution=1.0, max_expansions=3).value == 15.0


# a pass function that never changes

@pytest.mark.parametrize("outcome, word", [(True, "pass"), (False, "fail")])
def test_constant_pass_function_raises(outcome, word):
    with pytest.raises(BisectionError, match=f"no bracket after 6 expansions: both ends {word}"):
        bisect(lambda argument: outcome, 0.0, 1e-9)


def test_guard_failing_above_every_pass_raises():
    # passes only on one lattice point: the guard fails, and no passing end is found above it
    passes = lambda argument: abs(argument - 50e-12) < 1e-16
    with pytest.raises(BisectionError, match="no passing end above the failure"):
        bisect(passes, 49e-12, 50e-12)


# ends in both orders

def test_low_failing_high_passing_works():
    result = bisect(step(0.5), 0.0, 1.0, resolution=0.01)
    assert result.trials[:2] == [(0.0, False), (1.0, True)]
    assert result.value == pytest.approx(0.5, abs=0.01)


def test_passing_below_and_failing_above_raises():
    falling = lambda argument: argument < 0.5
    with pytest.raises(BisectionError, match="no passing end above the failure at 1"):
        bisect(falling, 0.0, 1.0, resolution=0.01)


@pytest.mark.parametrize("seed", [(102 * 0.5e-12, 103 * 0.5e-12), (90 * 0.5e-12, 120 * 0.5e-12),
                                  (101 * 0.5e-12, 110 * 0.5e-12)])
def test_seed_that_passes_below_a_failure_starts_beyond_it(seed):
    # passes from step 100 but at step 103; a seed of (102, 103) passes low and fails high
    passes = pocket(100 * 0.5e-12, [103 * 0.5e-12])
    assert bisect(passes, *seed).value == pytest.approx(104 * 0.5e-12, abs=1e-18)


# floor

def test_passing_floor_is_the_result():
    result = bisect(lambda argument: True, 0.0, 1.0, floor=0.3)
    assert result.floored
    assert result.value == 0.3
    assert result.runs == 1
    assert result.trials == [(0.3, True)]


def test_failing_floor_is_never_undercut():
    passes = step(0.62)
    result = bisect(passes, 0.7, 0.9, resolution=0.001, floor=0.5003)
    assert not result.floored
    assert result.trials[0] == (0.5003, False)
    assert all(argument >= 0.5003 for argument in arguments(result))
    assert result.failing < 0.62 <= result.value


def test_seed_just_above_a_floor_off_the_lattice_never_undercuts_it():
    # the seed's low end snaps down to 0.500, below the floor at 0.5003, so the floor takes its place
    result = bisect(step(0.62), 0.5006, 0.9, resolution=0.001, floor=0.5003)
    assert min(arguments(result)) == 0.5003
    assert result.failing < 0.62 <= result.value


def test_failing_floor_above_bracket_moves_bracket_up():
    passes = step(1.2)
    result = bisect(passes, 0.0, 1.0, resolution=0.001, floor=0.5)
    assert all(argument >= 0.5 for argument in arguments(result))
    assert result.failing < 1.2 <= result.value


def test_first_lattice_point_above_a_failing_floor_can_be_the_result():
    floor = 0.30001e-9
    result = bisect(step(0.3002e-9), 0.2e-9, 0.4e-9, floor=floor)
    assert result.failing == floor
    assert result.value == pytest.approx(math.ceil(floor / 0.5e-12) * 0.5e-12, abs=1e-18)


# garbled input

@pytest.mark.parametrize("low, high", [(1.0, 0.0), (1.0, 1.0)])
def test_empty_bracket_raises(low, high):
    calls = []
    with pytest.raises(BisectionError, match="empty bracket"):
        bisect(lambda argument: calls.append(argument) or True, low, high)
    assert calls == []


def test_seed_failing_above_a_pass_without_a_guard_still_finds_a_passing_end():
    passes = pocket(100 * 0.5e-12, [103 * 0.5e-12])
    assert bisect(passes, 102 * 0.5e-12, 103 * 0.5e-12, guard=0).value == pytest.approx(104 * 0.5e-12, abs=1e-18)
