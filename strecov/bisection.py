from dataclasses import dataclass, field

RESOLUTION = 0.5e-12
MAX_EXPANSIONS = 6
MAX_HALVINGS = 24


class BisectionError(RuntimeError):
    pass


@dataclass
class Result:
    value: float
    failing: float
    runs: int
    floored: bool = False
    trials: list = field(default_factory=list)


def bisect(passes, low, high, resolution=RESOLUTION, max_expansions=MAX_EXPANSIONS,
           max_halvings=MAX_HALVINGS, floor=None):
    """Smallest argument that passes, where larger arguments pass.

    Both ends of the seed bracket are simulated and must disagree; a bracket
    that agrees is widened away from the side that agrees, at most
    max_expansions times.  With a floor the search never tries below it, and
    a floor that passes is the result.
    """
    if not high > low:
        raise BisectionError(f"empty bracket [{low:.4g}, {high:.4g}]")
    trials = []

    def trial(argument):
        outcome = bool(passes(argument))
        trials.append((argument, outcome))
        return outcome

    if floor is not None:
        if trial(floor):
            return Result(floor, floor, len(trials), floored=True, trials=trials)
        width = high - low
        low = max(low, floor)
        high = max(high, low + width)

    low_passes, high_passes = trial(low), trial(high)
    expansions = 0
    while low_passes == high_passes:
        if expansions == max_expansions:
            raise BisectionError(
                f"no bracket after {max_expansions} expansions: both ends "
                f"{'pass' if low_passes else 'fail'} at [{low:.4g}, {high:.4g}]")
        width = high - low
        expansions += 1
        if low_passes:
            high, high_passes = low, True
            low = low - 2 * width if floor is None else max(floor, low - 2 * width)
            low_passes = trial(low)
        else:
            low, low_passes = high, False
            high = high + 2 * width
            high_passes = trial(high)
    if low_passes and not high_passes:
        raise BisectionError(
            f"not monotonic: {low:.4g} passes and {high:.4g} fails")

    halvings = 0
    while high - low > resolution:
        if halvings == max_halvings:
            raise BisectionError(
                f"bracket still {high - low:.3g} wide after {max_halvings} halvings")
        middle = 0.5 * (low + high)
        if trial(middle):
            high = middle
        else:
            low = middle
        halvings += 1
    return Result(high, low, len(trials), trials=trials)
