from dataclasses import dataclass, replace

from .. import characterise, kit
from ..arcs import Point
from ..cells import cell as find_cell

CRITERION = "pushout"


@dataclass(frozen=True)
class MismatchPoint:
    """one recovery value of one cell and corner, under the pushout criterion"""

    cell: str
    corner: str
    pin: str
    related_slew: float  # s
    constrained_slew: float  # s
    netlist: str = "extracted"
    netlist_folder: str = ""

    @property
    def job(self):
        cell = find_cell(self.cell)
        return characterise.Job(
            cell=cell.name, corner=self.corner, netlist=self.netlist, kind="recovery", pin=self.pin, level=0,
            index_1=(self.related_slew,), index_2=(self.constrained_slew,),
            conventions=characterise.conventions(self.corner, cell.name), criteria=(CRITERION,),
            netlist_folder=self.netlist_folder)

    @property
    def bench(self):
        return characterise.bench_of(self.job)

    @property
    def arc(self):
        return characterise.arc_of(self.job)

    @property
    def slews(self):
        return Point(self.related_slew, self.constrained_slew)

    def describe(self):
        cell = find_cell(self.cell)
        return (f"{cell.short} {self.arc.timing_type} of {self.pin} against {cell.clock}, {CRITERION}, "
                f"{cell.clock} {self.related_slew * 1e9:g} ns, {self.pin} {self.constrained_slew * 1e9:g} ns, "
                f"{self.corner}, {self.netlist} netlist")


def middle_point(cell_name, corner_name, pin, netlist_folder=""):
    """the middle point of the kit's recovery grid for the corner (its nearest shipped library's)"""
    cell = find_cell(cell_name)
    corner = kit.corner(corner_name)
    first, second = kit.constraint_index(corner, cell.name, pin, cell.constraint_type("recovery"),
                                         "rise_constraint", cell.clock)
    return MismatchPoint(cell.name, corner.name, pin, first[len(first) // 2] * 1e-9,
                         second[len(second) // 2] * 1e-9, netlist_folder=netlist_folder)


def search(point, simulate):
    """the pushout recovery of one sample: its own reference run, then the bisection"""
    arc, slews, rules = point.arc, point.slews, point.job.conventions
    reference = arc.reference(simulate, slews)
    return characterise.search(arc, slews, simulate, CRITERION, reference, rules)


def with_shifts(simulate, shifts, model_shifts):
    """a simulate that runs every trial with one sample's shifts"""
    return lambda run: simulate(replace(run, shifts=tuple(shifts), model_shifts=tuple(model_shifts)))
