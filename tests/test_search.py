import pytest

from conftest import in_fresh_processes
from strecov import crossing
from strecov.bisection import RESOLUTION
from strecov.cache import NoCache

pytestmark = pytest.mark.spice


def _search(point, previous, folder):
    return crossing.seeded_search(point, previous, folder, NoCache())


def test_one_point_gives_one_value_from_the_seeds_of_both_grids(tmp_path):
    # plain dfrtp_4 recovery at (0.19375, 1.0) ns, whose pushout value moved by 2.9 ps between two grids
    point = crossing.POINTS[0]
    assert (point.cell, point.netlist, point.related, point.constrained) == ("dfrtp_4", "plain", 0.19375, 1.0)
    former, latter = in_fresh_processes([(_search, (point, seed, tmp_path / f"w{number}"))
                                         for number, (_, seed) in enumerate(point.seeds)])
    # every trial lies on the lattice, so both searches end on the very same point
    for criterion in ("pass_fail", "pushout"):
        assert former[criterion][0] == latter[criterion][0]
        assert abs(former[criterion][0] / RESOLUTION - round(former[criterion][0] / RESOLUTION)) < 1e-6
