import json
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path(__file__).parent / "cases" / "reset_sync" / "reset_sync.v"
TOP = "reset_sync"
FLOP = "sky130_fd_sc_hd__dfrtp_1"
LATCH = "sky130_fd_sc_hd__dlrtn_1"
SYNCHRONISER_FLOPS = 2
SHIFT_FLOPS = 4

CELL_NAME = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.MULTILINE)
INTERNAL_STORAGE = re.compile(r"^\$_?(a|s|al)?(dff|dlatch|sr|ff)", re.IGNORECASE)
# the design's one latch is meant
EXPECTED_WARNING = re.compile(r"Latch inferred for signal `\\reset_sync\.\\held'")


def library_sets():
    """the written libraries of each corner folder, extracted and plain apart"""
    folders = sorted({path.parent for path in [*ROOT.glob("lib/*/*.lib"), *ROOT.glob("lib/plain/*/*.lib")]})
    return {folder.relative_to(ROOT).as_posix(): sorted(folder.glob("*.lib")) for folder in folders}


def cell_names(libraries):
    return {name for library in libraries for name in CELL_NAME.findall(library.read_text())}


def _cases():
    sets = library_sets()
    if not sets:
        return [pytest.param(None, id="no-library")]
    return [pytest.param(libraries, id=name) for name, libraries in sets.items()]


def map_design(libraries, folder, latch=True):
    """synthesise the design, map its flops and latch onto the libraries, return netlist and log

    A library without the latch cell gets the design without its latch, which
    Yosys could not legalise onto the flops.
    """
    yosys = shutil.which("yosys")
    assert yosys, "Yosys is not on PATH"
    netlist = folder / "mapped.json"
    script = folder / "map.ys"
    liberty = " ".join(f'-liberty "{library}"' for library in libraries)
    script.write_text("\n".join((
        f'read_verilog {"" if latch else "-DNO_LATCH "}"{DESIGN}"',
        f"synth -flatten -top {TOP}",
        f"dfflibmap {liberty}",
        "opt_clean",
        f'write_json "{netlist}"',
    )) + "\n")

    # abc can hang when TMPDIR is a long path, so it is pointed at /tmp
    run = subprocess.run([yosys, "-s", str(script)], capture_output=True, text=True, timeout=300,
                         cwd=folder, env=os.environ | {"TMPDIR": "/tmp"})
    log = run.stdout + run.stderr
    assert run.returncode == 0, "\n".join(_complaints(log) or log.splitlines()[-20:])
    return json.loads(netlist.read_text()), log


def _complaints(log):
    # each warning also stands on a line of its own, so the closing count is not read
    return [line for line in log.splitlines()
            if ("ERROR" in line or "Warning" in line) and not EXPECTED_WARNING.search(line)
            and not line.startswith("Warnings: ")]


def _port_bit(module, name):
    (bit,) = module["ports"][name]["bits"]
    return bit


@pytest.mark.parametrize("libraries", _cases())
def test_storage_maps_to_the_written_cells(libraries, tmp_path):
    assert libraries is not None, (f"no written Liberty under {ROOT / 'lib'} (lib/CORNER/CELL.lib or "
                                   f"lib/plain/CORNER/CELL.lib), so the mapping cannot be checked")
    held = cell_names(libraries)
    assert FLOP in held, f"{', '.join(path.name for path in libraries)} hold no {FLOP}"
    netlist, log = map_design(libraries, tmp_path, latch=LATCH in held)

    # log
    complaints = _complaints(log)
    assert not complaints, "\n".join(complaints)

    # cells
    cells = [cell for module in netlist["modules"].values() for cell in module.get("cells", {}).values()]
    types = Counter(cell["type"] for cell in cells if cell["type"] in (FLOP, LATCH)
                    or INTERNAL_STORAGE.match(cell["type"]))
    expected = {FLOP: SYNCHRONISER_FLOPS + SHIFT_FLOPS}
    expected.update({LATCH: 1} if LATCH in held else {})
    assert types == expected, dict(types)

    # clear connections
    top = netlist["modules"][TOP]
    resets = Counter(tuple(cell["connections"]["RESET_B"]) for cell in cells if cell["type"] in (FLOP, LATCH))
    synchronised = SHIFT_FLOPS + (1 if LATCH in held else 0)
    assert resets == {(_port_bit(top, "rst_n"),): SYNCHRONISER_FLOPS,
                      (_port_bit(top, "rst_sync_n"),): synchronised}, dict(resets)
