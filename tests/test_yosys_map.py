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
SYNCHRONISER_FLOPS = 2
SHIFT_FLOPS = 4

CELL_NAME = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.MULTILINE)
INTERNAL_FLOP = re.compile(r"^\$_?(a|s|al)?(dff|dlatch|sr|ff)", re.IGNORECASE)


def library_files():
    return sorted({*ROOT.glob("lib/*/*.lib"), *ROOT.glob("lib/plain/*/*.lib")})


def cell_names(library):
    return set(CELL_NAME.findall(library.read_text()))


def _cases():
    libraries = library_files()
    if not libraries:
        return [pytest.param(None, id="no-library")]
    return [pytest.param(path, id=path.relative_to(ROOT).as_posix(),
                         marks=() if FLOP in cell_names(path)
                         else pytest.mark.skip(reason=f"{path.name} holds no {FLOP}"))
            for path in libraries]


def map_design(library, folder):
    """synthesise the design, map its flops onto the library and return the netlist and log"""
    yosys = shutil.which("yosys")
    assert yosys, "Yosys is not on PATH"
    netlist = folder / "mapped.json"
    script = folder / "map.ys"
    script.write_text("\n".join((
        f'read_verilog "{DESIGN}"',
        f"synth -flatten -top {TOP}",
        f'dfflibmap -liberty "{library}"',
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
    return [line for line in log.splitlines() if "ERROR" in line or "Warning" in line]


def _port_bit(module, name):
    (bit,) = module["ports"][name]["bits"]
    return bit


@pytest.mark.parametrize("library", _cases())
def test_flops_map_to_dfrtp(library, tmp_path):
    assert library is not None, (f"no written Liberty under {ROOT / 'lib'} (lib/CORNER/CELL.lib or "
                                 f"lib/plain/CORNER/CELL.lib), so the flop mapping cannot be checked")
    netlist, log = map_design(library, tmp_path)

    # log
    complaints = _complaints(log)
    assert not complaints, "\n".join(complaints)

    # cells
    cells = [cell for module in netlist["modules"].values() for cell in module.get("cells", {}).values()]
    unmapped = sorted(cell["type"] for cell in cells if INTERNAL_FLOP.match(cell["type"]))
    assert not unmapped, f"flops left unmapped by dfflibmap: {', '.join(unmapped)}"
    types = Counter(cell["type"] for cell in cells)
    assert types == {FLOP: SYNCHRONISER_FLOPS + SHIFT_FLOPS}, dict(types)

    # clear connections
    top = netlist["modules"][TOP]
    resets = Counter(tuple(cell["connections"]["RESET_B"]) for cell in cells)
    assert resets == {(_port_bit(top, "rst_n"),): SYNCHRONISER_FLOPS,
                      (_port_bit(top, "rst_sync_n"),): SHIFT_FLOPS}, dict(resets)


def test_a_library_holds_dfrtp():
    holding = [path for path in library_files() if FLOP in cell_names(path)]
    assert holding, f"no Liberty under {ROOT / 'lib'} holds {FLOP}, so the design cannot be mapped"
