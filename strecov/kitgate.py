import csv
import math
import statistics
import sys
from pathlib import Path

from .cells import CellError, cell

# arc classes a timing engineer reads separately
CLASSES = {
    "recovery": "recovery",
    "removal": "removal",
    "setup": "setup",
    "hold": "hold",
    "non_seq_setup": "setup",
    "non_seq_hold": "hold",
}
ROOT = Path(__file__).resolve().parent.parent
REQUIRED = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")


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
            return name
    if row["table"].endswith("transition"):
        return "slew"
    if row["table"].startswith("cell_"):
        return "delay"
    raise GateError(f"unknown timing type {timing_type} of {row['cell']} {row['arc']}")


def _is_clock(row):
    try:
        clock = cell(row["cell"]).clock
    except CellError:
        raise GateError(f"{row['cell']} is not in the cell table") from None
    return row["arc"].split("-", 1)[0] == clock


def _on_kit_grid(row, corner, lib_root, found):
    """whether a reference entry sits on a point of the kit's own table

    signoff compares the points a refined table adds with the kit's table
    interpolated there, which is the kit's interpolation error, not its value.
    """
    from . import kit
    if not row["timing_type"].startswith(("recovery", "removal", "min_pulse_width", "setup", "hold",
                                          "non_seq")):
        return True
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
    positions = [int(position) for position in row["index"].split()]
    first = table.index_1[positions[0]]
    second = table.index_2[positions[1]] if table.index_2 else None
    return reference.holds(first, second)


def read(path, lib_root=None):
    """entries of signoff's reference table; with lib_root, only those on the kit's points"""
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
    entries, placed = [], {}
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
        if lib_root is not None and not _on_kit_grid(row, corner, lib_root, placed):
            continue
        entries.append((corner, row["cell"], arc_class(row), abs(own - theirs) / abs(theirs) * 100))
    return entries


def medians(entries):
    groups = {}
    for corner, cell, name, error in entries:
        groups.setdefault((corner, cell, name), []).append(error)
    return {key: (statistics.median(errors), len(errors)) for key, errors in sorted(groups.items())}


def judge(paths, limit, lib_root=None):
    result = medians([entry for path in paths for entry in read(path, lib_root)])
    misses = {key: value for key, value in result.items() if value[0] > limit}
    return result, misses


def measured(corner_name, cell_name, data_root, criterion="pushout", pooled=False):
    """median error per arc class at the kit's points, written or not, or over all classes"""
    from . import kit
    from .characterise import data_path
    path = data_path(corner_name, cell_name, "extracted", data_root)
    if not path.is_file():
        raise GateError(f"{path} is missing")
    with open(path, newline="") as stream:
        rows = [row for row in csv.DictReader(stream) if row["criterion"] == criterion]
    tables = {(table.pin, table.related_pin, table.timing_type, table.table): table
              for table in kit.kit_tables(corner_name, cell_name)}
    errors = {}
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
        name = "all" if pooled else arc_class(entry)
        errors.setdefault(name, []).append(abs(float(row["value"]) - theirs) / abs(theirs) * 100)
    return {name: (statistics.median(values), len(values)) for name, values in sorted(errors.items())}


def stale_left_out(rows, corners, data_root, limit):
    """left-out arcs on the list that would now meet the bound"""
    stale, kept = [], []
    for key, _ in rows:
        if not key.startswith("project:arc:"):
            continue
        cell_name, corner_name, timing_type = key.removeprefix("project:arc:").split("/")
        if corner_name not in corners:
            continue
        medians = measured(corner_name, cell_name, data_root)
        name = arc_class({"cell": cell_name, "arc": "-", "timing_type": timing_type, "table": ""})
        if name not in medians:
            raise GateError(f"{key}: no measured {timing_type} to judge")
        median = medians[name][0]
        (stale if median <= limit else kept).append((key, median))
    return stale, kept


def main(paths, limit=10.0, data_root=None, lib_root=None):
    try:
        result, misses = judge(paths, limit, lib_root)
        stale, kept = [], []
        if data_root is not None:
            from . import pending
            corners = {corner for corner, _, _ in result}
            stale, kept = stale_left_out(pending.read(), corners, data_root, limit)
    except GateError as error:
        print(f"kit gate: {error}", file=sys.stderr)
        return 2
    for key, median in kept:
        print(f"left out  {key}: median {median:.1f}%, still over {limit:g}%")
    for key, median in stale:
        print(f"kit gate: {key} now meets {limit:g}% (median {median:.1f}%); write it and take the row off",
              file=sys.stderr)
    if stale:
        return 1
    for (corner, cell, name), (median, count) in result.items():
        verdict = "miss" if (corner, cell, name) in misses else "pass"
        print(f"{verdict}  {corner}  {cell}  {name}: median {median:.1f}% of {count} entries (at most {limit:g}%)")
    if misses:
        print(f"kit gate: {len(misses)} cell and arc classes miss {limit:g}%", file=sys.stderr)
        return 1
    print(f"kit gate: every cell and arc class within {limit:g}%")
    return 0
