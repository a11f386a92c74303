import bisect as _bisect


class InterpolationError(ValueError):
    pass


def _interval(axis, value, name):
    if len(axis) < 2 or any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise InterpolationError(f"{name} must hold two or more rising values")
    if not axis[0] <= value <= axis[-1]:
        raise InterpolationError(f"{value:g} lies outside {name} [{axis[0]:g}, {axis[-1]:g}]")
    upper = min(max(_bisect.bisect_right(axis, value), 1), len(axis) - 1)
    lower = upper - 1
    return lower, upper, (value - axis[lower]) / (axis[upper] - axis[lower])


def linear(axis, values, value):
    """a 1-D table between its points"""
    if len(values) != len(axis):
        raise InterpolationError("the table has not one value per index")
    lower, upper, share = _interval(axis, value, "index_1")
    return values[lower] + share * (values[upper] - values[lower])


def bilinear(index_1, index_2, values, first, second):
    """a 2-D table, rows along index_1, between its points, as OpenSTA reads it

    Points outside the table are refused, since the grids are characterised to
    cover every slew that is judged.
    """
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise InterpolationError("the table's shape does not match its indices")
    row, next_row, share_1 = _interval(index_1, first, "index_1")
    column, next_column, share_2 = _interval(index_2, second, "index_2")
    low = values[row][column] + share_2 * (values[row][next_column] - values[row][column])
    high = values[next_row][column] + share_2 * (values[next_row][next_column] - values[next_row][column])
    return low + share_1 * (high - low)
