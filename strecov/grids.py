import math

# the bound between grid points, 5% or 2 ps, whichever is larger
BOUND_PCT = 5.0
BOUND_PS = 2.0


def within(error, bound):
    """whether an error (ns) meets its bound (ns)

    Both are compared at a thousandth of the measurements' femtosecond, so
    that an error of exactly the bound (two lattice values 2 ps apart) is not
    failed by the rounding of their difference.
    """
    return round(error, 9) <= round(bound, 9)


class Judged:
    """an interpolated table value against a direct run (ns), held to 5% or 2 ps, whichever is larger"""

    @property
    def error(self):
        return abs(self.interpolated - self.direct)

    @property
    def bound(self):
        return max(BOUND_PCT / 100 * abs(self.direct), BOUND_PS * 1e-3)

    @property
    def passes(self):
        return within(self.error, self.bound)


def midpoints(index):
    return tuple((first + second) / 2 for first, second in zip(index, index[1:]))


def _halve(index, intervals=None):
    """index with the midpoints of the numbered intervals (0 is the first; all by default) added"""
    if len(index) < 2:
        return tuple(index)
    chosen = range(len(index) - 1) if intervals is None else intervals
    middle = midpoints(index)
    return tuple(sorted(set(index) | {round(middle[number], 12) for number in chosen}))


def refined(index):
    """the kit's points with the midpoint of every interval added

    The midpoint scan at tt (reports/grids_tt_025C_1v80.md) finds the kit's
    three-point grids miss the bound between points in every interval of some
    recovery or removal table and in the first interval of the pulse tables.
    """
    return _halve(index)


# A pulse width is floored at slew/0.6 above some slew in the first interval,
# and the bend there left 67 ps between points on dfstp_2 at 0.1325 ns (bound
# 11 ps), so that interval is cut into this many equal steps. Where a step is
# wider than PULSE_STEP (ns), the characteriser cuts the steps below the floor
# again once it has measured them (characterise.knee_points): at ss_n40C_1v60
# steps of 78 ps left dfrtp_1's CLK high pulse 19.0 ps from a direct run at
# 0.2045 ns against a 17.6 ps bound.
PULSE_STEPS = 16
PULSE_STEP = 0.04


def _subdivide(index, number, steps):
    low, high = index[number], index[number + 1]
    inner = {round(low + (high - low) * step / steps, 12) for step in range(1, steps)}
    return tuple(sorted(set(index) | inner))


# Recovery at large constrained slews is nearly flat in the related slew up to
# about 0.08 ns at tt and then falls, and at small related slews it bends in
# the constrained slew below about 0.1 ns, so the first interval of both axes
# is cut into at least this many equal steps. Halved once, the related axis
# left dfrtp_1 at (0.1516, 1.4992) 7.1 ps from a direct run against a 5.4 ps
# bound, and the constrained axis left dlrtn_1 at (0.01, 0.05) 4.7 ps off
# against 2.8 ps. Sweeps of all six cells along each axis at tt put the worst
# error at 0.65 (related) and 0.83 (constrained) of the bound with four steps.
RECOVERY_FIRST_STEPS = 4

# No step of the first interval of a recovery or removal axis is wider than
# this (ns). The ss libraries index 0.01, 2.5 and 5.0 ns, and on the first
# interval of 0.01 to 1.255 ns the unseen-pair gate found removal of dfstp_2,
# dfbbn_2 and dlrtn_1 up to 40 ps from direct runs (35 ps where 2 ps was
# allowed) and recovery of dfbbn_2 4.1 ps off against 2 ps. Sweeps of that
# interval in 17 points at ss_n40C_1v60 put the worst error of removal between
# equal steps at 1.54 of the bound with four or five steps and 0.63 with eight
# (dfstp_2 along the CLK slew).
FIRST_STEP = 0.16


def _first_steps(index, least=1):
    steps = max(least, math.ceil(round((index[1] - index[0]) / FIRST_STEP, 9)))
    return _subdivide(index, 0, steps) if steps > 1 else tuple(index)


def table_index(timing_type, index_1, index_2):
    """the refined grid of one table from the kit's

    Recovery bends most at the largest constrained slews, where it comes near
    zero and the 2 ps bound holds. With every interval halved once the
    unseen-pair gate found 4.3 ps between points on dfrtp_1 recovery at
    (0.3775, 1.25) and 3.3 ps on dfrtp_4 at (1.25, 1.25), and with the last
    constrained interval halved again still 4.3 ps at (0.3775, 1.375), so
    recovery halved again the second and the last related interval. At
    ff_125C_1v95 the middle one then left dfrtp_1 at (0.6162, 1.4447) 3.4 ps
    from a direct run against 2 ps (1.6 ps with it halved), and at tt the
    middle constrained interval left dfrtp_4 at (0.101875, 0.75) 2.4 ps off
    against 2 ps, so recovery halves again every interval of both axes but
    the first.
    """
    first, second = refined(index_1), refined(index_2)
    # setup is taken through the clock edge as recovery is, hold and the
    # non-sequential checks like removal
    if timing_type.startswith("setup"):
        timing_type = "recovery"
    elif timing_type.startswith(("hold", "non_seq")):
        timing_type = "removal"
    if timing_type == "min_pulse_width" and len(first) > 1:
        first = _subdivide(first, 0, PULSE_STEPS)
    if timing_type.startswith("removal") and len(second) > 1:
        second = _halve(second, [len(second) - 2])
    if timing_type.startswith("removal"):
        first = _first_steps(first) if len(first) > 1 else first
        second = _first_steps(second) if len(second) > 1 else second
    if timing_type.startswith("recovery") and len(first) > 2:
        first = _halve(first, range(1, len(first) - 1))
        first = _first_steps(first, RECOVERY_FIRST_STEPS)
    if timing_type.startswith("recovery") and len(second) > 2:
        second = _halve(second, range(1, len(second) - 1))
        second = _first_steps(second, RECOVERY_FIRST_STEPS)
    return first, second


def unseen(index):
    """off-grid slews the gate judges: the middle of the first, the second and the last interval"""
    middle = midpoints(index)
    return tuple(sorted({middle[0], middle[min(1, len(middle) - 1)], middle[-1]}))


def widest(index):
    """the middle of the widest interval, the first of equal ones"""
    middle = midpoints(index)
    widths = [round(second - first, 12) for first, second in zip(index, index[1:])]
    return middle[widths.index(max(widths))]


def interval_of(index, value):
    """number of the interval (0 is the first) that holds an off-grid value"""
    for number, (low, high) in enumerate(zip(index, index[1:])):
        if low < value < high:
            return number
    raise ValueError(f"{value:g} is no off-grid value of [{index[0]:g}, {index[-1]:g}]")


def scan(rows, kit_index_1, kit_index_2, criterion="pushout"):
    """errors of the kit's grid at the midpoints that the refined table measured

    rows are one table's measurements (dicts from reports/data) on the refined
    grid. Returns, per measured midpoint, (first, second, measured, interpolated,
    bound) in ns, the kit's grid interpolated bilinearly.
    """
    from .interpolate import bilinear, linear

    values = {(float(row["index_1"]), float(row["index_2"]) if row["index_2"] else None): float(row["value"])
              for row in rows if row["criterion"] == criterion}
    two_d = bool(kit_index_2)
    try:
        if two_d:
            grid = [[values[(first, second)] for second in kit_index_2] for first in kit_index_1]
        else:
            grid = [values[(first, None)] for first in kit_index_1]
    except KeyError as missing:
        raise ValueError(f"the refined table lacks the kit's point {missing}") from None
    found = []
    for (first, second), measured in sorted(values.items(), key=lambda item: (item[0][0], item[0][1] or 0)):
        if first in kit_index_1 and (second is None or second in kit_index_2):
            continue
        interpolated = (bilinear(kit_index_1, kit_index_2, grid, first, second) if two_d
                        else linear(kit_index_1, grid, first))
        bound = max(BOUND_PCT / 100 * abs(measured), BOUND_PS * 1e-3)
        found.append((first, second, measured, interpolated, bound))
    return found


# Delay tables whose own side states missed the bound in the middle of an
# interval (python -m strecov.delaygate, every state a timing group), keyed by
# cell, output, related pin and the corner's process, whose corners share their
# index values. Each such interval of the kit's slew and load axes (0 is the
# first) is cut into the fewest equal steps that left a sweep of 17 points
# across it, at the grid's other index and in every state, within half the
# bound: with CLK high, dfrtp_4's Q fall transition rises and falls again over
# the slowest RESET_B ramps (worst 0.30 of the bound with 4 slew steps at tt
# and 8 at ss, against 0.72 with 2 and 1.01 with 4), its transition with CLK low bends in the load
# between 0.021 and 0.073 pF at ss (0.44 with 2 steps, 1.11 uncut), and the
# fall transitions of dfrtp_1 and sdfrtn_1 at ss bend upward between 0.63 and
# 1.77 ns (0.28 and 0.26 with 2 steps).
DELAY_STEPS = {
    ("dfrtp_4", "Q", "RESET_B", "tt"): ({5: 4}, {}),
    ("dfrtp_4", "Q", "RESET_B", "ss"): ({5: 8}, {3: 2}),
    ("dfrtp_1", "Q", "RESET_B", "ss"): ({4: 2}, {}),
    ("sdfrtn_1", "Q", "RESET_B", "ss"): ({4: 2}, {}),
}


def _cut(index, steps, name):
    for number, count in sorted((steps or {}).items(), reverse=True):
        if not 0 <= number < len(index) - 1 or count < 1:
            raise ValueError(f"interval {number} of a {len(index)}-point {name} axis cannot be cut into {count} steps")
        index = _subdivide(index, number, count)
    return tuple(index)


def delay_index(slews, loads, steps=None):
    """the grid of a delay table: the kit's own (input slews by loads), with the intervals of STEPS cut

    STEPS holds two maps, of the slew and of the load axis, from the number of
    an interval of the kit's axis to the equal steps it is cut into. A probe of
    dfrtp_1's CLK-to-Q rise at tt, measured at the midpoint of every interval
    of both axes, put linear interpolation at most 7.4 ps from the measured
    delay (bound 24.7 ps) and 0.5 ps from the transition, so the kit's
    geometric axes are kept elsewhere.
    """
    slew_steps, load_steps = steps or ({}, {})
    return _cut(slews, slew_steps, "slew"), _cut(loads, load_steps, "load")
