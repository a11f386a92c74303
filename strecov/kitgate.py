import csv
import math
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from .cells import CellError, cell, data_constraints, delay_arcs

# arc classes a timing engineer reads separately
CLASSES = {
    "recovery": "recovery",
    "removal": "removal",
    "setup": "setup",
    "hold": "hold",
    "non_seq_setup": "non_seq_setup",
    "non_seq_hold": "non_seq_hold",
}
# setup and hold are judged per constrained pin, the data pin as the bare class and a scan pin as setup/SCD
PIN_CLASSES = ("setup", "hold")
# signoff judges delays and slews itself, so they enter no figure here
UNJUDGED_CLASSES = ("delay", "slew")
ROOT = Path(__file__).resolve().parent.parent
REQUIRED = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
PULSE_CLASSES = ("clock_pulse", "async_pulse")

# the side state a pulse is compared with the kit in, by class (reports/conventions_tt_025C_1v80.md)
KIT_STATE = {"async_pulse": "worse", "clock_pulse": "worse"}

# the kit prints its floored widths to 7 or 8 digits (16.6666666 at 9.9999999 ns)
KIT_FLOOR_TOLERANCE = 1e-4


@dataclass(frozen=True)
class Figure:
    """median error of one class over its judged points; floored points agree by construction"""
    median: float  # None when no point is judged
    judged: int
    floored: int


class GateError(RuntimeError):
    pass


def arc_class(row):
    """class of one entry of signoff's reference table"""
    timing_type = row["timing_type"]
    if timing_type == "min_pulse_width":
        pin, related = row["arc"].split("-", 1)
        return "clock_pulse" if pin == related and _is_clock(row) else "async_pulse"
    for prefix, name in CLASSES.items():
        if timing_type.startswith(prefix + "_"):
            return _pin_class(row, name) if name in PIN_CLASSES else name
    if row["table"].endswith("transition"):
        return "slew"
    if row["table"].startswith("cell_"):
        return "delay"
    raise GateError(f"unknown timing type {timing_type} of {row['cell']} {row['arc']}")


def _owner(name):
    try:
        return cell(name)
    except CellError:
        raise GateError(f"{name} is not in the cell table") from None


def _is_clock(row):
    return row["arc"].split("-", 1)[0] == _owner(row["cell"]).clock


def _pin_class(row, name):
    """setup or hold of the data pin, or setup/PIN and hold/PIN of another constrained pin"""
    owner = _owner(row["cell"])
    related, _, pin = row["arc"].partition("-")
    pins = {arc.pin for arc in data_constraints(owner) if arc.kind == name and arc.related == related}
    if pin not in pins:
        raise GateError(f"{row['cell']} has no {name} of {pin or 'no pin'} against {related or 'no pin'}")
    return name if pin == owner.data else f"{name}/{pin}"


def _place(row, corner, lib_root, found):
    """(first, second) of a reference entry in the written table, or None off the kit's own points

    signoff compares the points a refined table adds with the kit's table
    interpolated there, which is the kit's interpolation error, not its value.
    """
    from . import kit
    name = row["cell"]
    if name not in found:
        path = Path(lib_root) / corner / f"{cell(name).short}.lib"
        if not path.is_file():
            raise GateError(f"{path} is missing, so the entries of {name} cannot be placed")
        found[name] = (kit.tables_in(path, name), kit.kit_tables(corner, name))
    ours, theirs = found[name]
    related, pin = row["arc"].split("-", 1)
    key = (pin, related, row["timing_type"], row["table"])
    table = next((table for table in ours if (table.pin, table.related_pin, table.timing_type, table.table) == key),
                 None)
    reference = next((table for table in theirs
                      if (table.pin, table.related_pin, table.timing_type, table.table) == key), None)
    if table is None or reference is None:
        raise GateError(f"no table {key} of {name} in the written library and the kit's")
    try:
        positions = [int(position) for position in row["index"].split()]
        first = table.index_1[positions[0]]
        second = table.index_2[positions[1]] if table.index_2 else None
    except (ValueError, IndexError):
        raise GateError(f"{name} {key}: index {row['index']!r} is not a point of the written table") from None
    return (first, second) if reference.holds(first, second) else None


def full_share(corner_name, cell_name):
    """full-swing time of a ramp over its measured slew, from the kit's thresholds (1/0.6)"""
    from .characterise import conventions
    return conventions(corner_name, cell_name).full(1.0)


def kit_floored(value, slew, share):
    """whether the kit's width at slew is the floor slew * share, to the digits the kit prints"""
    floor = slew * share
    return abs(value - floor) <= KIT_FLOOR_TOLERANCE * abs(floor)


def _floored_points(corner_name, cell_name, data_root, netlist):
    """(pin, related pin, timing type, table, slew) -> whether our written width is floored

    The bisection's flag decides, never the number, because reports/data
    prints 2.5/0.6 as 4.166667.
    """
    from .characterise import data_path
    from .writer import WRITTEN_CRITERION
    path = data_path(corner_name, cell_name, netlist, data_root)
    if not path.is_file():
        raise GateError(f"{path} is missing, so the floored widths of {cell_name} are unknown")
    from .characterise import worst_states
    with open(path, newline="") as stream:
        rows = worst_states([row for row in csv.DictReader(stream)
                             if row["timing_type"] == "min_pulse_width" and row["criterion"] == WRITTEN_CRITERION])
    return {(row["pin"], row["related_pin"], row["timing_type"], row["table"], float(row["index_1"])):
            row["note"] == "floored" for row in rows}


def judged_point(ours_floored, theirs, slew, share):
    """a pulse point is judged unless both widths are floored, which agree by construction"""
    return not (ours_floored and kit_floored(theirs, slew, share))


class Placer:
    """places entries of signoff's reference table on the kit's points of one corner"""

    def __init__(self, corner, lib_root, data_root=None, netlist="extracted"):
        self.corner, self.lib_root, self.data_root, self.netlist = corner, lib_root, data_root, netlist
        self.tables, self.floors, self.shares = {}, {}, {}

    def verdict(self, row, name):
        """off (not a kit point), floored (a pulse point floored on both sides) or judged"""
        constraint = row["timing_type"].startswith(("recovery", "removal", "min_pulse_width", "setup", "hold",
                                                    "non_seq"))
        if name in PULSE_CLASSES and (self.lib_root is None or self.data_root is None):
            raise GateError("a pulse entry needs the written library and reports/data to tell its "
                            "floored points")
        if self.lib_root is None or not constraint:
            return "judged"
        point = _place(row, self.corner, self.lib_root, self.tables)
        if point is None:
            return "off"
        if name not in PULSE_CLASSES:
            return "judged"
        cell_name = row["cell"]
        if cell_name not in self.floors:
            self.floors[cell_name] = _floored_points(self.corner, cell_name, self.data_root, self.netlist)
            self.shares[cell_name] = full_share(self.corner, cell_name)
        related, pin = row["arc"].split("-", 1)
        key = (pin, related, row["timing_type"], row["table"], point[0])
        if key not in self.floors[cell_name]:
            raise GateError(f"reports/data has no written width of {pin} of {cell_name} at {point[0]:g} ns")
        judged = judged_point(self.floors[cell_name][key], float(row["kit_ps"]) / 1000, point[0],
                              self.shares[cell_name])
        return "judged" if judged else "floored"


def read(path, lib_root=None, data_root=None):
    """entries (corner, cell, class, error or None) of signoff's reference table

    With lib_root, only entries on the kit's own points are kept. A pulse
    entry needs lib_root and data_root, and its error is None where both
    widths are floored.
    """
    path = Path(path)
    if not path.is_file():
        raise GateError(f"{path} is missing; run signoff first")
    name = path.name
    corner = name[len("reference."):-len(".csv")]
    if not (name.startswith("reference.") and name.endswith(".csv")) or not corner or corner == "csv":
        raise GateError(f"{path} is not named reference.CORNER.csv")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = set(REQUIRED) - set(reader.fieldnames or ())
        if missing:
            raise GateError(f"{path} lacks the columns {sorted(missing)}")
        rows = list(reader)
    if not rows:
        raise GateError(f"{path} holds no entry")
    entries, placer = [], Placer(corner, lib_root, data_root)
    for number, row in enumerate(rows, start=2):
        if any(row.get(column) in (None, "") for column in REQUIRED):
            raise GateError(f"{path} line {number}: the row is short")
        try:
            own, theirs = float(row["own_ps"]), float(row["kit_ps"])
        except ValueError:
            raise GateError(f"{path} line {number}: unreadable own_ps or kit_ps") from None
        if not (math.isfinite(own) and math.isfinite(theirs)):
            raise GateError(f"{path} line {number}: own_ps and kit_ps must be finite")
        if theirs == 0:
            raise GateError(f"{path} line {number}: the kit's value is zero, so no relative error")
        try:
            name = arc_class(row)
            if name in UNJUDGED_CLASSES:
                continue
            verdict = placer.verdict(row, name)
        except GateError as error:
            raise GateError(f"{path} line {number}: {error}") from None
        if verdict == "off":
            continue
        error = abs(own - theirs) / abs(theirs) * 100 if verdict == "judged" else None
        entries.append((corner, row["cell"], name, error))
    return entries


def medians(entries):
    groups = {}
    for corner, cell_name, name, error in entries:
        groups.setdefault((corner, cell_name, name), []).append(error)
    result = {}
    for key, errors in sorted(groups.items()):
        judged = [error for error in errors if error is not None]
        result[key] = Figure(statistics.median(judged) if judged else None, len(judged),
                             len(errors) - len(judged))
    return result


def judge(paths, limit, lib_root=None, data_root=None):
    """figures per corner, cell and class; the misses, and the classes with no judged point"""
    result = medians([entry for path in paths for entry in read(path, lib_root, data_root)])
    misses = {key: figure for key, figure in result.items()
              if figure.median is not None and figure.median > limit}
    unjudged = {key: figure for key, figure in result.items() if figure.median is None}
    return result, misses, unjudged


def _point(row):
    return (row["cell"], row["arc"], row["pin"], row["related_pin"], row["table"], row["index_1"],
            row["index_2"], row["criterion"])


def kit_states(rows, rules=None):
    """one row a point: the side state the kit's table is compared in

    A table measured at several side states is written at the worse of them,
    and compared with the kit in the state of the kit's own convention (rules
    by arc class, KIT_STATE by default): for an asynchronous pulse the clock
    at its inactive or active level, for a clock pulse the state Q falls to
    or rises to, or the worse state where none is adopted.
    """
    rules = {**KIT_STATE, **(rules or {})}
    groups = {}
    for row in rows:
        groups.setdefault(_point(row), []).append(row)
    chosen = []
    for key, states in groups.items():
        sides = [row["side"] for row in states]
        if len(set(sides)) != len(sides):
            raise GateError(f"{key[0]} {key[1]} of {key[2]} at {key[5]} {key[6]}: a side state is listed twice")
        owner = cell(key[0])
        name = None
        if key[1] == "min_pulse_width":
            name = "clock_pulse" if key[2] == owner.clock else "async_pulse"
        rule = rules.get(name, "worse")
        if len(states) == 1 or rule == "worse":
            chosen.append(max(states, key=lambda row: float(row["value"])))
            continue
        inactive = 0 if owner.launching_edge == "rise" else 1
        wanted = {("async_pulse", "inactive"): f"{owner.clock}={inactive}",
                  ("async_pulse", "active"): f"{owner.clock}={1 - inactive}",
                  ("clock_pulse", "fall"): "Q=0", ("clock_pulse", "rise"): "Q=1"}.get((name, rule))
        if wanted is None:
            raise GateError(f"{key[0]} {key[1]} of {key[2]}: no kit state {rule!r} for a table with "
                            f"states {', '.join(sides)}")
        found = [row for row in states if row["side"] == wanted]
        if len(found) != 1:
            raise GateError(f"{key[0]} {key[1]} of {key[2]} at {key[5]}: no single row with {wanted}")
        chosen.append(found[0])
    return chosen


def measured(corner_name, cell_name, data_root, criterion="pushout", pooled=False, netlist="extracted"):
    """figures per arc class at the kit's points, written or not, or over all classes"""
    from .characterise import data_path
    path = data_path(corner_name, cell_name, netlist, data_root)
    if not path.is_file():
        raise GateError(f"{path} is missing")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    return figures_of(rows, corner_name, cell_name, criterion, pooled)


def figures_of(rows, corner_name, cell_name, criterion="pushout", pooled=False, rules=None):
    """figures per arc class of one cell's measured rows at the kit's points, in the kit's state"""
    errors = {}
    for name, error in signed_errors(rows, corner_name, cell_name, criterion, rules):
        errors.setdefault("all" if pooled else name, []).append(None if error is None else abs(error))
    return {key: figure for (_, _, key), figure in
            medians([(corner_name, cell_name, name, error) for name, values in errors.items()
                     for error in values]).items()}


def signed_errors(rows, corner_name, cell_name, criterion="pushout", rules=None):
    """(class, (ours - kit) / |kit| in percent) at each of the kit's points, None where both are floored"""
    from . import kit
    rows = kit_states([row for row in rows if row["criterion"] == criterion
                       and row["arc"] not in ("capacitance", "delay")], rules)
    tables = {(table.pin, table.related_pin, table.timing_type, table.table): table
              for table in kit.kit_tables(corner_name, cell_name)}
    share = full_share(corner_name, cell_name)
    found = []
    for row in rows:
        table = tables.get((row["pin"], row["related_pin"], row["timing_type"], row["table"]))
        if table is None:
            raise GateError(f"the kit has no {row['timing_type']} {row['table']} of {row['pin']}")
        if not table.holds(row["index_1"], row["index_2"] or None):
            continue
        theirs = table.value(row["index_1"], row["index_2"] or None)
        if theirs == 0:
            raise GateError(f"the kit's {row['timing_type']} of {row['pin']} is zero at a point")
        entry = {"cell": cell_name, "arc": f"{row['related_pin']}-{row['pin']}",
                 "timing_type": row["timing_type"], "table": row["table"]}
        name = arc_class(entry)
        error = (float(row["value"]) - theirs) / abs(theirs) * 100
        floored = row["note"] == "floored"
        if name in PULSE_CLASSES and not judged_point(floored, theirs, float(row["index_1"]), share):
            error = None
        found.append((name, error))
    return found


def left_out_class(cell_name, suffix):
    """arc class of a left-out row's TIMING_TYPE, TIMING_TYPE/PIN or min_pulse_width/PIN

    A row leaves out exactly one class: a pulse and a setup or hold row name
    their pin, and a recovery, removal or non-sequential row, whose class pools
    the pins, names none.
    """
    parts = suffix.split("/")
    timing_type, pins = parts[0], parts[1:]
    if not all(parts) or len(parts) > 3:
        raise GateError(f"{cell_name}: unreadable left-out item {suffix}")
    if timing_type in {arc.timing_type for arc in delay_arcs(_owner(cell_name))}:
        return "delay"
    if timing_type == "min_pulse_width":
        if len(pins) != 1:
            raise GateError(f"{cell_name}: a left-out pulse row names its pin (min_pulse_width/PIN)")
        return arc_class({"cell": cell_name, "arc": f"{pins[0]}-{pins[0]}", "timing_type": timing_type,
                          "table": ""})
    prefix = next((prefix for prefix in CLASSES if timing_type.startswith(prefix + "_")), None)
    if prefix in PIN_CLASSES:
        if len(pins) != 1:
            raise GateError(f"{cell_name}: a left-out setup or hold row names its pin ({timing_type}/PIN)")
        owner = _owner(cell_name)
        constraint = next((arc for arc in data_constraints(owner) if arc.kind == prefix and arc.pin == pins[0]),
                          None)
        if constraint is None or constraint.timing_type(owner) != timing_type:
            raise GateError(f"{cell_name} has no {timing_type} of {pins[0]}")
        return arc_class({"cell": cell_name, "arc": f"{constraint.related}-{pins[0]}", "timing_type": timing_type,
                          "table": ""})
    if pins:
        raise GateError(f"{cell_name}: a left-out {timing_type} row names no pin, since its class pools them")
    if prefix is not None and prefix.startswith("non_seq"):
        owner = _owner(cell_name)
        if not any(arc.timing_type(owner) == timing_type for arc in data_constraints(owner)):
            raise GateError(f"{cell_name} has no {timing_type}")
    return arc_class({"cell": cell_name, "arc": "-", "timing_type": timing_type, "table": ""})


def left_out_item(timing_type, pin):
    """the left-out item of signoff/pending that holds the class of one measured table"""
    if timing_type == "min_pulse_width":
        return f"min_pulse_width/{pin}"
    prefix = next((prefix for prefix in CLASSES if timing_type.startswith(prefix + "_")), None)
    if prefix in PIN_CLASSES:
        return f"{timing_type}/{pin}"
    return timing_type


def left_out_classes(rows, corner_name):
    """(cell, class) -> the rows of signoff/pending that keep that class out of lib/CORNER"""
    found = {}
    for key, _ in rows:
        if not key.startswith("project:arc:"):
            continue
        parts = key.removeprefix("project:arc:").split("/", 2)
        if len(parts) != 3:
            raise GateError(f"{key}: a left-out row is project:arc:CELL/CORNER/ARC")
        cell_name, corner, suffix = parts
        if corner == corner_name:
            found.setdefault((_owner(cell_name).name, left_out_class(cell_name, suffix)), []).append(key)
    return found


def gate(corner_name, cells, data_root, limit, rows):
    """figures per cell and class at the kit's points and states, and what disagrees with the list

    Returns the figures, the classes that miss and are not left out, the
    left-out rows whose class now meets the bound, and the undecided classes.
    """
    figures = {}
    for name in cells:
        for arc_name, figure in measured(corner_name, name, data_root).items():
            figures[(corner_name, cell(name).name, arc_name)] = figure
    listed = {key: keys for key, keys in left_out_classes(rows, corner_name).items()
              if key[1] not in UNJUDGED_CLASSES}
    for (cell_name, arc_name), keys in listed.items():
        if (corner_name, cell_name, arc_name) not in figures:
            raise GateError(f"{keys[0]}: no measured {arc_name} of {cell_name} to judge")
    unjudged = {key: figure for key, figure in figures.items() if figure.median is None}
    misses = {key: figure for key, figure in figures.items()
              if figure.median is not None and figure.median > limit and key[1:] not in listed}
    stale = {key: figure for key, figure in figures.items()
             if figure.median is not None and figure.median <= limit and key[1:] in listed}
    return figures, misses, stale, unjudged, listed


def left_out_rows(corner_name, misses, data_root):
    """rows of signoff/pending that leave the missed classes out, with their figures"""
    from .characterise import data_path
    rows = []
    for (_, cell_name, name), figure in sorted(misses.items()):
        path = data_path(corner_name, cell_name, "extracted", data_root)
        with open(path, newline="") as stream:
            tables = {(row["timing_type"], row["pin"], row["related_pin"]) for row in csv.DictReader(stream)
                      if row["arc"] not in ("capacitance", "delay")}
        owner = cell(cell_name)
        for timing_type, pin, related in sorted(tables):
            entry = {"cell": cell_name, "arc": f"{related}-{pin}", "timing_type": timing_type, "table": ""}
            if arc_class(entry) != name:
                continue
            suffix = left_out_item(timing_type, pin)
            row = (f"project:arc:{owner.name}/{corner_name}/{suffix}  misses the kit: median error "
                   f"{figure.median:.1f}% of {name} at {figure.judged} judged kit points (pushout, extracted, in the "
                   f"kit's state) against 10% (make kit-gate, reports/{corner_name}.md); left out of lib/")
            if row not in rows:
                rows.append(row)
    return rows


def describe(figure):
    floored = f", {figure.floored} floored on both sides" if figure.floored else ""
    if figure.median is None:
        return f"no judged point{floored}"
    return f"median {figure.median:.1f}% of {figure.judged} judged entries{floored}"


def main(corner_name, cells, limit=10.0, data_root=None, pending_path=None):
    from . import pending
    data_root = Path(data_root or ROOT / "reports/data")
    try:
        rows = pending.read(pending_path) if pending_path else pending.read()
        figures, misses, stale, unjudged, listed = gate(corner_name, cells, data_root, limit, rows)
    except (GateError, pending.PendingError) as error:
        print(f"kit gate: {error}", file=sys.stderr)
        return 2
    for key, figure in figures.items():
        if key in unjudged:
            verdict = "open"
        elif key[1:] in listed:
            verdict = "stale" if key in stale else "left out"
        else:
            verdict = "miss" if key in misses else "pass"
        print(f"{verdict:8}  {key[0]}  {key[1]}  {key[2]}: {describe(figure)} (at most {limit:g}%)")
    failed = False
    if unjudged:
        print(f"kit gate: {len(unjudged)} cell and arc classes have no judged point, so they are undecided",
              file=sys.stderr)
        failed = True
    if misses:
        print(f"kit gate: {len(misses)} cell and arc classes miss {limit:g}% and are not left out on "
              "signoff/pending; rows that would leave them out:", file=sys.stderr)
        for row in left_out_rows(corner_name, misses, data_root):
            print(row, file=sys.stderr)
        failed = True
    for key in stale:
        print(f"kit gate: {', '.join(listed[key[1:]])} now meets {limit:g}% ({describe(figures[key])}); "
              "write it and take the row off", file=sys.stderr)
        failed = True
    if failed:
        return 1
    print(f"kit gate: every cell and arc class within {limit:g}% or left out and listed")
    return 0
