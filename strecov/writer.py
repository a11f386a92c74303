import itertools
from pathlib import Path

import numpy as np
import pandas as pd
from liberty.types import Attribute, EscapedString, Group, WithUnit

from strecov import cells, kit

WRITTEN_CRITERION = "pushout"
WRITABLE_CRITERIA = ("pass_fail", "pushout")

COLUMNS = ("cell", "corner", "netlist", "arc", "timing_type", "pin", "related_pin", "table", "side",
           "index_1", "index_2", "criterion", "value", "unit", "runs", "note")
DATA_ARCS = ("setup", "hold", "non_seq_setup", "non_seq_hold")
CONSTRAINT_ARCS = ("recovery", "removal", "min_pulse_width") + DATA_ARCS
DELAY_ARC = "delay"
TIMED_ARCS = CONSTRAINT_ARCS + (DELAY_ARC,)
TIMING_TYPES = {
    "recovery": ("recovery_rising", "recovery_falling"),
    "removal": ("removal_rising", "removal_falling"),
    "min_pulse_width": ("min_pulse_width",),
    "setup": ("setup_rising", "setup_falling"),
    "hold": ("hold_rising", "hold_falling"),
    "non_seq_setup": ("non_seq_setup_rising",),
    "non_seq_hold": ("non_seq_hold_rising",),
    DELAY_ARC: ("rising_edge", "falling_edge", "clear", "preset", "combinational"),
    "capacitance": ("",),
}
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
DELAY_TABLES = ("cell_fall", "cell_rise", "fall_transition", "rise_transition")
TRANSITIONS = {"cell_rise": "rise_transition", "cell_fall": "fall_transition"}
TABLES = {arc: CONSTRAINT_TABLES for arc in CONSTRAINT_ARCS} | {
    DELAY_ARC: DELAY_TABLES,
    "capacitance": ("rise_capacitance", "fall_capacitance"),
}
DELAY_CRITERION = "thresholds"
CRITERIA = {arc: ("pass_fail", "pushout") for arc in CONSTRAINT_ARCS} | {
    "min_pulse_width": ("pass_fail", "pushout", "triangular"),
    DELAY_ARC: (DELAY_CRITERION,),
    "capacitance": ("charge",),
}
UNITS = {arc: "ns" for arc in TIMED_ARCS} | {"capacitance": "pF"}
TEMPLATE_VARIABLES = {
    "constraint": ("related_pin_transition", "constrained_pin_transition"),
    "delay": ("input_net_transition", "total_output_net_capacitance"),
}

POINT_KEY = ["cell", "corner", "netlist", "arc", "pin", "related_pin", "table", "index_1", "index_2",
             "criterion"]
STATE_KEY = POINT_KEY + ["side"]
TABLE_KEY = ["cell", "corner", "netlist", "arc", "timing_type", "pin", "related_pin", "table",
             "criterion"]

POWER_PIN = "VPWR"
GROUND_PIN = "VGND"
POWER_DOWN_FUNCTION = "(!VPWR + VGND)"
INDENT = "    "


class WriterError(Exception):
    pass


def _line(row):
    """file line of a frame row: one header line, counted from 1"""
    return row + 2


def _numeric(frame, column, path):
    text = frame[column]
    numbers = pd.to_numeric(text.where(text != ""), errors="coerce")
    bad = (text != "") & (numbers.isna() | np.isinf(numbers))
    if bad.any():
        row = bad.idxmax()
        raise WriterError(f"{path} line {_line(row)}: {column} {text[row]!r} is not a number")
    return numbers


def _check_row(row, path):
    where = f"{path} line {_line(row.Index)}"
    if row.arc not in TIMING_TYPES:
        raise WriterError(f"{where}: unknown arc {row.arc!r}")
    for column, allowed in (("timing_type", TIMING_TYPES), ("table", TABLES), ("criterion", CRITERIA)):
        if getattr(row, column) not in allowed[row.arc]:
            raise WriterError(f"{where}: {column} {getattr(row, column)!r} does not belong to a "
                              f"{row.arc} row ({', '.join(allowed[row.arc])})")
    if row.unit != UNITS[row.arc]:
        raise WriterError(f"{where}: unit {row.unit!r}, a {row.arc} row is in {UNITS[row.arc]}")
    if not row.pin:
        raise WriterError(f"{where}: no pin")
    if row.arc in TIMED_ARCS and not row.related_pin:
        raise WriterError(f"{where}: no related_pin")
    if row.arc == "min_pulse_width" and row.related_pin != row.pin:
        raise WriterError(f"{where}: a min_pulse_width row must relate {row.pin} to itself, "
                          f"not to {row.related_pin}")


def _check_cell_arcs(frame, path):
    """delay and data constraint rows against the arcs of the cell table"""
    known = {}
    for row in frame[frame["arc"].isin((DELAY_ARC,) + DATA_ARCS)].itertuples():
        where = f"{path} line {_line(row.Index)}"
        if row.cell not in known:
            try:
                cell = cells.cell(row.cell)
            except cells.CellError as error:
                raise WriterError(f"{where}: {error.args[0]}") from None
            tables = {(arc.output, arc.related, arc.timing_type): cells.delay_tables(cell, arc)
                      for arc in cells.delay_arcs(cell)}
            tables |= {(arc.pin, arc.related, arc.timing_type(cell)): arc.tables
                       for arc in cells.data_constraints(cell)}
            known[row.cell] = (cell, tables)
        cell, tables = known[row.cell]
        arc = (row.pin, row.related_pin, row.timing_type)
        if arc not in tables:
            raise WriterError(f"{where}: {cell.short} has no {row.timing_type} arc of {row.pin} "
                              f"related to {row.related_pin}")
        if row.table not in tables[arc]:
            raise WriterError(f"{where}: the {row.timing_type} arc of {row.pin} related to {row.related_pin} "
                              f"has no {row.table} in {cell.short} ({', '.join(tables[arc])})")


def _check_transitions(delays, path):
    """every side state of a delay table has its transition at each point, and the other way round"""
    state = [column for column in STATE_KEY if column != "table"]
    for delay, transition in TRANSITIONS.items():
        paired = delays[delays["table"] == delay].reset_index().merge(
            delays[delays["table"] == transition].reset_index(), on=state, how="outer",
            suffixes=("_delay", "_transition"), indicator=True)
        lonely = paired[paired["_merge"] != "both"]
        if lonely.empty:
            continue
        lonely = lonely.assign(row=lonely["index_delay"].fillna(lonely["index_transition"]))
        first = lonely.sort_values("row").iloc[0]
        found, absent = (delay, transition) if first["_merge"] == "left_only" else (transition, delay)
        raise WriterError(f"{path} line {_line(int(first['row']))}: {found} of {first['pin']} related to "
                          f"{first['related_pin']} at side {first['side']!r}, index_1 {first['index_1']:g}, "
                          f"index_2 {first['index_2']:g} has no {absent} row")


def _check_grid(table, key, path):
    where = f"{path}: table {' '.join(str(part) for part in key if part)}"
    two_dimensional = table["index_2"].notna()
    if two_dimensional.any() and not two_dimensional.all():
        raise WriterError(f"{where} mixes 1-D and 2-D points")
    if not two_dimensional.any():
        return
    points = set(zip(table["index_1"], table["index_2"]))
    grid = set(itertools.product(sorted(table["index_1"].unique()), sorted(table["index_2"].unique())))
    if points != grid:
        absent = ", ".join(f"({first:g}, {second:g})" for first, second in sorted(grid - points))
        raise WriterError(f"{where} is not a full grid; missing index_1, index_2 points {absent}")


def read_measurements(path):
    path = Path(path)
    if not path.is_file():
        raise WriterError(f"no measurement file {path}")
    try:
        frame = pd.read_csv(path, dtype=str, keep_default_na=False)
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise WriterError(f"{path} is not a readable CSV: {error}") from None

    missing = [column for column in COLUMNS if column not in frame.columns]
    if missing:
        raise WriterError(f"{path} lacks the column(s) {', '.join(missing)}")
    if frame.empty:
        raise WriterError(f"{path} holds no measurements")
    frame = frame.fillna("").apply(lambda column: column.str.strip())

    # numbers
    for column in ("index_1", "index_2", "value", "runs"):
        frame[column] = _numeric(frame, column, path)
    if frame["value"].isna().any():
        raise WriterError(f"{path} line {_line(frame['value'].isna().idxmax())}: no value")
    timed = frame["arc"].isin(TIMED_ARCS)
    delay = frame["arc"] == DELAY_ARC

    # vocabulary
    for row in frame.itertuples():
        _check_row(row, path)
    _check_cell_arcs(frame, path)

    # indices
    if (timed & frame["index_1"].isna()).any():
        row = (timed & frame["index_1"].isna()).idxmax()
        kind = "delay" if delay[row] else "constraint"
        raise WriterError(f"{path} line {_line(row)}: a {kind} row without index_1")
    if (delay & frame["index_2"].isna()).any():
        row = (delay & frame["index_2"].isna()).idxmax()
        raise WriterError(f"{path} line {_line(row)}: a delay row without index_2 (the load)")

    # duplicates
    duplicated = frame.duplicated(STATE_KEY, keep=False)
    if duplicated.any():
        rows = ", ".join(str(_line(row)) for row in frame.index[duplicated])
        raise WriterError(f"{path}: duplicate measurements on lines {rows}")

    # grids, every side state on every point
    for key, table in frame[timed].groupby(TABLE_KEY, sort=False):
        _check_grid(table, key, path)
        points = [set(zip(state["index_1"], state["index_2"].fillna(-1))) for _, state in table.groupby("side")]
        if any(found != points[0] for found in points[1:]):
            raise WriterError(f"{path}: table {' '.join(str(part) for part in key if part)} holds its side "
                              "states at different points")

    # a transition with its own delay
    _check_transitions(frame[delay], path)
    return frame


def worse_states(frame):
    """the worse side state of each point, as the library is written

    A when on min_pulse_width is ignored by OpenSTA, which takes whichever group
    it reads last, so a table measured at several side states is written once,
    at the larger value of each point.
    """
    order = frame.sort_values("value", ascending=False, kind="stable")
    return order.drop_duplicates(POINT_KEY, keep="first").sort_index()


def _number(value):
    return f"{value:.10g}"


def _format_value(value):
    if isinstance(value, EscapedString):
        return f'"{value.value}"'
    if isinstance(value, WithUnit):
        return f"{_number(value.value)}{value.unit}"
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return _number(value)
    return str(value)


def _attribute_lines(attribute, pad):
    value = attribute.value
    if not isinstance(value, list):
        return [f"{pad}{attribute.name} : {_format_value(value)};"]
    if len(value) > 1 and all(isinstance(item, EscapedString) for item in value):
        items = [_format_value(item) for item in value]
        lines = [f"{pad}{attribute.name}({items[0]}, \\"]
        lines += [f"{pad}{INDENT}{item}, \\" for item in items[1:-1]]
        lines.append(f"{pad}{INDENT}{items[-1]});")
        return lines
    return [f"{pad}{attribute.name}({', '.join(_format_value(item) for item in value)});"]


def _group_lines(group, depth=0):
    pad = INDENT * depth
    inner = pad + INDENT
    arguments = ",".join(_format_value(argument) for argument in group.args)
    lines = [f"{pad}{group.group_name} ({arguments}) {{"]
    lines += [f"{inner}define({define.attribute_name},{define.group_name},{define.attribute_type});"
              for define in group.defines]
    for attribute in group.attributes:
        lines += _attribute_lines(attribute, inner)
    for subgroup in group.groups:
        if subgroup.group_name == "cell":
            lines.append("")
        lines += _group_lines(subgroup, depth + 1)
    lines.append(f"{pad}}}")
    return lines


def _quoted_numbers(numbers):
    return EscapedString(", ".join(_number(number) for number in numbers))


def _only(group, name, where):
    found = [attribute for attribute in group.attributes if attribute.name == name]
    if len(found) != 1:
        raise WriterError(f"{where}: expected one {name}, found {len(found)}")
    return found[0]


def _retarget(library, corner, name):
    """point the kit header at CORNER under the library name NAME"""
    where = f"kit header of {kit.library_path(corner).name}"
    library.args = [EscapedString(name)]
    _only(library, "default_operating_conditions", where).value = EscapedString(corner.name)

    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise WriterError(f"{where}: expected one operating_conditions group, found {len(conditions)}")
    condition = conditions[0]
    condition.args = [EscapedString(corner.name)]
    _only(condition, "voltage", where).value = corner.voltage
    _only(condition, "temperature", where).value = corner.temperature
    process = _only(condition, "process", where).value

    _only(library, "nom_voltage", where).value = corner.voltage
    _only(library, "nom_temperature", where).value = corner.temperature
    _only(library, "nom_process", where).value = process

    supplies = [attribute for attribute in library.attributes if attribute.name == "voltage_map"]
    if not supplies:
        raise WriterError(f"{where}: no voltage_map")
    for supply in supplies:
        if len(supply.value) != 2 or not isinstance(supply.value[1], (int, float)):
            raise WriterError(f"{where}: garbled voltage_map {supply.value}")
        net, level = supply.value
        if level != 0:
            supply.value = [net, corner.voltage]


def _template_name(size_1, size_2, kind="constraint"):
    if kind == "delay":
        return f"del_1_{size_1}_{size_2}"
    if size_2:
        return f"vio_{size_1}_{size_2}_1"
    return f"constraint_{size_1}_0_1"


def _add_templates(library, shapes):
    present = {kit.text_of(group.args[0]) for group in library.get_groups("lu_table_template")}
    place = max((position + 1 for position, group in enumerate(library.groups)
                 if group.group_name == "lu_table_template"), default=len(library.groups))
    for kind, size_1, size_2 in sorted(shapes):
        name = _template_name(size_1, size_2, kind)
        if name in present:
            continue
        variable_1, variable_2 = TEMPLATE_VARIABLES[kind]
        attributes = [Attribute("variable_1", EscapedString(variable_1))]
        if size_2:
            attributes.append(Attribute("variable_2", EscapedString(variable_2)))
        attributes.append(Attribute("index_1", [_quoted_numbers(range(1, size_1 + 1))]))
        if size_2:
            attributes.append(Attribute("index_2", [_quoted_numbers(range(1, size_2 + 1))]))
        library.groups.insert(place, Group("lu_table_template", [EscapedString(name)], attributes))
        place += 1
        present.add(name)


def _table_group(table, rows, kind="constraint"):
    index_1 = tuple(sorted(rows["index_1"].unique()))
    index_2 = tuple(sorted(rows["index_2"].dropna().unique()))
    if index_2:
        matrix = rows.pivot(index="index_1", columns="index_2", values="value")
        values = matrix.loc[list(index_1), list(index_2)].to_numpy()
    else:
        values = [rows.set_index("index_1").loc[list(index_1), "value"].to_numpy()]

    attributes = [Attribute("index_1", [_quoted_numbers(index_1)])]
    if index_2:
        attributes.append(Attribute("index_2", [_quoted_numbers(index_2)]))
    attributes.append(Attribute("values", [_quoted_numbers(row) for row in values]))
    return Group(table, [EscapedString(_template_name(len(index_1), len(index_2), kind))], attributes)


def _timing_groups(constraints, criterion, cell, degrade, path):
    """pin -> timing groups of the chosen criterion, with the table shapes used"""
    table_key = ["pin", "related_pin", "timing_type", "table"]
    written = constraints[constraints["criterion"] == criterion]
    absent = (set(constraints[table_key].itertuples(index=False, name=None))
              - set(written[table_key].itertuples(index=False, name=None)))
    if absent:
        listed = "; ".join(" ".join(table) for table in sorted(absent))
        raise WriterError(f"{path}: no {criterion} rows for {listed}")

    groups = {}
    shapes = set()
    for (pin, related_pin, timing_type), rows in written.groupby(table_key[:3]):
        for name in (pin, related_pin):
            if name not in cell.inputs:
                raise WriterError(f"{path}: {name} is not an input of {cell.name}")
        if timing_type == "min_pulse_width" and rows["index_2"].notna().any():
            raise WriterError(f"{path}: min_pulse_width of {pin} has an index_2; it is a 1-D table")

        attributes = [Attribute("related_pin", EscapedString(related_pin))]
        if timing_type == "min_pulse_width":
            attributes.append(Attribute("related_output_pin", EscapedString(next(iter(cell.outputs)))))
        attributes += [Attribute("timing_type", EscapedString(timing_type)),
                       Attribute("violation_delay_degrade_pct", degrade)]
        tables = []
        for table in CONSTRAINT_TABLES:
            table_rows = rows[rows["table"] == table]
            if table_rows.empty:
                continue
            tables.append(_table_group(table, table_rows))
            shapes.add(("constraint", table_rows["index_1"].nunique(), table_rows["index_2"].nunique()))
        groups.setdefault(pin, []).append(Group("timing", [], attributes, tables))
    return groups, shapes


def _conditions(rows, cell):
    """(when pins, {levels of those pins: rows}) of one delay arc, a group for each side state

    A group holds the tables of one side state of each output edge, so every
    table follows one state over its whole grid. An arc whose edges have one
    state each keeps a single group without a condition.
    """
    sides = {}
    for side in rows["side"].unique():
        try:
            levels, _ = cells.side_levels(side)
        except cells.CellError as error:
            raise WriterError(f"{cell.name}: {error.args[0]}") from None
        sides[side] = levels
    edges = [[sides[side] for side in rows[rows["table"] == table]["side"].unique()]
             for table in TRANSITIONS]
    pins = cells.condition_pins(cell, [states for states in edges if states])
    groups = {}
    for side, levels in sides.items():
        key = tuple(levels[pin] for pin in pins)
        groups.setdefault(key, []).append(side)
    chosen = {}
    for key, members in sorted(groups.items()):
        group_rows = rows[rows["side"].isin(members)]
        for table in DELAY_TABLES:
            found = group_rows[group_rows["table"] == table]["side"].unique()
            if len(found) > 1:
                raise WriterError(f"{cell.name}: {table} of {rows['pin'].iloc[0]} from "
                                  f"{rows['related_pin'].iloc[0]} has side states {', '.join(found)} "
                                  "under one condition")
        chosen[key] = group_rows
    return pins, chosen


def _delay_groups(delays, cell):
    """output pin -> delay timing groups in the order of the cell table, with the table shapes used"""
    groups = {}
    shapes = set()
    for arc in cells.delay_arcs(cell):
        rows = delays[(delays["pin"] == arc.output) & (delays["related_pin"] == arc.related)
                      & (delays["timing_type"] == arc.timing_type)]
        if rows.empty:
            continue
        pins, chosen = _conditions(rows, cell)
        for key, group_rows in chosen.items():
            attributes = [Attribute("related_pin", EscapedString(arc.related))]
            if pins:
                levels = dict(zip(pins, key))
                attributes += [Attribute("sdf_cond", EscapedString(cells.sdf_cond(pins, levels))),
                               Attribute("when", EscapedString(cells.when(pins, levels)))]
            attributes += [Attribute("timing_sense", EscapedString(arc.sense)),
                           Attribute("timing_type", EscapedString(arc.timing_type))]
            tables = []
            for table in DELAY_TABLES:
                table_rows = group_rows[group_rows["table"] == table]
                if table_rows.empty:
                    continue
                tables.append(_table_group(table, table_rows, "delay"))
                shapes.add(("delay", table_rows["index_1"].nunique(), table_rows["index_2"].nunique()))
            groups.setdefault(arc.output, []).append(Group("timing", [], attributes, tables))
    return groups, shapes


def _capacitances(rows, cell, path):
    """input pin -> (rise, fall) in pF"""
    found = {}
    for row in rows.itertuples():
        if row.pin not in cell.inputs:
            raise WriterError(f"{path} line {_line(row.Index)}: capacitance of {row.pin}, "
                              f"not an input of {cell.name}")
        found[(row.pin, row.table)] = row.value
    capacitances = {}
    for pin in cell.inputs:
        if (pin, "rise_capacitance") not in found or (pin, "fall_capacitance") not in found:
            raise WriterError(f"{path}: no rise_capacitance and fall_capacitance rows for {pin}")
        capacitances[pin] = (found[(pin, "rise_capacitance")], found[(pin, "fall_capacitance")])
    return capacitances


def _cell_group(cell, corner, timing, capacitances, max_transition, max_capacitance):
    kit_cell = kit.cell_group(corner, cell.name)
    where = f"kit cell {cell.name}"
    power_pins = kit_cell.get_groups("pg_pin")
    if {POWER_PIN, GROUND_PIN} - {kit.text_of(pin.args[0]) for pin in power_pins}:
        raise WriterError(f"{where}: no {POWER_PIN} and {GROUND_PIN} pg_pin groups")

    storage = Group(cell.storage, [EscapedString(name) for name in cell.group_names],
                    [Attribute(name, EscapedString(value)) for name, value in cell.group.items()])

    pins = []
    for name in sorted(set(cell.inputs) | set(cell.outputs)):
        if name in cell.outputs:
            attributes = [
                Attribute("direction", EscapedString("output")),
                Attribute("function", EscapedString(cell.outputs[name])),
            ]
            if name in max_capacitance:
                attributes.append(Attribute("max_capacitance", max_capacitance[name]))
            attributes.append(Attribute("power_down_function", EscapedString(POWER_DOWN_FUNCTION)))
        else:
            rise, fall = capacitances[name]
            attributes = [
                Attribute("capacitance", (rise + fall) / 2),
                Attribute("clock", EscapedString("true" if name == cell.clock else "false")),
                Attribute("direction", EscapedString("input")),
                Attribute("fall_capacitance", fall),
                Attribute("max_transition", max_transition),
                Attribute("rise_capacitance", rise),
            ]
        attributes += [Attribute("related_ground_pin", EscapedString(GROUND_PIN)),
                       Attribute("related_power_pin", EscapedString(POWER_PIN))]
        pins.append(Group("pin", [EscapedString(name)], attributes, timing.get(name, [])))

    attributes = [Attribute("area", _only(kit_cell, "area", where).value),
                  Attribute("cell_footprint", _only(kit_cell, "cell_footprint", where).value)]
    return Group("cell", [EscapedString(cell.name)], attributes, [storage, *power_pins, *pins])


def _check_item(item):
    parts = item.split("/")
    if len(parts) > 3 or not all(parts):
        raise WriterError(f"left-out item {item!r} is not TIMING_TYPE, TIMING_TYPE/PIN or "
                          "TIMING_TYPE/PIN/RELATED_PIN")


def _named(frame, timing_type, pin, related_pin):
    """rows of the timing groups of a left-out item, as a boolean array; an empty pin matches every pin"""
    chosen = (frame["timing_type"] == timing_type).to_numpy()
    if pin:
        chosen = chosen & (frame["pin"] == pin).to_numpy()
    if related_pin:
        chosen = chosen & (frame["related_pin"] == related_pin).to_numpy()
    return chosen


def _shown_item(item):
    parts = item.split("/")
    return " ".join([parts[0], *(f"{word} {part}" for word, part in zip(("of", "related to"), parts[1:]))])


def holds(csv_path, item):
    """whether the measurements hold the left-out item TIMING_TYPE[/PIN[/RELATED_PIN]]"""
    _check_item(item)
    frame = read_measurements(csv_path)
    timing_type, _, pin = item.partition("/")
    pin, _, related_pin = pin.partition("/")
    return bool(_named(frame, timing_type, pin, related_pin).any())


def write_library(csv_path, corner_name, out_path, criterion=WRITTEN_CRITERION,
                  generator="strecov write", left_out=()):
    """one cell's library; arcs in left_out (that miss the kit) are not written

    An item of left_out is a timing type, for every group of that type,
    TIMING_TYPE/PIN for the groups on one pin, or TIMING_TYPE/PIN/RELATED_PIN
    for one group.
    """
    if criterion not in WRITABLE_CRITERIA:
        raise WriterError(f"criterion {criterion!r} cannot be written; "
                          f"choose {' or '.join(WRITABLE_CRITERIA)}")
    frame = read_measurements(csv_path)

    # one cell, corner and netlist
    for column in ("cell", "corner", "netlist"):
        found = sorted(frame[column].unique())
        if len(found) != 1:
            raise WriterError(f"{csv_path} mixes {column}s {', '.join(found)}; "
                              "a library is written from one of each")
    if frame["corner"].iloc[0] != corner_name:
        raise WriterError(f"{csv_path} holds corner {frame['corner'].iloc[0]}, not {corner_name}")
    try:
        cell = cells.cell(frame["cell"].iloc[0])
    except cells.CellError as error:
        raise WriterError(f"{csv_path}: {error.args[0]}") from None
    if not frame["arc"].isin(TIMED_ARCS).any():
        raise WriterError(f"{csv_path}: no constraint or delay rows")
    for item in left_out:
        _check_item(item)
    delays = frame[frame["arc"] == DELAY_ARC]
    dropped_delays = np.zeros(len(delays), dtype=bool)
    # tests/faults/dfrtp_4_swapped.patch applies to the lines below, so they keep their wording
    corner = kit.corner(corner_name)

    # cell contents
    constraints = worse_states(frame[frame["arc"].isin(CONSTRAINT_ARCS)])
    dropped = np.zeros(len(constraints), dtype=bool)
    for item in left_out:
        timing_type, _, pin = item.partition("/")
        pin, _, related_pin = pin.partition("/")
        chosen = _named(constraints, timing_type, pin, related_pin)
        chosen_delays = _named(delays, timing_type, pin, related_pin)
        if not (chosen.any() or chosen_delays.any()):
            raise WriterError(f"{csv_path} has no {item} to leave out")
        dropped |= chosen
        dropped_delays |= chosen_delays
    constraints = constraints[~dropped]
    delays = delays[~dropped_delays]
    if constraints.empty and delays.empty:
        raise WriterError(f"{csv_path}: every constraint and delay table is left out")
    timing, shapes = _timing_groups(constraints, criterion, cell, kit.degrade_pct(corner), csv_path)
    delay_timing, delay_shapes = _delay_groups(delays, cell)
    for pin, groups in delay_timing.items():
        timing.setdefault(pin, []).extend(groups)
    written = constraints[constraints["criterion"] == criterion]
    slews = np.concatenate([written[["index_1", "index_2"]].to_numpy().ravel(), delays["index_1"].to_numpy()])
    max_transition = float(np.nanmax(slews))
    max_capacitance = delays.groupby("pin")["index_2"].max().to_dict()
    capacitances = _capacitances(frame[frame["arc"] == "capacitance"], cell, csv_path)

    # library
    library = kit.header(corner)
    _retarget(library, corner, f"strecov_{corner.name}_{cell.short}")
    _add_templates(library, shapes | delay_shapes)
    library.groups.append(_cell_group(cell, corner, timing, capacitances, max_transition, max_capacitance))

    source = Path(csv_path).resolve()
    root = Path(__file__).resolve().parent.parent
    shown = source.relative_to(root) if source.is_relative_to(root) else source.name
    banner = [f"/* Generated by {generator} (strecov/writer.py) from {shown}."]
    if left_out:
        banner.append(f"   Left out, each for the reason signoff/pending gives: "
                      f"{', '.join(_shown_item(item) for item in sorted(left_out))}.")
    if not corner.shipped:
        coldest, hottest = kit.temperature_range()
        placed = "outside, so the device models are extrapolated there"
        if coldest <= corner.temperature <= hottest:
            placed = "inside that range, but the kit ships no library at it"
        banner += [f"   The kit's libraries stop at {coldest:g} C and {hottest:g} C. {corner.name} "
                   f"({corner.temperature:g} C, {corner.voltage:.2f} V) lies {placed}.",
                   f"   The header and index values come from the shipped {kit.library_path(corner).name}."]
    banner += ["   Do not edit: write it again from the measurements. */", ""]
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(banner + _group_lines(library)) + "\n")
    return out_path
