import sys
from dataclasses import dataclass
from pathlib import Path

from . import delaycompare, kit, kitgate, pending, unseen
from .cells import cell as find_cell

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_CORNER = "tt_025C_1v80"
CONDITIONS = ("kit", "neighbour", "here")


class AdmissionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Judged:
    """the unseen-pair gate over the tables of one class at one corner"""
    pairs: int
    misses: int
    worst: tuple  # the entry of largest error over its bound in each table, worst table first

    @property
    def passes(self):
        return self.misses == 0

    def text(self):
        missed = [entry for entry in self.worst if not entry.passes]
        return (f"{self.misses} of {self.pairs} pairs miss, worst " + ", ".join(
            f"{entry.timing_type} {entry.table} of {entry.pin} by {entry.error * 1e3:.1f} ps against "
            f"{entry.bound * 1e3:.1f} ps at {unseen.pair_text(entry)}" for entry in missed))


@dataclass(frozen=True)
class Verdict:
    """the three conditions of one class at an added corner; a reason per failed condition"""
    kit: str  # None where the class meets the kit at tt
    neighbour: str  # None where the unseen-pair gate passes at the neighbour
    here: str  # None where it passes at the added corner

    @property
    def admitted(self):
        return self.kit is None and self.neighbour is None and self.here is None

    def reason(self):
        return "; ".join(part for part in (self.kit, self.neighbour, self.here) if part is not None)


def neighbour(corner_name):
    """the shipped corner an added corner is validated through"""
    corner = kit.corner(corner_name)
    if corner.shipped:
        raise AdmissionError(f"{corner.name} is shipped by the kit; the admission rule is for added corners")
    return kit.nearest_shipped(corner).name


def cell_classes(cell_name):
    """(class, pending suffix) of every constraint table the cell has"""
    cell = find_cell(cell_name)
    found = []
    for pin in cell.asynchronous:
        found.append(("recovery", cell.constraint_type("recovery")))
        found.append(("removal", cell.constraint_type("removal")))
        found.append(("async_pulse", f"min_pulse_width/{pin.name}"))
    found.append(("clock_pulse", f"min_pulse_width/{cell.clock}"))
    return sorted(set(found))


def refused(cell_name, corner_name, rows):
    """classes of the cell that the list keeps out of lib/CORNER, each with the keys that do"""
    cell = find_cell(cell_name)
    if any(key == f"strecov:liberty:{cell.name}/{corner_name}/present" for key, _ in rows):
        key = f"strecov:liberty:{cell.name}/{corner_name}/present"
        return {name: [key] for name, _ in cell_classes(cell.name)} | {"delay": [key]}
    listed = kitgate.left_out_classes(rows, corner_name)
    return {name: keys for (owner, name), keys in listed.items() if owner == cell.name}


def entry_class(entry):
    """arc class of one unseen-pair entry"""
    related = find_cell(entry.cell).clock if entry.timing_type != "min_pulse_width" else entry.pin
    return kitgate.arc_class({"cell": entry.cell, "arc": f"{related}-{entry.pin}",
                              "timing_type": entry.timing_type, "table": entry.table})


def unseen_classes(entries):
    """(cell, class) -> Judged over every entry of that class"""
    grouped = {}
    for entry in entries:
        grouped.setdefault((find_cell(entry.cell).name, entry_class(entry)), []).append(entry)
    judged = {}
    for key, members in grouped.items():
        tables = {}
        for entry in members:
            table = (entry.pin, entry.timing_type, entry.table)
            if table not in tables or entry.error / entry.bound > tables[table].error / tables[table].bound:
                tables[table] = entry
        worst = tuple(sorted(tables.values(), key=lambda entry: -entry.error / entry.bound))
        judged[key] = Judged(len(members), sum(not entry.passes for entry in members), worst)
    return judged


def unseen_table(corner_name, report_root=ROOT / "reports"):
    """the unseen-pair gate of every measured table at a corner, from its committed table"""
    try:
        return unseen_classes(unseen.read_entries(Path(report_root) / f"unseen_{corner_name}.csv"))
    except unseen.GateError as error:
        raise AdmissionError(str(error)) from None


def _gate_reason(judged, key, corner_name):
    found = judged.get(key)
    if found is None:
        raise AdmissionError(f"reports/unseen_{corner_name}.csv judges no {key[1]} of {key[0]}, so its "
                             "admission is undecided")
    if found.passes:
        return None
    return f"misses the unseen-pair gate at {corner_name}: {found.text()}"


def verdicts(cell_name, corner_name, rows, gates):
    """class -> Verdict at an added corner; GATES maps a corner to its unseen_table()"""
    cell = find_cell(cell_name)
    other = neighbour(corner_name)
    at_tt = refused(cell.name, REFERENCE_CORNER, rows)
    found = {}
    for name, _ in cell_classes(cell.name):
        kit_reason = (f"misses the kit at {REFERENCE_CORNER} ({', '.join(at_tt[name])})"
                      if name in at_tt else None)
        found[name] = Verdict(kit_reason, _gate_reason(gates[other], (cell.name, name), other),
                              _gate_reason(gates[corner_name], (cell.name, name), corner_name))
    return found


def delay_reason(cell_name, rows):
    """None where the cell's delay and slew tables meet the kit at tt, else the keys that keep them out"""
    at_tt = refused(find_cell(cell_name).name, REFERENCE_CORNER, rows)
    keys = at_tt.get("delay", []) + at_tt.get("slew", [])
    return f"misses the kit at {REFERENCE_CORNER} ({', '.join(keys)})" if keys else None


def required_rows(cell_name, corner_name, rows, gates):
    """keys the list must hold at an added corner for what the rule refuses, with the reasons"""
    cell = find_cell(cell_name)
    reason = delay_reason(cell.name, rows)
    if reason is not None:
        return {f"strecov:liberty:{cell.name}/{corner_name}/present": f"delays refused: {reason}"}
    found = verdicts(cell.name, corner_name, rows, gates)
    return {f"project:arc:{cell.name}/{corner_name}/{suffix}": found[name].reason()
            for name, suffix in cell_classes(cell.name) if not found[name].admitted}


def check(cells, corner_name, rows, gates):
    """problems between the list and the rule at an added corner

    Every refused class must stand on the list with the reasons the rule
    gives. An admitted class and the delay and slew tables may stand there
    only for a miss of signoff's arcs check at this corner.
    """
    problems = []
    for cell_name in cells:
        cell = find_cell(cell_name)
        required = required_rows(cell.name, corner_name, rows, gates)
        listed = {key: reason for key, reason in rows
                  if key.startswith((f"project:arc:{cell.name}/{corner_name}/",
                                     f"strecov:liberty:{cell.name}/{corner_name}/"))}
        for key, reason in required.items():
            if key not in listed:
                problems.append(f"{key} is not on signoff/pending: {reason}")
            elif not all(part in listed[key] for part in reason.split("; ")):
                problems.append(f"{key} stands on signoff/pending without the rule's reason: {reason}")
        for key, reason in listed.items():
            if key not in required and "signoff's arcs check" not in reason:
                problems.append(f"{key} stands on signoff/pending, but the rule admits it and the reason "
                                "names no miss of signoff's arcs check")
    return problems


def delay_note(cell_name, corner_name, data_root=None):
    """the cell's delay comparison at a corner, as a row of signoff/pending quotes it"""
    found = delaycompare.figure(find_cell(cell_name).name, corner_name, data_root)
    return delaycompare.summary(found).split(" ", 1)[1]


def neighbour_problems(cells, corner_name, rows, data_root=None):
    """rows of the neighbour's list that do not quote the cell's delay comparison there"""
    other = neighbour(corner_name)
    problems = []
    for cell_name in cells:
        cell = find_cell(cell_name)
        note = delay_note(cell.name, other, data_root)
        for key, reason in rows:
            if key.startswith((f"project:arc:{cell.name}/{other}/", f"strecov:liberty:{cell.name}/{other}/")) \
                    and note not in reason:
                problems.append(f"{key} does not give the cell's delay comparison: {note}")
    return problems


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="strecov admission")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--rows", action="store_true", help="print the rows signoff/pending needs at the corner")
    arguments = parser.parse_args(argv)
    try:
        rows = pending.read()
        other = neighbour(arguments.corner)
        gates = {corner: unseen_table(corner) for corner in (other, arguments.corner)}
        if arguments.rows:
            for cell_name in arguments.cells:
                for key, reason in required_rows(cell_name, arguments.corner, rows, gates).items():
                    print(f"{key}  not admitted at {arguments.corner}: {reason} (make admission, "
                          f"reports/{arguments.corner}.md); left out of lib/")
            return 0
        for cell_name in arguments.cells:
            name = find_cell(cell_name).name
            delays = delay_reason(name, rows)
            print(f"{arguments.corner}  {name}  delay and slew: "
                  + ("admitted, judged by signoff's arcs check" if delays is None else f"refused, {delays}"))
            for arc_class, verdict in sorted(verdicts(name, arguments.corner, rows, gates).items()):
                shown = "admitted" if verdict.admitted else f"refused, {verdict.reason()}"
                print(f"{arguments.corner}  {name}  {arc_class}: {shown}")
        problems = check(arguments.cells, arguments.corner, rows, gates)
        problems += neighbour_problems(arguments.cells, arguments.corner, rows)
    except (AdmissionError, delaycompare.DelayCompareError, kit.KitError, kitgate.GateError,
            pending.PendingError) as error:
        print(f"admission: {error}", file=sys.stderr)
        return 2
    for problem in problems:
        print(f"admission: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"admission: signoff/pending agrees with the rule at {arguments.corner} (kit gate at "
          f"{REFERENCE_CORNER}, unseen-pair gate at {other} and {arguments.corner})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
