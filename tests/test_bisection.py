import pytest

from strecov.bisection import BisectionError, bisect


def step(threshold):
    return lambda argument: argument >= threshold


def arguments(result):
    return [argument for argument, _ in result.trials]


# threshold

def test_cold_bracket_finds_threshold():
    passes = step(0.337e-9)
    result = bisect(passes, 0.0, 1e-9)
    assert passes(result.value)
    assert not passes(result.failing)
    assert 0 < result.value - result.failing <= 0.5e-12
    assert result.failing < 0.337e-9 <= result.value
    assert result.runs == len(result.trials)
    assert not result.floored


def test_seeded_bracket_finds_threshold_in_fewer_runs():
    passes = step(0.337e-9)
    cold = bisect(passes, 0.0, 1e-9)
    seeded = bisect(passes, 0.33e-9, 0.34e-9)
    assert passes(seeded.value)
    assert not passes(seeded.failing)
    assert 0 < seeded.value - seeded.failing <= 0.5e-12
    assert seeded.value == pytest.approx(0.337e-9, abs=0.5e-12)
    assert seeded.runs < cold.runs


def test_trials_record_outcomes():
    passes = step(0.3)
    result = bisect(passes, 0.0, 1.0, resolution=0.01)
    assert all(outcome == passes(argument) for argument, outcome in result.trials)
    assert result.trials[:2] == [(0.0, False), (1.0, True)]


# resolution limit

def test_bracket_just_wider_than_resolution_takes_one_halving():
    resolution = 1e-12
    result = bisect(step(0.5e-12), 0.0, 1.02 * resolution, resolution=resolution)
    assert arguments(result) == pytest.approx([0.0, 1.02e-12, 0.51e-12], abs=1e-18)
    assert result.value - result.failing <= resolution


def test_bracket_just_narrower_than_resolution_takes_none():
    resolution = 1e-12
    result = bisect(step(0.5e-12), 0.0, 0.98 * resolution, resolution=resolution)
    assert len(result.trials) == 2
    assert (result.value, result.failing) == (pytest.approx(0.98e-12, abs=1e-18), 0.0)


# halving limit

def test_bracket_needing_max_halvings_succeeds():
    resolution = 0.5e-12
    high = resolution * 2**24 * 0.99
    threshold = high / 3
    result = bisect(step(threshold), 0.0, high, resolution=resolution, max_halvings=24)
    assert result.runs == 2 + 24
    assert result.failing < threshold <= result.value
    assert result.value - result.failing <= resolution


def test_bracket_needing_one_more_halving_raises():
    resolution = 0.5e-12
    high = resolution * 2**24 * 1.01
    with pytest.raises(BisectionError, match="halvings"):
        bisect(step(high / 3), 0.0, high, resolution=resolution, max_halvings=24)


# expansion limit

# a failing bracket [0, 1] moves up to [1, 3], [3, 7], ... and reaches [63, 127] after 6 expansions
def test_failing_bracket_reached_with_six_expansions():
    result = bisect(step(127.0), 0.0, 1.0, resolution=1.0)
    assert arguments(result)[:8] == [0.0, 1.0, 3.0, 7.0, 15.0, 31.0, 63.0, 127.0]
    assert result.value == 127.0
    assert 126.0 <= result.failing < 127.0


def test_failing_bracket_needing_seven_expansions_raises():
    with pytest.raises(BisectionError, match="6 expansions: both ends fail"):
        bisect(step(127.5), 0.0, 1.0, resolution=1.0)


# a passing bracket [0, 1] moves down to [-2, 0], [-6, -2], ... and reaches [-126, -62] after 6 expansions
def test_passing_bracket_reached_with_six_expansions():
    result = bisect(step(-125.5), 0.0, 1.0, resolution=1.0)
    assert arguments(result)[:8] == [0.0, 1.0, -2.0, -6.0, -14.0, -30.0, -62.0, -126.0]
    assert result.failing < -125.5 <= result.value
    assert result.value - result.failing <= 1.0


def test_passing_bracket_needing_seven_expansions_raises():
    with pytest.raises(BisectionError, match="6 expansions: both ends pass"):
        bisect(step(-126.0), 0.0, 1.0, resolution=1.0)


def test_expansion_limit_is_a_parameter():
    with pytest.raises(BisectionError, match="2 expansions"):
        bisect(step(15.0), 0.0, 1.0, resolution=1.0, max_expansions=2)
    assert bisect(step(15.0), 0.0, 1.0, resolution=1.0, max_expansions=3).value == 15.0


# no bracket

def test_always_passing_raises():
    with pytest.raises(BisectionError):
        bisect(lambda argument: True, 0.0, 1e-9)


def test_always_failing_raises():
    with pytest.raises(BisectionError):
        bisect(lambda argument: False, 0.0, 1e-9)


# ends in both orders

def test_low_failing_high_passing_works():
    result = bisect(step(0.5), 0.0, 1.0, resolution=0.01)
    assert result.trials[:2] == [(0.0, False), (1.0, True)]
    assert result.value == pytest.approx(0.5, abs=0.01)


def test_low_passing_high_failing_raises():
    falling = lambda argument: argument < 0.5
    with pytest.raises(BisectionError, match="not monotonic"):
        bisect(falling, 0.0, 1.0, resolution=0.01)


# floor

def test_passing_floor_is_the_result():
    result = bisect(lambda argument: True, 0.0, 1.0, floor=0.3)
    assert result.floored
    assert result.value == 0.3
    assert result.runs == 1
    assert result.trials == [(0.3, True)]


def test_failing_floor_is_never_undercut():
    passes = step(0.62)
    result = bisect(passes, 0.7, 0.9, resolution=0.001, floor=0.5)
    assert not result.floored
    assert result.trials[0] == (0.5, False)
    assert all(argument >= 0.5 for argument in arguments(result))
    assert result.failing < 0.62 <= result.value


def test_failing_floor_above_bracket_moves_bracket_up():
    passes = step(1.2)
    result = bisect(passes, 0.0, 1.0, resolution=0.001, floor=0.5)
    assert all(argument >= 0.5 for argument in arguments(result))
    assert result.failing < 1.2 <= result.value


# garbled input

@pytest.mark.parametrize("low, high", [(1.0, 0.0), (1.0, 1.0)])
def test_empty_bracket_raises(low, high):
    calls = []
    with pytest.raises(BisectionError, match="empty bracket"):
        bisect(lambda argument: calls.append(argument) or True, low, high)
    assert calls == []
