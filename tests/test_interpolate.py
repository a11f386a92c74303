import pytest

from strecov.interpolate import InterpolationError, bilinear, linear

# every corner differs, so a swapped axis or row shows
INDEX_1 = (0.01, 0.5, 1.5)
INDEX_2 = (0.02, 0.4, 1.2)
VALUES = ((0.10, 0.20, 0.50),
          (0.30, 0.45, 0.90),
          (0.70, 1.00, 1.80))


def test_grid_points_are_the_table():
    for row, first in enumerate(INDEX_1):
        for column, second in enumerate(INDEX_2):
            assert bilinear(INDEX_1, INDEX_2, VALUES, first, second) == pytest.approx(VALUES[row][column])


def test_between_points_by_hand():
    # first 1.0 is halfway from 0.5 to 1.5, second 0.8 halfway from 0.4 to 1.2:
    # the mean of 0.45, 0.90, 1.00 and 1.80 is 1.0375
    assert bilinear(INDEX_1, INDEX_2, VALUES, 1.0, 0.8) == pytest.approx(1.0375, abs=1e-12)


def test_off_grid_in_each_axis():
    # only the first axis off the grid: 0.25 of the way from 0.5 to 1.5 at second 0.02
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.75, 0.02) == pytest.approx(0.30 + 0.25 * 0.40)
    # only the second axis off the grid: 0.75 of the way from 0.02 to 0.4 at first 0.01
    second = 0.02 + 0.75 * 0.38
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.01, second) == pytest.approx(0.10 + 0.75 * 0.10)


def test_last_interval_of_both_axes():
    # first 1.25 is 0.75 of 0.5 to 1.5, second 1.0 is 0.75 of 0.4 to 1.2
    low = 0.45 + 0.75 * (0.90 - 0.45)
    high = 1.00 + 0.75 * (1.80 - 1.00)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 1.25, 1.0) == pytest.approx(low + 0.75 * (high - low))


def test_axes_are_not_exchangeable():
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.5, 0.02) != pytest.approx(
        bilinear(INDEX_1, INDEX_2, VALUES, 0.02, 0.5))


def test_one_dimension():
    assert linear(INDEX_1, (0.2, 0.8, 2.5), 1.25) == pytest.approx(0.8 + 0.75 * 1.7)
    assert linear(INDEX_1, (0.2, 0.8, 2.5), 0.01) == pytest.approx(0.2)


@pytest.mark.parametrize("first, second", [(0.009, 0.5), (1.51, 0.5), (0.5, 0.019), (0.5, 1.21)])
def test_outside_the_table_fails(first, second):
    with pytest.raises(InterpolationError, match="outside"):
        bilinear(INDEX_1, INDEX_2, VALUES, first, second)


def test_garbled_tables_fail():
    with pytest.raises(InterpolationError, match="shape"):
        bilinear(INDEX_1, INDEX_2, VALUES[:2], 0.5, 0.5)
    with pytest.raises(InterpolationError, match="rising"):
        bilinear((0.5, 0.01, 1.5), INDEX_2, VALUES, 0.5, 0.5)
    with pytest.raises(InterpolationError, match="one value per index"):
        linear(INDEX_1, (0.2, 0.8), 0.5)
