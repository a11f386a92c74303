import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .cells import CELLS  # noqa: E402
from .characterise import data_path  # noqa: E402
from .kitgate import GateError, signed_errors  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CLASSES = ("recovery", "removal", "clock_pulse", "async_pulse")
LIMIT = 100.0


def errors_by_class(corner, data_root, netlist="extracted", cells=None):
    """signed errors against the kit per class, at the kit's own points and states, from reports/data

    Pulse points floored on both sides are left out, as in the kit gate.
    """
    found = {name: [] for name in CLASSES}
    for cell in cells or CELLS.values():
        path = data_path(corner, cell.name, netlist, data_root)
        if not path.is_file():
            raise GateError(f"{path} is missing")
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
        for name, error in signed_errors(rows, corner, cell.name):
            if name in found and error is not None:
                found[name].append(error)
    if not any(found.values()):
        raise GateError(f"reports/data holds no constraint of {netlist} netlists at {corner}")
    return found


def draw(sources, out_path, corner):
    """one row of histograms per netlist, one column per arc class"""
    figure, axes = plt.subplots(len(sources), len(CLASSES), figsize=(12, 2.6 * len(sources)),
                                squeeze=False)
    for row, (label, found) in enumerate(sources):
        for column, name in enumerate(CLASSES):
            axis = axes[row][column]
            values = found[name]
            # near-zero kit entries give errors of hundreds of percent; they land in the end bins
            clipped = [min(max(value, -LIMIT), LIMIT) for value in values]
            outside = sum(abs(value) > LIMIT for value in values)
            if values:
                axis.hist(clipped, bins=40, range=(-LIMIT, LIMIT), color="tab:blue" if row == 0 else "tab:orange")
            title = f"{label}: {name.replace('_', ' ')} ({len(values)}"
            axis.set_title(title + (f", {outside} beyond {LIMIT:g}%)" if outside else ")"), fontsize=9)
            axis.set_xlabel("error against the kit (%)", fontsize=8)
            axis.tick_params(labelsize=7)
    figure.suptitle(f"Constraint error against the kit at its own points, {corner}, from reports/data "
                    "(strecov/histograms.py)", fontsize=9)
    figure.tight_layout()
    out_path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out_path, dpi=72, metadata={"Software": "strecov/histograms.py"})
    plt.close(figure)
    return out_path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m strecov.histograms")
    parser.add_argument("--corner", required=True)
    arguments = parser.parse_args(argv)
    corner = arguments.corner
    data_root = ROOT / "reports/data"
    try:
        sources = [("extracted", errors_by_class(corner, data_root))]
        # the plain netlists are characterised at tt only
        if all(data_path(corner, cell.name, "plain", data_root).is_file() for cell in CELLS.values()):
            sources.append(("plain", errors_by_class(corner, data_root, "plain")))
        path = draw(sources, ROOT / "reports/histograms" / f"{corner}.png", corner)
    except GateError as error:
        print(f"histograms: {error}", file=sys.stderr)
        return 2
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
