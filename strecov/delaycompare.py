import math
import statistics
import sys
from dataclasses import dataclass

from . import kit
from .cells import CellError, delay_arcs
from .cells import cell as find_cell
from .characterise import data_path, read_rows, worst_states
from .interpolate import InterpolationError, bilinear

DELAYS = ("cell_rise", "cell_fall")
EDGES = {"cell_rise": "rise", "cell_fall": "fall"}
# the CSV holds six significant digits of the kit's index
GRID_TOLERANCE = 1e-5


class DelayCompareError(ValueError):
    pass


@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values: tuple


@dataclass(frozen=True)
class Arc:
    output: str
    related: str
    timing_type: str
    table: str

    @property
    def name(self):
        return f"{self.related}-to-{self.output} {EDGES[self.table]}"


@dataclass(frozen=True)
class PointDelay(Arc):
    kind: str  # asynchronous or clock
    slew: float
    load: float
    kit: float
    ours: float

    @property
    def error_ps(self):
        return (self.ours - self.kit) * 1e3

    @property
    def error_pct(self):
        return 100 * (self.ours - self.kit) / self.kit


@dataclass(frozen=True)
class SlewChange(Arc):
    low: float
    high: float
    load: float
    kit: float
    ours: float

    @property
    def difference(self):
        return self.ours - self.kit


@dataclass(frozen=True)
class Figure:
    cell: str
    corner: str
    points: tuple
    changes: tuple


def slew_change(table, low, high, load):
    """delay at slew HIGH less the delay at slew LOW, both at LOAD (ns, pF), read bilinearly"""
    try:
        return (bilinear(table.index_1, table.index_2, table.values, high, load)
                - bilinear(table.index_1, table.index_2, table.values, low, load))
    except InterpolationError as error:
        raise DelayCompareError(f"change from {low:g} to {high:g} ns slew at {load:g} pF: {error}") from None


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _checked(kit_table, where):
    """the kit table as a Table, or DelayCompareError where its axes or values are garbled"""
    index_1, index_2, values = kit_table.index_1, kit_table.index_2, kit_table.values
    for name, axis in (("index_1", index_1), ("index_2", index_2)):
        if (not isinstance(axis, tuple) or len(axis) < 2 or not all(_number(value) for value in axis)
                or any(later <= earlier for earlier, later in zip(axis, axis[1:]))):
            raise DelayCompareError(f"{where}: the kit's {name} {axis!r} is not two or more rising numbers")
    if (not isinstance(values, tuple) or len(values) != len(index_1)
            or any(not isinstance(row, tuple) or len(row) != len(index_2) for row in values)):
        raise DelayCompareError(f"{where}: the kit's values do not fill its {len(index_1)} x {len(index_2)} index")
    if not all(_number(value) for row in values for value in row):
        raise DelayCompareError(f"{where}: the kit's values hold an entry that is not a number")
    return Table(tuple(index_1), tuple(index_2), tuple(tuple(row) for row in values))


def _measured_tables(rows):
    """(output, related pin, timing type, table) -> {(slew, load): ns} of our delays, slowest side state"""
    found = {}
    delays = [row for row in rows if row["arc"] == "delay" and row["table"] in DELAYS]
    for row in worst_states(delays):
        key = (row["pin"], row["related_pin"], row["timing_type"], row["table"])
        point = (float(row["index_1"]), float(row["index_2"]))
        points = found.setdefault(key, {})
        if point in points:
            raise DelayCompareError(f"{row['cell']} {' '.join(key)}: two criteria at {point}")
        points[point] = float(row["value"])
    return found


def _find(points, slew, load):
    for (first, second), value in points.items():
        if math.isclose(first, slew, rel_tol=GRID_TOLERANCE) and math.isclose(second, load, rel_tol=GRID_TOLERANCE):
            return value
    return None


def _on_kit_grid(points, grid, where):
    """our delays at every point of the kit's grid, as a Table"""
    values = []
    for slew in grid.index_1:
        row = []
        for load in grid.index_2:
            value = _find(points, slew, load)
            if value is None:
                raise DelayCompareError(f"{where}: no measured delay at the kit's point {slew:g} ns, {load:g} pF")
            row.append(value)
        values.append(tuple(row))
    return Table(grid.index_1, grid.index_2, tuple(values))


def compare(cell_name, kit_tables, rows, corner=""):
    """the figure of one cell from the kit's delay tables and our measured rows

    Every asynchronous-to-output and clock-to-output cell_rise and cell_fall
    table of either side is compared, and one that the other side lacks is an
    error.
    """
    cell = find_cell(cell_name)
    kinds = {pin.name: "asynchronous" for pin in cell.asynchronous}
    kinds[cell.clock] = "clock"
    order = [(arc.output, arc.related, arc.timing_type) for arc in delay_arcs(cell) if arc.related in kinds]

    theirs = {}
    for table in kit_tables:
        key = (table.pin, table.related_pin, table.timing_type, table.table)
        if table.related_pin not in kinds or table.table not in DELAYS:
            continue
        if key in theirs:
            raise DelayCompareError(f"{cell.short} {corner}: the kit holds {' '.join(key)} twice")
        theirs[key] = table
    ours = {key: points for key, points in _measured_tables(rows).items() if key[1] in kinds}

    def place(key):
        arc = key[:3]
        return (order.index(arc) if arc in order else len(order), key[:3], DELAYS.index(key[3]))

    points, changes = [], []
    for key in sorted(set(theirs) | set(ours), key=place):
        output, related, timing_type, name = key
        where = " ".join(filter(None, (cell.short, corner, f"{related}-to-{output}", timing_type, name)))
        if key not in theirs:
            raise DelayCompareError(f"{where}: the kit has no such table")
        if key not in ours:
            raise DelayCompareError(f"{where}: no measured rows")
        grid = _checked(theirs[key], where)
        measured = _on_kit_grid(ours[key], grid, where)

        slew, load = grid.index_1[0], grid.index_2[0]
        reference = grid.values[0][0]
        if reference <= 0:
            raise DelayCompareError(f"{where}: the kit's delay at {slew:g} ns, {load:g} pF is {reference:g} ns")
        points.append(PointDelay(output, related, timing_type, name, kinds[related], slew, load,
                                 reference, measured.values[0][0]))
        if kinds[related] == "clock":
            low, high = grid.index_1[0], grid.index_1[-1]
            changes.append(SlewChange(output, related, timing_type, name, low, high, load,
                                      slew_change(grid, low, high, load), slew_change(measured, low, high, load)))
    if not points:
        raise DelayCompareError(f"{cell.short} {corner}: no asynchronous or clock delay table on either side")
    return Figure(cell.short, corner, tuple(points), tuple(changes))


def figure(cell_name, corner, data_root=None):
    """the figure of one cell at a corner, from the kit's library and the cell's CSV"""
    path = data_path(corner, cell_name, "extracted", data_root)
    if not path.is_file():
        raise DelayCompareError(f"{find_cell(cell_name).short} {corner}: no measurements {path}")
    return compare(cell_name, kit.delay_tables(corner, cell_name), read_rows(path), corner)


# classes with more entries than this are quoted by mean and extreme
LISTED = 3


def _point_text(point):
    return (f"{point.ours:.3f} against {point.kit:.3f} ns "
            f"({point.error_ps:+.0f} ps, {point.error_pct:+.1f}%)")


def _point_class(found):
    if len(found) <= LISTED:
        return [f"{point.name} {_point_text(point)}" for point in found]
    extreme = max(found, key=lambda point: abs(point.error_pct))
    mean = statistics.mean(point.error_pct for point in found)
    return [f"{found[0].kind}-to-output over {len(found)} tables mean {mean:+.1f}%, "
            f"extreme {extreme.name} {_point_text(extreme)}"]


def _change_text(change):
    return f"{change.ours:.3f} ns ours, {change.kit:.3f} ns the kit's ({change.difference * 1e3:+.0f} ps)"


def _change_class(found):
    if len(found) <= LISTED:
        return [f"{change.name} {_change_text(change)}" for change in found]
    extreme = max(found, key=lambda change: abs(change.difference))
    mean = statistics.mean(change.difference for change in found)
    return [f"mean over {len(found)} tables {mean * 1e3:+.0f} ps, extreme {extreme.name} {_change_text(extreme)}"]


def _span(values, unit):
    values = sorted(set(values))
    return f"{values[0]:g} {unit}" if len(values) == 1 else f"{values[0]:g} to {values[-1]:g} {unit}"


def summary(found):
    """one line of a figure, for a report or a pending row"""
    pieces = []
    for kind in ("asynchronous", "clock"):
        pieces += _point_class([point for point in found.points if point.kind == kind])
    text = (f"{found.cell} {found.corner}: delays at the smallest slew and load "
            f"({_span([point.slew for point in found.points], 'ns')}, "
            f"{_span([point.load for point in found.points], 'pF')}), ours against the kit: "
            + ", ".join(pieces))
    if found.changes:
        ends = sorted({(change.low, change.high) for change in found.changes})
        if len(ends) == 1:
            span = f"from {ends[0][0]:g} to {ends[0][1]:g} ns slew"
        else:
            span = "over the kit's slew axis"
        text += (f"; clock-to-output change {span} at "
                 f"{_span([change.load for change in found.changes], 'pF')}: "
                 + ", ".join(_change_class(list(found.changes))))
    return text


def _direction(values):
    if all(value < 0 for value in values):
        return "faster than"
    if all(value > 0 for value in values):
        return "slower than"
    return "on both sides of"


def short(found):
    """the figure in a table cell: error ranges at the smallest point and the slope difference"""
    pieces = []
    for kind, name in (("asynchronous", "asynchronous"), ("clock", "clock")):
        percent = [point.error_pct for point in found.points if point.kind == kind]
        if percent:
            pieces.append(f"{name} {min(percent):+.1f}% to {max(percent):+.1f}%" if len(percent) > 1 else
                          f"{name} {percent[0]:+.1f}%")
    if found.changes:
        differences = [change.difference * 1e3 for change in found.changes]
        pieces.append(f"slope {min(differences):+.0f} to {max(differences):+.0f} ps" if len(differences) > 1 else
                      f"slope {differences[0]:+.0f} ps")
    return ", ".join(pieces)


def statement(figures, corner):
    """how the installed models sit against the kit's library at a corner, over the cells' figures"""
    lines = []
    for kind, name in (("asynchronous", "asynchronous-to-output"), ("clock", "clock-to-output")):
        points = [point for found in figures for point in found.points if point.kind == kind]
        if not points:
            continue
        picoseconds = [point.error_ps for point in points]
        percent = [point.error_pct for point in points]
        lines.append(f"ngspice on the installed models puts the {name} delays at the smallest slew and load "
                     f"{_direction(picoseconds)} the kit's library at {corner}, by {min(picoseconds):+.0f} to "
                     f"{max(picoseconds):+.0f} ps ({min(percent):+.1f}% to {max(percent):+.1f}%) over "
                     f"{len(points)} tables.")
    changes = [change for found in figures for change in found.changes]
    if changes:
        ours = [change.ours for change in changes]
        theirs = [change.kit for change in changes]
        lines.append(f"Over the slew axis the clock-to-output delay changes by {min(ours):.3f} to "
                     f"{max(ours):.3f} ns in ngspice and by {min(theirs):.3f} to {max(theirs):.3f} ns in the kit's "
                     f"library, {min(change.difference for change in changes) * 1e3:+.0f} to "
                     f"{max(change.difference for change in changes) * 1e3:+.0f} ps apart.")
    return " ".join(lines)


def line(cell_name, corner, data_root=None):
    return summary(figure(cell_name, corner, data_root))


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python -m strecov.delaycompare")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", required=True)
    arguments = parser.parse_args(argv)
    try:
        lines = [line(cell_name, arguments.corner) for cell_name in arguments.cells]
    except (DelayCompareError, kit.KitError, CellError) as error:
        print(f"delaycompare: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
