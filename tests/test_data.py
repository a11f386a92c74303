import csv
from pathlib import Path

import pytest

from strecov import kit, writer
from strecov.cells import CELLS

ROOT = Path(__file__).resolve().parent.parent
FILES = sorted({*ROOT.glob("reports/data/*/*.csv"), *ROOT.glob("reports/data/plain/*/*.csv"),
                *ROOT.glob("reports/data/unwired/*/*.csv")} -
               set(ROOT.glob("reports/data/*/load_study.csv")))


def test_data_files_exist():
    assert FILES, "reports/data holds no measurement file"


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.relative_to(ROOT).as_posix())
def test_every_kit_point_has_both_criteria(path):
    # a bracket that was never found leaves its point out, which shows here
    writer.read_measurements(path)
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    cell, corner = rows[0]["cell"], rows[0]["corner"]
    assert cell in CELLS
    found = {(row["pin"], row["related_pin"], row["timing_type"], row["table"], float(row["index_1"]),
              float(row["index_2"]) if row["index_2"] else None, row["criterion"]) for row in rows
             if row["arc"] != "capacitance"}
    wanted = set()
    for table in kit.kit_tables(corner, cell):
        if not table.timing_type.startswith(("recovery", "removal", "min_pulse_width")):
            continue
        if table.pin == CELLS[cell].clock and table.table == "rise_constraint" and CELLS[cell].storage == "latch":
            continue
        for first in table.index_1:
            for second in table.index_2 or (None,):
                for criterion in ("pass_fail", "pushout"):
                    wanted.add((table.pin, table.related_pin, table.timing_type, table.table, first,
                                second, criterion))
    assert wanted, f"the kit gives {cell} no constraint table"
    assert not wanted - found, sorted(wanted - found)[:5]
