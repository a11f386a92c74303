import fnmatch
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATH = ROOT / "signoff/pending"

# accuracy gates are never waived: a missed one fails CI instead of standing here
ACCURACY_KEYS = ("*:goals:kit_median_error_*", "*:goals", "*:reference", "*:reference:*", "*:reference/*",
                 "*:arcs", "*:arcs:*", "project:gate:*", "project:accuracy:*", "project:mismatch",
                 "project:mismatch:*")


class PendingError(RuntimeError):
    pass


def read(path=PATH):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(maxsplit=1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path} line {number}: a row needs a key and a reason")
        key, reason = parts
        if key.count(":") < 1 or any(not piece for piece in key.split(":")):
            raise PendingError(f"{path} line {number}: unreadable key {key}")
        rows.append((key, reason.strip()))
    keys = [key for key, _ in rows]
    duplicates = sorted({key for key in keys if keys.count(key) > 1})
    if duplicates:
        raise PendingError(f"{path}: rows listed twice: {', '.join(duplicates)}")
    return rows


def left_out(cell_name, corner, path=PATH):
    """arcs of a cell that stand on the list and are not written

    A row project:arc:CELL/CORNER/TIMING_TYPE keeps that timing type out of the
    library until it meets the kit comparison, and a row ending in
    min_pulse_width/PIN the pulse width of that pin alone.
    """
    prefix = f"project:arc:{cell_name}/{corner}/"
    return tuple(sorted(key[len(prefix):] for key, _ in read(path) if key.startswith(prefix)))


def cell_absent(cell_name, corner, path=PATH):
    """whether the list holds the cell out of the library of the corner (strecov:liberty:CELL/CORNER/present)"""
    return any(key == f"strecov:liberty:{cell_name}/{corner}/present" for key, _ in read(path))


def accuracy_rows(rows):
    return [(key, reason) for key, reason in rows
            if any(fnmatch.fnmatchcase(key, pattern) for pattern in ACCURACY_KEYS)]


def main(path=PATH):
    try:
        rows = read(path)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 2
    print(f"signoff/pending: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key}  {reason}")
    gates = accuracy_rows(rows)
    if gates:
        for key, _ in gates:
            print(f"pending: an accuracy gate stands on the list: {key}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else PATH))
