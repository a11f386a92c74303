import argparse
import sys
import time
from functools import partial
from pathlib import Path

from . import characterise as characterise_module
from . import admission, kit, kitgate, netlists, pending, writer
from .arcs import CONSTRAINT_LOAD, ArcError
from .bench import BenchError
from .cache import CacheError
from .cells import CellError
from .cells import cell as find_cell
from .ngspice import SpiceError

ROOT = Path(__file__).resolve().parent.parent


def _cells(names):
    return [find_cell(name).name for name in names]


def _command_extract(arguments):
    netlists.extract(_cells(arguments.cells), arguments.to)
    for name in _cells(arguments.cells):
        print(f"wrote {netlists.extracted_path(name, arguments.to)}")


def _command_netlist_check(arguments):
    failed = False
    for name in _cells(arguments.cells):
        ours = netlists.load(name, "extracted", arguments.folder)
        differences = netlists.compare(ours, netlists.load(name, "plain"))
        for key, simulated, kit_value in differences:
            print(f"{name}: {key}: {simulated} in the simulated netlist, {kit_value} in the kit's")
        if differences:
            failed = True
            print(f"{name}: the netlist that is characterised differs from the kit's SPICE", file=sys.stderr)
        else:
            print(f"{name}: {len(ours.devices)} transistors match the kit's SPICE device by device")
    if failed:
        sys.exit(1)


def _command_characterise(arguments):
    start = time.time()
    names = _cells(arguments.cells)
    # an added corner measures every class too: its admission rests on the unseen-pair gate there
    written = characterise_module.characterise(
        names, arguments.corner, arguments.netlists, workers=arguments.workers,
        data_root=Path(arguments.data), kinds=arguments.only)
    for path in written:
        print(f"wrote {path}")
    print(f"characterised in {(time.time() - start) / 60:.1f} min")


def _command_write(arguments):
    for name in _cells(arguments.cells):
        for netlist in arguments.netlists:
            source = characterise_module.data_path(arguments.corner, name, netlist, Path(arguments.data))
            target = library_path(arguments.corner, name, netlist, Path(arguments.lib))
            target.parent.mkdir(parents=True, exist_ok=True)
            # the plain run is an acceptance figure, so it is written whole
            if netlist == "extracted" and pending.cell_absent(name, arguments.corner):
                target.unlink(missing_ok=True)
                print(f"no {target}: signoff/pending holds {name} out of {arguments.corner}")
                continue
            omitted = pending.left_out(name, arguments.corner) if netlist == "extracted" else ()
            writer.write_library(source, arguments.corner, target, left_out=omitted)
            print(f"wrote {target}")


def library_path(corner, cell_name, netlist, lib_root):
    folder = lib_root / corner if netlist == "extracted" else lib_root / netlist / corner
    return folder / f"{find_cell(cell_name).short}.lib"


def _command_wiring_study(arguments):
    start = time.time()
    # each finished bench prints at once, also when make's output goes to a pipe
    written = characterise_module.study(_cells(arguments.cells), arguments.corner, "unwired",
                                        workers=arguments.workers, data_root=Path(arguments.data),
                                        progress=partial(print, flush=True))
    for path in written:
        print(f"wrote {path}")
    print(f"measured without wiring in {(time.time() - start) / 60:.1f} min")


def _command_load_study(arguments):
    corner = kit.corner(arguments.corner)
    # the cell's own load axis at this corner, with 0.5 fF and the written load, which it may lack
    axis = [value * 1e-12 for value in kit.delay_loads(corner, find_cell(arguments.cell).name)]
    loads = arguments.loads or sorted({round(load, 20) for load in [*axis, 0.5e-15, CONSTRAINT_LOAD]})
    path = characterise_module.load_study(arguments.cell, corner.name, loads, arguments.workers)
    print(f"wrote {path}")


def _command_report(arguments):
    from . import report
    path = report.write(arguments.corner, _cells(arguments.cells), Path(arguments.data),
                        plain_figure=arguments.plain_figure)
    print(f"wrote {path}")


def _command_bench(arguments):
    from . import benchmark
    benchmark.main(arguments.cell, arguments.corner)


def _command_kit_gate(arguments):
    sys.exit(kitgate.main(arguments.corner, _cells(arguments.cells), arguments.limit, Path(arguments.data)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="strecov")
    commands = parser.add_subparsers(dest="command", required=True)

    extract = commands.add_parser("extract", help="write build/extracted/CELL.spice through signoff")
    extract.add_argument("cells", nargs="+")
    extract.add_argument("--to", default=None)
    extract.set_defaults(run=_command_extract)

    check = commands.add_parser("netlist-check", help="the characterised netlist against the kit's SPICE")
    check.add_argument("cells", nargs="+")
    check.add_argument("--folder", default=None, help="extracted netlists; default build/extracted")
    check.set_defaults(run=_command_netlist_check)

    run = commands.add_parser("characterise", help="measure the constraint, delay and slew tables of the cells")
    run.add_argument("cells", nargs="+")
    run.add_argument("--corner", required=True)
    run.add_argument("--netlists", nargs="+", default=["extracted"], choices=netlists.NETLIST_KINDS)
    run.add_argument("--workers", type=int, default=None)
    run.add_argument("--data", default=str(ROOT / "reports/data"))
    run.add_argument("--only", nargs="+", default=None, choices=characterise_module.KINDS,
                     help="measure only these kinds, replacing their tables in the existing measurements")
    run.set_defaults(run=_command_characterise)

    write = commands.add_parser("write", help="write Liberty from the measurement tables")
    write.add_argument("cells", nargs="+")
    write.add_argument("--corner", required=True)
    write.add_argument("--netlists", nargs="+", default=["extracted"], choices=netlists.NETLIST_KINDS)
    write.add_argument("--data", default=str(ROOT / "reports/data"))
    write.add_argument("--lib", default=str(ROOT / "lib"))
    write.set_defaults(run=_command_write)

    study = commands.add_parser("load-study", help="pushout recovery against the kit at each output load")
    study.add_argument("cell")
    study.add_argument("--corner", required=True)
    study.add_argument("--loads", nargs="*", type=float, default=None, help="farads; default the kit's load axis")
    study.add_argument("--workers", type=int, default=None)
    study.set_defaults(run=_command_load_study)

    wiring = commands.add_parser("wiring-study", help="the constraint tables at the kit's points on the "
                                 "extracted netlists without their wiring capacitors")
    wiring.add_argument("cells", nargs="+")
    wiring.add_argument("--corner", required=True)
    wiring.add_argument("--workers", type=int, default=None)
    wiring.add_argument("--data", default=str(ROOT / "reports/data"))
    wiring.set_defaults(run=_command_wiring_study)

    report = commands.add_parser("report", help="write reports/CORNER.md")
    report.add_argument("cells", nargs="+")
    report.add_argument("--corner", required=True)
    report.add_argument("--data", default=str(ROOT / "reports/data"))
    report.add_argument("--plain-figure", default=None)
    report.set_defaults(run=_command_report)

    bench = commands.add_parser("bench", help="loaded bench against a fresh ngspice per run")
    bench.add_argument("--cell", default="dfrtp_1")
    bench.add_argument("--corner", default="tt_025C_1v80")
    bench.set_defaults(run=_command_bench)

    commands.add_parser("convention-study", help="candidate conventions against the kit (its own options)")

    gate = commands.add_parser("kit-gate", help="median error against the kit per cell, arc class and corner")
    gate.add_argument("cells", nargs="+")
    gate.add_argument("--corner", required=True)
    gate.add_argument("--limit", type=float, default=10.0)
    gate.add_argument("--data", default=str(ROOT / "reports/data"), help="the measurements, every side state")
    gate.set_defaults(run=_command_kit_gate)

    commands.add_parser("admission", help="the arc classes an added corner may write")
    commands.add_parser("mismatch", help="explicit mismatch shifts against ngspice's own draws (its own options)")

    given = sys.argv[1:] if argv is None else list(argv)
    if given[:1] == ["convention-study"]:
        from . import study
        return study.main(given[1:])
    if given[:1] == ["admission"]:
        return admission.main(given[1:])
    if given[:1] == ["mismatch"]:
        from .variation import compare
        return compare.main(given[1:])
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (admission.AdmissionError, kitgate.GateError, kit.KitError, writer.WriterError, pending.PendingError,
            netlists.NetlistError, CellError, ArcError, BenchError,
            CacheError, SpiceError, characterise_module.CharacteriseError) as error:
        message = error.args[0] if isinstance(error, KeyError) and error.args else error
        print(f"strecov: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
