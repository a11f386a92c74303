import argparse
import json
import subprocess
import sys
from pathlib import Path

from . import kit, kitgate
from .cells import cell as find_cell

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff/pending"
GOAL = 25.0

# the wiring study (strecov wiring-study), quoted by the plain row in this order
STUDY_CELLS = ("dfrtp_1", "dlrtn_1")
STUDY_CLASSES = {"recovery": "recovery", "removal": "removal", "clock_pulse": "clock pulse",
                 "async_pulse": "asynchronous pulse"}
STUDY_NETLISTS = ("plain", "unwired", "extracted")


def configuration(corner, lib_root):
    libraries = sorted((lib_root / "plain" / corner).glob("*.lib"))
    if not libraries:
        raise SystemExit(f"plain acceptance: no plain Liberty under {lib_root / 'plain' / corner}")
    cells = [f"sky130_fd_sc_hd__{path.stem}" for path in libraries]
    paths = ", ".join(f'"{path.relative_to(ROOT)}"' for path in libraries)
    names = ", ".join(f'"{cell}"' for cell in cells)
    return f'''include = "signoff/strecov_plain.limits.toml"

[[corner]]
name = "{corner}"
vdd = {kit.corner(corner).voltage:g}
temp = {kit.corner(corner).temperature:g}
lib = [{paths}]

[library]
cells = [{names}]

[models]
differs = {{ pulse = "full-swing convention of the kit, as in signoff/strecov.toml" }}
'''


def pending_row(corner):
    key = f"strecov_plain:liberty:{corner}/present"
    if not PENDING.is_file():
        return None
    for line in PENDING.read_text().splitlines():
        if line.split(maxsplit=1)[:1] == [key]:
            return line
    return None


def study_figures(corner, data_root, cells=STUDY_CELLS):
    """cell -> arc class -> pushout medians at the kit's points of the plain, unwired and extracted netlists"""
    found = {}
    for name in cells:
        cell_name = find_cell(name).name
        try:
            by_netlist = [kitgate.measured(corner, cell_name, data_root, netlist=netlist)
                          for netlist in STUDY_NETLISTS]
        except kitgate.GateError as error:
            raise SystemExit(f"plain acceptance: the wiring study of {name} cannot be read: {error}") from None
        if set(by_netlist[1]) != set(STUDY_CLASSES):
            raise SystemExit(f"plain acceptance: the wiring study of {name} holds the classes "
                             f"{sorted(by_netlist[1])}, not {sorted(STUDY_CLASSES)}")
        found[name] = {}
        for arc_class in STUDY_CLASSES:
            medians = []
            for netlist, figures in zip(STUDY_NETLISTS, by_netlist):
                if arc_class not in figures or figures[arc_class].median is None:
                    raise SystemExit(f"plain acceptance: {name} has no judged {arc_class} point on the "
                                     f"{netlist} netlist")
                medians.append(figures[arc_class].median)
            found[name][arc_class] = tuple(medians)
    return found


def study_phrase(figures):
    """the medians as the plain row quotes them, plain, unwired and extracted for each class"""
    return "; ".join(
        f"{name} " + ", ".join(f"{STUDY_CLASSES[arc_class]} {plain:.1f}, {unwired:.1f} and {extracted:.1f}%"
                               for arc_class, (plain, unwired, extracted) in classes.items())
        for name, classes in figures.items())


def row_misses(row, figure, figures):
    """the quotes of the measured figures that the plain row lacks"""
    wanted = (f"constraints median {figure:.1f}%", study_phrase(figures))
    return [quote for quote in wanted if quote not in row]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m strecov.plain")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--data", default="reports/data", help="the measurements of the wiring study")
    arguments = parser.parse_args(argv)
    corner = arguments.corner
    folder = ROOT / "build/plain"
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "strecov_plain.toml"
    config.write_text(configuration(corner, (ROOT / arguments.lib).resolve()))

    done = subprocess.run(["signoff", "run", str(config.relative_to(ROOT))], cwd=ROOT,
                          capture_output=True, text=True)
    last = (done.stdout.strip().splitlines() or ["(nothing)"])[-1]
    report = ROOT / "build/signoff/strecov_plain/report.json"
    if not report.is_file():
        print(done.stdout[-3000:] + done.stderr[-3000:], file=sys.stderr)
        raise SystemExit("plain acceptance: signoff wrote no report.json")
    figures = json.loads(report.read_text()).get("figures", {})
    name = f"kit_median_error_{corner}_constraints_pct"
    if name not in figures:
        raise SystemExit(f"plain acceptance: signoff reports no {name} ({last})")
    figure = figures[name]
    (folder / "figure.json").write_text(json.dumps(
        {"corner": corner, "figure": name, "value": figure, "goal": GOAL, "verdict": last,
         "command": "make plain-acceptance"}, indent=1) + "\n")
    print(f"plain acceptance at {corner}: constraints median {figure:.1f}% against the kit "
          f"(goal at most {GOAL:g}%); signoff: {last}")

    # the list of unmet figures must agree with the figure just measured
    row = pending_row(corner)
    if figure <= GOAL and row:
        raise SystemExit("plain acceptance: the plain run now meets its goal; add "
                         "signoff/strecov_plain.toml and take its row off signoff/pending")
    if figure > GOAL and not row:
        raise SystemExit(f"plain acceptance: the plain run misses its goal and signoff/pending has no row "
                         f"strecov_plain:liberty:{corner}/present")
    study = study_figures(corner, (ROOT / arguments.data).resolve())
    print(f"wiring study, pushout medians at the kit's points (plain, unwired, extracted): {study_phrase(study)}")
    if row:
        misses = row_misses(row, figure, study)
        if misses:
            raise SystemExit(f"plain acceptance: the row strecov_plain:liberty:{corner}/present of "
                             "signoff/pending does not quote the figures just measured:\n  " + "\n  ".join(misses))
    return 0


if __name__ == "__main__":
    sys.exit(main())
