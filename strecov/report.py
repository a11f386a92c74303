import csv
import json
import statistics
from pathlib import Path

from . import admission, arcs, bisection, delaycompare, kit, kitgate, pending
from . import trend as trend_module
from .cells import cell as find_cell
from .characterise import data_path, worst_states
from .interpolate import InterpolationError, bilinear, linear
from .writer import WRITTEN_CRITERION

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = (("strecov", "signoff/strecov.toml"), ("strecov_extracted", "signoff/strecov_extracted.toml"))
SMALL_LOAD_PF = 0.0005

# the trend table at an added corner, fastest corner first
TREND_CORNERS = ("ff_125C_1v95", "ff_100C_1v95", "tt_025C_1v80", "ss_n40C_1v60", "ss_n55C_1v60")
TREND_PAIRS = ((0.01, 0.01), (0.5, 0.5), (1.5, 1.5))
TREND_SLEWS = (0.01, 0.1, 0.5)


def _read(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run the characterisation first")
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


def _index(rows):
    return {(row["arc"], row["timing_type"], row["pin"], row["table"], row["index_1"], row["index_2"],
             row["criterion"]): row for row in rows}


def _kit_value(tables, row):
    for table in tables:
        if (table.pin, table.related_pin, table.timing_type, table.table) == (
                row["pin"], row["related_pin"], row["timing_type"], row["table"]):
            if not table.holds(row["index_1"], row["index_2"] or None):
                return None
            return table.value(row["index_1"], row["index_2"] or None)
    return None


def _ns(value):
    return "" if value is None else f"{float(value):.4f}"


def _error(ours, theirs):
    if ours is None or theirs in (None, 0):
        return ""
    return f"{abs(float(ours) - theirs) / abs(theirs) * 100:.1f}"


def _median(figure):
    return "no judged point" if figure.median is None else f"{figure.median:.1f}"


def _figures(name):
    path = ROOT / "build/signoff" / name / "report.json"
    if not path.is_file():
        return None
    report = json.loads(path.read_text())
    return report.get("verdict"), report.get("figures", {})


def _table_lines(cell, corner, extracted, compared, plain, tables):
    lines = []
    keys = sorted({key[:6] for key in extracted}, key=lambda key: (
        key[0], key[2], key[3], float(key[4] or 0), float(key[5] or 0)))
    groups = {}
    for key in keys:
        if key[0] in ("capacitance", "delay"):
            continue
        groups.setdefault(key[:4], []).append(key)
    for (arc, timing_type, pin, table), members in groups.items():
        sample = extracted[members[0] + ("pushout",)]
        title = f"{timing_type} of {pin} against {sample['related_pin']}, {table}"
        lines += [f"### {title}", ""]
        pulse = arc == "min_pulse_width"
        header = ["related slew", "constrained slew", "extracted pass-fail", "extracted pushout",
                  "plain pass-fail", "plain pushout", "kit", "error (%)"]
        if pulse:
            header = ["slew", "extracted pass-fail", "extracted pushout, written", "extracted pushout, kit's state",
                      "extracted triangular", "plain pushout", "plain triangular", "kit", "error, kit's state (%)",
                      "error, written (%)", "kit gate", "written side"]
            share = kitgate.full_share(corner.name, cell.name)
        lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        for key in members:
            get = lambda source, criterion: source.get(key + (criterion,), {}).get("value")
            row = extracted[key + ("pushout",)]
            theirs = _kit_value(tables, row)
            if pulse:
                state = compared[key + ("pushout",)]
                judged = ""
                if theirs is not None:
                    judged = ("judged" if kitgate.judged_point(state["note"] == "floored", theirs,
                                                               float(row["index_1"]), share) else "both floored")
                floored = lambda entry: " (floored)" if entry["note"] == "floored" else ""
                cells = [row["index_1"], _ns(get(extracted, "pass_fail")),
                         _ns(row["value"]) + floored(row),
                         _ns(state["value"]) + floored(state) + (f" ({state['side']})" if state["side"] else ""),
                         _ns(get(extracted, "triangular")), _ns(get(plain, "pushout")),
                         _ns(get(plain, "triangular")), _ns(theirs), _error(state["value"], theirs),
                         _error(row["value"], theirs), judged, row["side"] or "-"]
            else:
                cells = [row["index_1"], row["index_2"], _ns(get(extracted, "pass_fail")),
                         _ns(get(extracted, "pushout")), _ns(get(plain, "pass_fail")),
                         _ns(get(plain, "pushout")), _ns(theirs), _error(get(extracted, "pushout"), theirs)]
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")
    return lines


def _delay_lines(rows):
    """the written delay arcs of a cell: grid, side states and the slowest state at the largest point"""
    arcs = {}
    for row in rows:
        if row["arc"] == "delay" and row["table"].startswith("cell_"):
            arcs.setdefault((row["pin"], row["related_pin"], row["timing_type"], row["table"]), []).append(row)
    if not arcs:
        return []
    lines = ["### Delay and slew tables", "",
             "Each table is measured in every side state whose related edge moves the output. An arc with "
             "more than one state on an output edge is written as a timing group for each state, with its when "
             "and sdf_cond, so that each table holds one state over its whole grid. signoff's reference and "
             "arcs checks judge these tables, and its figures are in the medians above. reports/delays_CORNER.md "
             "judges them between grid points.", "",
             "| output | related pin | timing type | table | slews x loads | side states | slowest state at the "
             "largest slew and load | delay there (ns) |", "|---|---|---|---|---|---|---|---|"]
    for (pin, related, timing_type, table), members in sorted(arcs.items()):
        slews = sorted({float(row["index_1"]) for row in members})
        loads = sorted({float(row["index_2"]) for row in members})
        states = sorted({row["side"] for row in members})
        corner = [row for row in members if float(row["index_1"]) == slews[-1] and float(row["index_2"]) == loads[-1]]
        slowest = max(corner, key=lambda row: float(row["value"]))
        lines.append(f"| {pin} | {related} | {timing_type} | {table} | {len(slews)} x {len(loads)} | {len(states)} | "
                     f"{slowest['side']} | {float(slowest['value']):.4f} |")
    return lines + [""]


def _capacitance_lines(cell, corner, extracted, plain):
    group = kit.cell_group(corner, cell.name)
    kit_values = {}
    for pin in group.get_groups("pin"):
        for attribute in pin.attributes:
            if str(attribute.name) in ("rise_capacitance", "fall_capacitance"):
                kit_values[(str(pin.args[0]).strip('"'), str(attribute.name))] = float(attribute.value)
    lines = ["### Pin capacitance (pF, charge over swing)", "",
             "| pin | table | extracted | plain | kit |", "|---|---|---|---|---|"]
    for key, row in sorted(extracted.items()):
        if row["arc"] != "capacitance":
            continue
        other = plain.get(key, {}).get("value")
        theirs = kit_values.get((row["pin"], row["table"]))
        lines.append(f"| {row['pin']} | {row['table']} | {float(row['value']):.5f} | "
                     f"{'' if other is None else f'{float(other):.5f}'} | "
                     f"{'' if theirs is None else f'{theirs:.5f}'} |")
    return lines + [""]


def _median_lines(corner, plain_figure, cells, data_root):
    lines = ["## Medians against the kit", "",
             "| run | figure | value (%) | bound (%) | figure against bound | verdict of the run |",
             "|---|---|---|---|---|---|"]
    for name, config in CONFIGS:
        found = _figures(name)
        if found is None:
            raise FileNotFoundError(f"build/signoff/{name}/report.json is missing; run signoff run {config}")
        verdict, figures = found
        for figure in (f"kit_median_error_{corner}_constraints_pct", f"kit_median_error_{corner}_extracted_pct"):
            if figure in figures:
                bound = 10 if name == "strecov_extracted" or figure.endswith("extracted_pct") else 25
                met = "met" if figures[figure] <= bound else "missed"
                lines.append(f"| `signoff run {config}` | {figure} | {figures[figure]:.1f} | {bound} | {met} | {verdict} |")
    has_plain = all(data_path(corner, name, "plain", data_root).is_file() for name in cells)
    if has_plain:
        if not (plain_figure and Path(plain_figure).is_file()):
            raise FileNotFoundError("the plain acceptance figure is missing; run make plain-acceptance")
        plain = json.loads(Path(plain_figure).read_text())
        lines.append(f"| `{plain['command']}` (plain netlists) | {plain['figure']} | {plain['value']:.1f} | "
                     f"{plain['goal']:g} | {'met' if plain['value'] <= plain['goal'] else 'missed'} | |")
    reference = ROOT / f"build/signoff/strecov/models/reference.{corner}.csv"
    result, _, _ = kitgate.judge([reference], 10.0, ROOT / "lib", data_root)
    lines += ["", "The written values per cell and arc class at the kit's own points, from the reference "
              "table of `signoff run signoff/strecov.toml` placed by strecov/kitgate.py. A pulse point is "
              "judged where the kit's "
              "width or ours is not floored at slew/0.6, because two floored widths agree by construction. "
              "Ours is floored where its bisection says so, the kit's where it lies within 0.01% of "
              "index/0.6.", "",
              "| cell | arc class | judged entries | floored on both sides | median error (%) |",
              "|---|---|---|---|---|"]
    for (_, name, arc_class), figure in result.items():
        lines.append(f"| {find_cell(name).short} | {arc_class} | {figure.judged} | {figure.floored} | "
                     f"{_median(figure)} |")
    return lines + _gate_lines(corner, cells, data_root, has_plain)


def _gate_lines(corner, cells, data_root, has_plain):
    # the wiring study's column appears at a corner where some cell was measured without wiring
    studied = any(data_path(corner, name, "unwired", data_root).is_file() for name in cells)
    lines = ["", "The kit gate's figures: every measured table, written or left out, in the kit's own side "
             "state (`strecov kit-gate`, pushout, extracted, the same rule for pulse points, bound 10%; a class "
             "over the bound is left out of lib/ and stands on signoff/pending). The plain netlist's median at "
             "the same points is given beside it" + (
                 ", and that of the extracted netlist without its wiring capacitors where the wiring study "
                 "measured the cell (`strecov wiring-study`, run by `make plain-acceptance`)." if studied else "."),
             "",
             "| cell | arc class | judged entries | floored on both sides | median error (%) | plain median (%) "
             + ("| extracted without wiring median (%) " if studied else "") + "| in lib/ |",
             "|---|---|---|---|---|---|" + ("---|" if studied else "") + "---|"]
    for name in cells:
        left = {kitgate.left_out_class(name, suffix) for suffix in pending.left_out(name, corner)}
        runs = [("plain", has_plain)]
        if studied:
            runs.append(("unwired", data_path(corner, name, "unwired", data_root).is_file()))
        others = [kitgate.measured(corner, name, data_root, netlist=netlist) if run else None
                  for netlist, run in runs]
        for arc_class, figure in kitgate.measured(corner, name, data_root).items():
            columns = ["not run" if other is None else _median(other[arc_class]) if arc_class in other
                       else "not measured" for other in others]
            lines.append(f"| {find_cell(name).short} | {arc_class} | {figure.judged} | {figure.floored} | "
                         f"{_median(figure)} | {' | '.join(columns)} | {'no' if arc_class in left else 'yes'} |")
        figure = kitgate.measured(corner, name, data_root, pooled=True)["all"]
        columns = [_median(kitgate.measured(corner, name, data_root, pooled=True, netlist=netlist)["all"])
                   if run else "not run" for netlist, run in runs]
        lines.append(f"| {find_cell(name).short} | all constraints | {figure.judged} | {figure.floored} | "
                     f"{_median(figure)} | {' | '.join(columns)} | |")
    return lines + [""]


def _load_medians(corner):
    path = ROOT / "reports/data" / corner / "load_study.csv"
    if not path.is_file():
        return None
    rows = _read(path)
    loads = sorted({float(row["load_pf"]) for row in rows})
    found = {}
    for load in loads:
        chosen = [row for row in rows if float(row["load_pf"]) == load]
        failed = [row for row in chosen if row.get("note", "").startswith("failed")]
        errors = [float(row["error_pct"]) for row in chosen if row not in failed]
        found[f"{load:.7f}"] = (statistics.median(errors) if errors else None, max(errors) if errors else None,
                                len(failed), failed[0]["note"].removeprefix("failed: ") if failed else "")
    fitted = f"{arcs.CONSTRAINT_LOAD * 1e12:.7f}"
    for load in (fitted, f"{SMALL_LOAD_PF:.7f}"):
        if load not in found or found[load][2]:
            raise ValueError(f"{path} has no complete figure at {load} pF")
    return found


def _load_study_lines(corner):
    found = _load_medians(corner)
    if found is None:
        return []
    home = "tt_025C_1v80"
    fitted, small = f"{arcs.CONSTRAINT_LOAD * 1e12:.7f}", f"{SMALL_LOAD_PF:.7f}"
    lines = ["## Constraint load study", "",
             "The kit does not state the output load of its constraint runs. The pushout recovery of "
             "dfrtp_1 (extracted) was measured at each load of its delay-table axis at this corner, at 0.5 fF "
             f"and at {fitted} pF (`strecov load-study dfrtp_1 --corner {corner}`, written to "
             f"reports/data/{corner}/load_study.csv), at the kit's own points, and compared with the kit's "
             "recovery table.", "",
             "| load (pF) | median error of recovery (%) | largest error (%) |", "|---|---|---|"]
    for load, (median, largest, failed, _) in found.items():
        if failed:
            lines.append(f"| {load} | incomplete: {failed} points failed | |")
        else:
            lines.append(f"| {load} | {median:.1f} | {largest:.1f} |")
    for load, (_, _, failed, message) in found.items():
        if failed:
            lines += ["", f"At {load} pF the bisection found no result at {failed} points, so that load has no "
                      f"figure. The first: {message}."]
    lines += ["", f"Every constraint run of every cell and corner loads each output with {fitted} pF. The number "
              f"was fitted on this table at {home}, where it gave the smallest median, so it is a fitted "
              f"convention. Unfitted, at 0.5 fF, dfrtp_1 recovery here misses the kit by a median of "
              f"{found[small][0]:.1f}%, against {found[fitted][0]:.1f}% at {fitted} pF."]
    if corner != home:
        tt = _load_medians(home)
        if tt is None:
            raise FileNotFoundError(f"reports/data/{home}/load_study.csv is missing")
        lines[-1] += (f" At {home} the same figures are {tt[small][0]:.1f}% and {tt[fitted][0]:.1f}%, and this "
                      "corner tests the number without refitting.")
    lines[-1] += " Removal does not depend on the load, since Q must not move at all."
    return lines + [""]


def _criteria_lines(degrade):
    return ["## Criteria", "",
            "Each constraint is bisected to 0.5 ps under two criteria. Under pass-fail the cell must "
            "end in the right state within 10% of the rail. Under pushout the clock-to-Q delay (or the "
            f"asynchronous-to-Q delay of a pulse) may grow by at most {degrade:g}%, the kit's "
            "violation_delay_degrade_pct, over its value with the release one full ramp of the largest "
            "slew earlier (or with a pulse one such ramp wider), and for removal Q may not leave its "
            "rail by 10% of the swing. The Liberty tables carry the pushout values. Pulse tables use the "
            "kit's full-swing convention: the shortest trial is slew/0.6, and a table value equal to it "
            "is marked floored. The shortest triangular pulse with the same slopes that still works is "
            "given beside it. An asynchronous pulse is measured with the clock held at each level, and a "
            "clock pulse storing each state, and the table is written at the worse state of each point.", "",
            "Setup and hold are bisected the same way. A flop first stores the value opposite to the one "
            "the edge captures, so that its clock-to-Q delay can be pushed out; setup moves the data before "
            "the closing edge, hold after it. An open latch follows its data, so its setup is timed from "
            "the data edge and its hold, like a removal, may not move Q by 10% of the swing. The scan select "
            "is measured storing each value and written at the worse. The non-sequential checks of dfbbn_2 "
            "release both asynchronous pins from their joint assertion: the pin released last decides the "
            "state, and where Q must move its delay from the first release is pushed out, otherwise Q may "
            "not leave its rail by 10% of the swing.", "",
            "Delays are taken between the 50% crossings of the related input and the output, slews between "
            "the 20% and 80% crossings, with the output loaded by the table's load and any other output "
            "unloaded. An output edge shorter than ten time steps is simulated again with a step of a tenth "
            "of it.", ""]


def write(corner_name, cells, data_root, plain_figure=None):
    corner = kit.corner(corner_name)
    if not corner.shipped:
        return write_added(corner.name, cells, data_root)
    lines = [f"# Constraints and delays at {corner.name}", "",
             f"Generated by `strecov report` (strecov/report.py) from reports/data and the signoff runs "
             f"of `make lib`. Every value comes from ngspice runs of this project: the extracted netlist "
             f"is the Magic extraction written by `signoff extract`, the plain netlist is the kit's "
             f"SPICE. Times are in ns between 50% crossings, slews are 20% to 80% of straight ramps.", ""]
    lines += _criteria_lines(kit.degrade_pct(corner))
    lines += _load_study_lines(corner.name)
    lines += _median_lines(corner.name, plain_figure, [find_cell(name).name for name in cells], data_root)
    for name in cells:
        cell = find_cell(name)
        rows = _read(data_path(corner.name, cell.name, "extracted", data_root))
        extracted, compared = _index(worst_states(rows)), _index(kitgate.kit_states(rows))
        plain_path = data_path(corner.name, cell.name, "plain", data_root)
        plain = _index(worst_states(_read(plain_path))) if plain_path.is_file() else {}
        tables = kit.kit_tables(corner, cell.name)
        lines += [f"## {cell.name}", "",
                  "Errors compare the extracted pushout value with the kit's. A pulse measured at several side "
                  "states is written at the worse of them, and the kit gate compares the value in the kit's own "
                  "state, so both are given.", ""]
        lines += _table_lines(cell, corner, extracted, compared, plain, tables)
        lines += _delay_lines(rows)
        if any(row["arc"] == "delay" for row in rows):
            lines += ["Delays at the smallest slew and load and the clock-to-output change over the slew axis, "
                      "ours against the kit's (python -m strecov.delaycompare):", "",
                      delaycompare.summary(delaycompare.figure(cell.name, corner.name, data_root)), ""]
        lines += _capacitance_lines(cell, corner, extracted, plain)
    path = ROOT / "reports" / f"{corner.name}.md"
    path.write_text("\n".join(lines).rstrip() + "\n")
    return path


# added corners

def _table_key(row):
    return (row["pin"], row["related_pin"], row["timing_type"], row["table"])


def _table_name(key):
    pin, related_pin, timing_type, table = key
    if timing_type == "min_pulse_width":
        return f"{timing_type} of {pin}, {table}"
    return f"{timing_type} of {pin} against {related_pin}, {table}"


def _point_name(point):
    return f"({point[0]:g}, {point[1]:g})" if len(point) == 2 else f"{point[0]:g}"


def written_tables(path, cell_name):
    """keys (pin, related pin, timing type, table) of the constraint tables a written library holds

    None where the file is absent, so the cell is not written.
    """
    if not path.is_file():
        return None
    return sorted({(table.pin, table.related_pin, table.timing_type, table.table)
                   for table in kit.tables_in(path, cell_name)})


def written_grid(rows, key, where=""):
    """(index_1, index_2, values) of one table as written, the worse side state under pushout

    None where the rows hold no such table. values are rows along index_1, or a
    single row for a 1-D table.
    """
    found = {}
    for row in worst_states(rows):
        if row["criterion"] == WRITTEN_CRITERION and _table_key(row) == key:
            second = float(row["index_2"]) if row["index_2"] else None
            found[(float(row["index_1"]), second)] = float(row["value"])
    if not found:
        return None
    index_1 = sorted({first for first, _ in found})
    index_2 = sorted({second for _, second in found if second is not None})
    if not index_2:
        return index_1, [], [[found[(first, None)] for first in index_1]]
    missing = [(first, second) for first in index_1 for second in index_2 if (first, second) not in found]
    if missing or len(found) != len(index_1) * len(index_2):
        raise ValueError(f"{where}{_table_name(key)} is not a full grid of index_1 and index_2")
    return index_1, index_2, [[found[(first, second)] for second in index_2] for first in index_1]


def grid_value(grid, point):
    """a table at a slew point, between its grid points; InterpolationError outside the grid"""
    index_1, index_2, values = grid
    if not index_2:
        if len(point) != 1:
            raise InterpolationError("a 1-D table is read at one slew")
        return linear(index_1, values[0], point[0])
    if len(point) != 2:
        raise InterpolationError("a 2-D table is read at a slew pair")
    return bilinear(index_1, index_2, values, point[0], point[1])


def monotonic(values):
    """whether the measured values (None where not measured) move one way, equal neighbours allowed"""
    present = [value for value in values if value is not None]
    steps = [later - earlier for earlier, later in zip(present, present[1:])]
    return all(step >= 0 for step in steps) or all(step <= 0 for step in steps)


def trend(cell_name, keys, data_root, corners=TREND_CORNERS):
    """(key, point, value per corner, monotonic) of each written table at its trend points

    A corner whose data holds no such table gives None. A missing data file
    fails, and so does a point outside a corner's grid.
    """
    cell = find_cell(cell_name)
    measured = {corner: _read(data_path(corner, cell.name, "extracted", data_root)) for corner in corners}
    found = []
    for key in keys:
        grids = {corner: written_grid(rows, key, f"{corner} {cell.short}: ") for corner, rows in measured.items()}
        points = [(slew,) for slew in TREND_SLEWS] if key[2] == "min_pulse_width" else TREND_PAIRS
        for point in points:
            values = []
            for corner, grid in grids.items():
                if grid is None:
                    values.append(None)
                    continue
                try:
                    values.append(grid_value(grid, point))
                except InterpolationError as error:
                    raise InterpolationError(f"{corner} {cell.short} {_table_name(key)} at "
                                             f"{_point_name(point)}: {error}") from None
            found.append((key, point, values, monotonic(values)))
    return found


def _extrapolation_lines(corner):
    coldest, hottest = kit.temperature_range()
    neighbour = kit.library_path(corner).name
    here = f"This corner, {corner.temperature:g} C at {corner.voltage:.2f} V,"
    if coldest <= corner.temperature <= hottest:
        placed = f"{here} lies inside that range, but the kit ships no library at it"
    else:
        placed = (f"{here} lies outside that range, so the device models of sky130_fd_pr (the {corner.process} "
                  "section of the kit's combined ngspice library) are used where they are extrapolated")
    return ["## Corner", "",
            f"The kit's cell libraries stop at {coldest:g} C and {hottest:g} C. {placed}, and no kit table "
            f"exists to compare with. The header and index values come from the nearest shipped library, "
            f"{neighbour}. The accuracy gate at this corner is the unseen-pair gate, which runs ngspice "
            f"directly at slew pairs off the grid and compares the result with the written tables "
            f"(reports/unseen_{corner.name}.md).", ""]


def _class_of(cell, key):
    pin, related_pin, timing_type, table = key
    return kitgate.arc_class({"cell": cell.name, "arc": f"{related_pin}-{pin}", "timing_type": timing_type,
                              "table": table})


def _admission_lines(corner, cells, lib_root, rows, data_root, gates=None):
    other = admission.neighbour(corner.name)
    library = f"lib/{corner.name}"
    gates = gates or {name: admission.unseen_table(name) for name in (other, corner.name)}
    lines = ["## Admission", "",
             f"A constraint class is written at this corner where it meets the kit at "
             f"{admission.REFERENCE_CORNER}, where the kit's tables follow the installed models, and passes the "
             f"unseen-pair gate at {other}, the shipped neighbour, and here, on every measured table "
             f"(strecov/admission.py). The kit median at {other} is computed at the kit's points in the kit's "
             f"state and shown for comparison, but it is no condition. Delay and slew tables are written where "
             f"the cell's delay tables meet the kit at {admission.REFERENCE_CORNER} and pass signoff's arcs "
             f"check here. The last column reads the written file {library}/CELL.lib.", "",
             f"| cell | arc class | kit at {admission.REFERENCE_CORNER} | unseen pairs at {other} | "
             f"unseen pairs here | rule | kit median at {other} | delays at {other} | in {library} |",
             "|---|---|---|---|---|---|---|---|---|"]
    listed = kitgate.left_out_classes(rows, corner.name)
    figures = {find_cell(name).name: delaycompare.figure(find_cell(name).name, other, data_root) for name in cells}
    notes = []
    for name in cells:
        cell = find_cell(name)
        tables = written_tables(lib_root / corner.name / f"{cell.short}.lib", cell.name)
        held = {_class_of(cell, key) for key in tables or ()}
        raw = kitgate.measured(other, cell.name, data_root)
        delays = delaycompare.short(figures[cell.name])
        for arc_class, verdict in sorted(admission.verdicts(cell.name, corner.name, rows, gates).items()):
            judged = [gates[where][(cell.name, arc_class)] for where in (other, corner.name)]
            shown = [("passes" if found.passes else f"{found.misses} of {found.pairs} miss") for found in judged]
            figure = raw.get(arc_class)
            median = "not judged" if figure is None or figure.median is None else f"{figure.median:.1f}%"
            written = "no file" if tables is None else ("yes" if arc_class in held else "no")
            lines.append(f"| {cell.short} | {arc_class} | {'misses' if verdict.kit else 'meets'} | "
                         f"{shown[0]} | {shown[1]} | {'admitted' if verdict.admitted else 'refused'} | "
                         f"{median} | {delays} | {written} |")
            if not verdict.admitted and arc_class in held:
                notes.append(f"- {cell.short} {arc_class} is written although the rule refuses it; "
                             f"to be investigated.")
            if verdict.admitted and arc_class not in held:
                present = f"strecov:liberty:{cell.name}/{corner.name}/present"
                keys = listed.get((cell.name, arc_class), []) + [key for key, _ in rows if key == present]
                notes.append(f"- {cell.short} {arc_class} is admitted and not written; "
                             + (f"signoff/pending holds it out ({', '.join(keys)})." if keys else
                                "no row of signoff/pending names it, to be investigated."))
    lines.append("")
    if notes:
        lines += ["Where the written file and the rule differ:", "", *notes, ""]
    return lines + _neighbour_lines(other, list(figures.values()))


def _neighbour_lines(other, figures):
    return ["## The kit's tables at the neighbour", "",
            f"The column delays at {other} gives the error of our delays against the kit's at the smallest slew "
            f"and load, and the difference of the clock-to-output change over the kit's slew axis at the "
            f"smallest load (python -m strecov.delaycompare). {delaycompare.statement(figures, other)} No "
            f"constraint criterion enters these figures, so the kit's tables at {other} and the installed "
            f"models part there. The tables of this corner follow the installed models, which signoff "
            f"simulates with, and the kit's tables at {admission.REFERENCE_CORNER}, which follow the same "
            f"models, validate the method.", "",
            *(f"- {delaycompare.summary(found)}" for found in figures), ""]


def _trend_lines(written, data_root):
    lines = ["## Trend across corners", "",
             "Each row gives the written value (pushout, worse side state, in ns) of one table written at "
             "this corner, at one slew point, at five corners from the fastest to the slowest. The values are "
             "read from reports/data/CORNER and interpolated between grid points, bilinearly in a 2-D table "
             "and linearly in a pulse table. A 2-D point is (related slew, constrained slew) in ns. The column "
             "monotonic says whether the measured values move one way from left to right, equal neighbours "
             "allowed. A width or a removal time grows at slower corners, and a recovery time that is negative "
             "grows more negative. A step against the direction of the whole row is compared with the kit's "
             "own tables at the coldest and the hottest shipped temperature of that process and voltage.", "",
             "| cell | table | slew (ns) | " + " | ".join(TREND_CORNERS) + " | monotonic |",
             "|---|---|---|" + "---|" * len(TREND_CORNERS) + "---|"]
    absent, falling = {}, []
    for cell_name, keys in written.items():
        cell = find_cell(cell_name)
        for key, point, values, rising in trend(cell.name, keys, data_root):
            shown = ["not measured" if value is None else f"{value:.4f}" for value in values]
            counted = sum(value is not None for value in values)
            flag = ("yes" if rising else "no") + ("" if counted == len(values) else f", {counted} measured")
            lines.append(f"| {cell.short} | {_table_name(key)} | {_point_name(point)} | {' | '.join(shown)} | "
                         f"{flag} |")
            for corner_name, value in zip(TREND_CORNERS, values):
                if value is None:
                    absent.setdefault((corner_name, cell.short), set()).add(_table_name(key))
            if not rising:
                falling.append(f"- {cell.short} {_table_name(key)} at {_point_name(point)}: "
                               f"{', '.join(shown)}. " + _falling_note(cell, key, point, values))
    lines.append("")
    for (corner_name, short), names in sorted(absent.items()):
        lines.append(f"reports/data/{corner_name}/{short}.csv holds no {', no '.join(sorted(names))}. ")
        lines[-1] += "Every class is measured at every corner, so the missing table is to be investigated."
        lines.append("")
    if falling:
        lines += ["Rows with a step against the direction of the row, each to be explained or investigated:",
                  "", *falling, ""]
    else:
        lines += ["Every row moves one way from left to right.", ""]
    return lines


def _falling_note(cell, key, point, values):
    """what the kit's own tables say of each step against the trend between corners of one process"""
    notes = []
    present = [value for value in values if value is not None]
    direction = present[-1] - present[0]
    for left, right, first, second in zip(TREND_CORNERS, TREND_CORNERS[1:], values, values[1:]):
        if first is None or second is None or (second - first) * direction >= 0:
            continue
        cold, hot = sorted((kit.corner(left), kit.corner(right)), key=lambda corner: corner.temperature)
        if abs(second - first) < bisection.RESOLUTION * 1e9:
            notes.append(f"From {left} to {right} the step of {abs(second - first) * 1e3:.2f} ps is below the "
                         f"bisection's resolution of {bisection.RESOLUTION * 1e12:g} ps.")
            continue
        if cold.process != hot.process or abs(cold.voltage - hot.voltage) > 1e-9:
            notes.append(f"From {left} to {right} the step runs against the row across processes; "
                         "to be investigated.")
            continue
        ours = "rises" if (second if right == hot.name else first) > (first if right == hot.name else second) \
            else "falls"
        step = kit.temperature_step(cell.name, key, point, hot.process, hot.voltage)
        if step is None:
            notes.append(f"From {cold.name} to {hot.name} it {ours} with temperature, and the kit's "
                         f"{hot.process} tables at {hot.voltage:.2f} V have no point here to compare; "
                         "to be investigated.")
            continue
        (kit_cold, kit_cold_value), (kit_hot, kit_hot_value) = step
        theirs = "rises" if kit_hot_value > kit_cold_value else "falls"
        studied = any((point_of.cell, point_of.pin, (point_of.related_slew, point_of.constrained_slew))
                      == (cell.short, key[0], tuple(point)) and key[2].startswith(point_of.kind)
                      for point_of in trend_module.POINTS) and \
            (hot.process, round(hot.voltage, 6)) == (trend_module.PROCESS, trend_module.VOLTAGE)
        same = ("the kit's own tables show the same order at this voltage" if theirs == ours else
                "the kit's own tables show the opposite order, and direct runs of this point from -40 C to "
                "140 C give its value against temperature (python -m strecov.trend, reports/trend_ff_1v95.md)"
                if studied else
                "the kit's own tables show the opposite order, so this step is to be investigated")
        notes.append(f"From {cold.name} to {hot.name} it {ours} with temperature, and from {kit_cold} to "
                     f"{kit_hot} the kit's value {theirs} ({kit_cold_value:.4f} to {kit_hot_value:.4f} ns): "
                     f"{same}.")
    return " ".join(notes)


def _written_table_lines(cell, rows, keys):
    extracted = _index(worst_states(rows))
    lines = []
    for key in keys:
        pin, related_pin, timing_type, table = key
        members = sorted((entry for entry in extracted.values()
                          if _table_key(entry) == key and entry["criterion"] == WRITTEN_CRITERION),
                         key=lambda entry: (float(entry["index_1"]), float(entry["index_2"] or 0)))
        if not members:
            raise ValueError(f"{cell.short}: lib/ holds {_table_name(key)}, which its data does not")
        pulse = timing_type == "min_pulse_width"
        header = (["slew", "pass-fail", "pushout, written", "triangular", "written side"] if pulse else
                  ["related slew", "constrained slew", "pass-fail", "pushout, written"])
        lines += [f"### {_table_name(key)}", "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        for row in members:
            point = (row["arc"], row["timing_type"], row["pin"], row["table"], row["index_1"], row["index_2"])
            get = lambda criterion: extracted.get(point + (criterion,), {}).get("value")
            if pulse:
                floored = " (floored)" if row["note"] == "floored" else ""
                cells = [row["index_1"], _ns(get("pass_fail")), _ns(row["value"]) + floored,
                         _ns(get("triangular")), row["side"] or "-"]
            else:
                cells = [row["index_1"], row["index_2"], _ns(get("pass_fail")), _ns(row["value"])]
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")
    lines += ["### Pin capacitance (pF, charge over swing)", "", "| pin | table | value |", "|---|---|---|"]
    for key, row in sorted(extracted.items()):
        if row["arc"] == "capacitance":
            lines.append(f"| {row['pin']} | {row['table']} | {float(row['value']):.5f} |")
    return lines + [""]


def write_added(corner_name, cells, data_root, lib_root=ROOT / "lib", report_root=ROOT / "reports", rows=None,
                gates=None):
    """reports/CORNER.md at a corner the kit does not ship, where no kit table exists to compare with"""
    corner = kit.corner(corner_name)
    if corner.shipped:
        raise ValueError(f"{corner.name} is shipped by the kit; its report compares with the kit's tables")
    rows = pending.read() if rows is None else rows
    lib_root, data_root = Path(lib_root), Path(data_root)
    names = [find_cell(name).name for name in cells]
    written = {}
    for name in names:
        keys = written_tables(lib_root / corner.name / f"{find_cell(name).short}.lib", name)
        if keys:
            written[name] = keys

    lines = [f"# Constraints and delays at {corner.name}", "",
             f"Generated by `strecov report` (strecov/report.py) from reports/data, lib/{corner.name} and "
             f"signoff/pending. Every value comes from ngspice runs of this project on the extracted netlist, "
             f"the Magic extraction written by `signoff extract`. Times are in ns between 50% crossings, "
             f"slews are 20% to 80% of straight ramps.", ""]
    lines += _extrapolation_lines(corner)
    lines += _admission_lines(corner, names, lib_root, rows, data_root, gates)
    if written:
        lines += _trend_lines(written, data_root)
    else:
        lines += ["## Trend across corners", "", f"lib/{corner.name} holds no written table, so no trend is given.", ""]
    lines += _criteria_lines(kit.degrade_pct(corner))
    for name, keys in written.items():
        cell = find_cell(name)
        data = _read(data_path(corner.name, cell.name, "extracted", data_root))
        lines += [f"## {cell.name}", "",
                  f"The written tables of lib/{corner.name}/{cell.short}.lib with the measured values they "
                  "come from. A pulse measured at several side states is written at the worse of them.", ""]
        lines += _written_table_lines(cell, data, keys)
    path = Path(report_root) / f"{corner.name}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")
    return path
