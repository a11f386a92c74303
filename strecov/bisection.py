import math
from dataclasses import dataclass, field

RESOLUTION = 0.5e-12
MAX_EXPANSIONS = 6
MAX_HALVINGS = 24

# The crossing study (reports/search.md) found criteria that pass, fail and
# pass again over 2.0 ps above their lowest crossing (plain dfrtp_4 recovery
# pushout at (0.19375, 1.0) ns at tt), so the guard tries the next six points
# of the lattice above a result, 3.0 ps, before it is taken.
GUARD = 6
MAX_RESTARTS = 4


class BisectionError(RuntimeError):
    pass


@dataclass
class Result:
    value: float
    failing: float
    runs: int
    floored: bool = False
    trials: list = field(default_factory=list)
    restarts: int = 0


def _down(argument, resolution):
    return math.floor(argument / resolution + 1e-6)


def _up(argument, resolution):
    return math.ceil(argument / resolution - 1e-6)


def bisect(passes, low, high, resolution=RESOLUTION, max_expansions=MAX_EXPANSIONS,
           max_halvings=MAX_HALVINGS, floor=None, guard=GUARD, max_restarts=MAX_RESTARTS):
    """The conservative boundary: the smallest passing argument above which every guard trial passes

    Every trial but the floor lies on a lattice of whole resolutions from
    zero, so that two searches of one point ask the cell the same questions
    whatever their seed. Both ends of the seed bracket are simulated and must
    disagree; a bracket that agrees is widened away from the side that agrees,
    at most max_expansions times. After the bracket is one lattice step wide,
    the guard tries the next guard points above its passing end. A guard
    trial that fails, or a seed whose high end fails above a passing low
    end, becomes the failing end of a new search, at most max_restarts
    times. With a floor the search never tries below it, and a
    floor that passes is the result.
    """
    if not high > low:
        raise BisectionError(f"empty bracket [{low:.4g}, {high:.4g}]")
    trials = []
    known = {}

    def trial(argument):
        if argument not in known:
            known[argument] = bool(passes(argument))
            trials.append((argument, known[argument]))
        return known[argument]

    def lattice(number):
        return number * resolution

    if floor is not None:
        if trial(floor):
            return Result(floor, floor, len(trials), floored=True, trials=trials)
        width = high - low
        low = max(low, floor)
        high = max(high, low + width)

    # seed bracket, on the lattice unless an end is the floor
    low = low if low == floor else lattice(_down(low, resolution))
    if floor is not None and low < floor:
        low = floor
    high = lattice(_up(high, resolution))
    if high <= low:
        high = lattice(_down(low, resolution) + 1)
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
            low = lattice(_down(low - 2 * width, resolution))
            if floor is not None and low <= floor:
                low = floor
            low_passes = trial(low)
        else:
            low, low_passes = high, False
            high = lattice(_up(high + 2 * width, resolution))
            high_passes = trial(high)
    # a seed whose failing end lies above its passing end starts beyond that failure, as a failing guard trial does
    failed = high if low_passes and not high_passes else None
    restarts = 0
    while True:
        if failed is not None:
            if restarts == max_restarts:
                raise BisectionError(
                    f"the guard still fails at {failed:.4g} after {max_restarts} restarts")
            restarts += 1
            above = [argument for argument, outcome in known.items() if outcome and argument > failed]
            high = min(above) if above else lattice(_down(failed, resolution) + max(guard, 1))
            low = failed
            expansions = 0
            while not trial(high):
                if expansions == max_expansions:
                    raise BisectionError(
                        f"no passing end above the failure at {failed:.4g} after {max_expansions} expansions")
                width = high - low
                low = high
                high = lattice(_up(high + 2 * width, resolution))
                expansions += 1
            low = max(argument for argument, outcome in known.items() if not outcome and argument < high)

        # halving on the lattice
        halvings = 0
        while True:
            inside = range(_down(low, resolution) + 1, _up(high, resolution))
            if not inside:
                break
            if halvings == max_halvings:
                raise BisectionError(
                    f"bracket still {high - low:.3g} wide after {max_halvings} halvings")
            middle = lattice(min(max(_down(0.5 * (low + high), resolution), inside[0]), inside[-1]))
            if trial(middle):
                high = middle
            else:
                low = middle
            halvings += 1

        # guard above the passing end
        failed = next((lattice(_up(high, resolution) + step) for step in range(1, guard + 1)
                       if not trial(lattice(_up(high, resolution) + step))), None)
        if failed is None:
            return Result(high, low, len(trials), trials=trials, restarts=restarts)
