import sys

from . import kit, kitgate, pending
from .cells import cell as find_cell

REFERENCE_CORNER = "tt_025C_1v80"
JOB_CLASSES = {"recovery": "recovery", "removal": "removal", "clock_pulse": "clock_pulse",
               "async_pulse": "async_pulse"}


class AdmissionError(RuntimeError):
    pass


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
        return {name: [key] for name, _ in cell_classes(cell.name)}
    listed = kitgate.left_out_classes(rows, corner_name)
    return {name: keys for (owner, name), keys in listed.items() if owner == cell.name}


def admitted(cell_name, corner_name, rows):
    """class -> None where it may be written at the added corner, else the reason it may not"""
    other = neighbour(corner_name)
    found = {}
    for corner in (REFERENCE_CORNER, other):
        for name, keys in refused(cell_name, corner, rows).items():
            found.setdefault(name, []).extend(keys)
    return {name: (f"misses the kit at {_corners(found[name])} ({', '.join(found[name])})"
                   if name in found else None)
            for name, _ in cell_classes(cell_name)}


def _corners(keys):
    corners = sorted({key.split("/")[1] for key in keys})
    return " and ".join(corners)


def characterised_classes(cells, corners, rows):
    """cell -> classes a characterisation at an added corner measures, those admitted at any of CORNERS

    Measuring the union lets each added corner's report show every written
    arc at both added corners. A cell with no such class is not measured.
    """
    wanted = {}
    for cell_name in cells:
        name = find_cell(cell_name).name
        for corner_name in corners:
            wanted.setdefault(name, set()).update(
                arc for arc, reason in admitted(name, corner_name, rows).items() if reason is None)
    return {name: classes for name, classes in wanted.items() if classes}


def required_rows(cell_name, corner_name, rows):
    """keys the list must hold at an added corner for the classes the rule refuses"""
    cell = find_cell(cell_name)
    verdicts = admitted(cell.name, corner_name, rows)
    if all(reason is not None for reason in verdicts.values()):
        return {f"strecov:liberty:{cell.name}/{corner_name}/present": "no class admitted"}
    required = {}
    for name, suffix in cell_classes(cell.name):
        if verdicts[name] is not None:
            required[f"project:arc:{cell.name}/{corner_name}/{suffix}"] = verdicts[name]
    return required


def check(cells, corner_name, rows):
    """problems between the list and the rule at an added corner

    Every refused class must stand on the list. An admitted class may stand
    there only where its reason names the unseen-pair gate, which is the
    added corner's own accuracy gate.
    """
    problems = []
    for cell_name in cells:
        cell = find_cell(cell_name)
        required = required_rows(cell.name, corner_name, rows)
        listed = {key: reason for key, reason in rows
                  if key.startswith((f"project:arc:{cell.name}/{corner_name}/",
                                     f"strecov:liberty:{cell.name}/{corner_name}/"))}
        for key, reason in required.items():
            if key not in listed:
                problems.append(f"{key} is not on signoff/pending: {reason}")
        for key, reason in listed.items():
            if key not in required and "unseen" not in reason:
                problems.append(f"{key} stands on signoff/pending, but the rule admits it and the reason "
                                "names no unseen-pair miss")
    return problems


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="strecov admission")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", required=True)
    arguments = parser.parse_args(argv)
    try:
        rows = pending.read()
        other = neighbour(arguments.corner)
        for cell_name in arguments.cells:
            for name, reason in sorted(admitted(cell_name, arguments.corner, rows).items()):
                verdict = "admitted" if reason is None else f"refused, {reason}"
                print(f"{arguments.corner}  {find_cell(cell_name).name}  {name}: {verdict}")
        problems = check(arguments.cells, arguments.corner, rows)
    except (AdmissionError, kit.KitError, kitgate.GateError, pending.PendingError) as error:
        print(f"admission: {error}", file=sys.stderr)
        return 2
    for problem in problems:
        print(f"admission: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"admission: signoff/pending agrees with the rule at {arguments.corner} "
          f"(kit gate at {REFERENCE_CORNER} and {other})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
