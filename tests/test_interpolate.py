import math

import pytest

from intime7.tables import Table, Vector
from intime7.validate.interpolate import bilinear, linear, locate

SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 40.0, 80.0]


def surface(x1, x2):
    return 100 * x1 + x2 + x1 * x2 + x1 ** 2


def grid():
    return Table(list(SLEWS), list(LOADS), [[surface(x1, x2) for x2 in LOADS] for x1 in SLEWS])


def by_hand(table, i, j, t, u):
    values = table.values
    return (
        (1 - t) * (1 - u) * values[i][j]
        + (1 - t) * u * values[i][j + 1]
        + t * (1 - u) * values[i + 1][j]
        + t * u * values[i + 1][j + 1]
    )


def test_corners_differ_and_surface_is_not_a_plane():
    table = grid()
    corners = [table.values[0][0], table.values[0][-1], table.values[-1][0], table.values[-1][-1]]
    assert len(set(corners)) == 4

    # a plane through three corners misses the fourth
    plane = corners[1] + corners[2] - corners[0]
    assert plane != corners[3]


def test_off_grid_in_both_axes():
    # t = 0.25 and u = 0.75 in the first cell, whose corners are 121, 141, 234 and 264
    assert bilinear(grid(), 1.25, 17.5) == pytest.approx(166.125, abs=1e-12)


def test_axes_are_not_swapped():
    table = grid()
    assert bilinear(table, 1.25, 17.5) != pytest.approx(by_hand(table, 0, 0, 0.75, 0.25))


def test_last_interval_of_both_axes():
    table = grid()
    expected = by_hand(table, 1, 2, 0.5, 0.75)
    assert bilinear(table, 3.0, 70.0) == pytest.approx(expected, abs=1e-12)
    assert expected != pytest.approx(surface(3.0, 70.0))


def test_every_grid_point_exactly():
    table = grid()
    for i, x1 in enumerate(SLEWS):
        for j, x2 in enumerate(LOADS):
            assert bilinear(table, x1, x2) == table.values[i][j]


def test_last_grid_value_exactly():
    table = grid()
    assert bilinear(table, 4.0, 80.0) == table.values[2][3]
    assert bilinear(table, 4.0, 15.0) == pytest.approx((table.values[2][0] + table.values[2][1]) / 2)
    assert bilinear(table, 1.5, 80.0) == pytest.approx((table.values[0][3] + table.values[1][3]) / 2)


def test_non_uniform_indices():
    # 30 is halfway between 20 and 40, though not halfway along the index list
    table = grid()
    expected = by_hand(table, 1, 1, 0.5, 0.5)
    assert bilinear(table, 3.0, 30.0) == pytest.approx(expected, abs=1e-12)


def test_locate_intervals():
    assert locate(LOADS, 10.0) == 0
    assert locate(LOADS, 19.999) == 0
    assert locate(LOADS, 20.0) == 1
    assert locate(LOADS, 79.0) == 2
    assert locate(LOADS, 80.0) == 2


@pytest.mark.parametrize("x1, x2", [(4.0, 80.0), (1.0, 10.0), (4.0 - 1e-9, 80.0 - 1e-9), (1.0 + 1e-9, 10.0 + 1e-9)])
def test_just_inside_the_range(x1, x2):
    assert math.isfinite(bilinear(grid(), x1, x2))


@pytest.mark.parametrize("x1, x2", [(4.0 + 1e-9, 20.0), (1.0 - 1e-9, 20.0), (2.0, 80.0 + 1e-9), (2.0, 10.0 - 1e-9), (0.0, 0.0)])
def test_outside_the_range_fails(x1, x2):
    with pytest.raises(ValueError, match="outside"):
        bilinear(grid(), x1, x2)


@pytest.mark.parametrize("x1, x2", [(None, 20.0), (2.0, None), (math.nan, 20.0), (2.0, math.inf), ("2", 20.0)])
def test_missing_or_garbled_point_fails(x1, x2):
    with pytest.raises(ValueError):
        bilinear(grid(), x1, x2)


def test_row_of_wrong_length_fails():
    with pytest.raises(ValueError):
        Table(list(SLEWS), list(LOADS), [[1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0], [1.0, 2.0, 3.0, 4.0]])

    table = grid()
    table.values[1] = table.values[1][:3]
    with pytest.raises(ValueError, match="row 1"):
        bilinear(table, 1.5, 15.0)


def test_missing_row_fails():
    table = grid()
    del table.values[2]
    with pytest.raises(ValueError, match="rows"):
        bilinear(table, 1.5, 15.0)


def test_missing_table_fails():
    with pytest.raises(ValueError):
        bilinear(None, 1.5, 15.0)


def test_garbled_index_fails():
    table = grid()
    table.index_2 = [10.0, 20.0, 20.0, 80.0]
    with pytest.raises(ValueError, match="strictly increasing"):
        bilinear(table, 1.5, 15.0)

    table = grid()
    table.index_1 = [1.0, 4.0, 2.0]
    with pytest.raises(ValueError, match="strictly increasing"):
        bilinear(table, 1.5, 15.0)

    with pytest.raises(ValueError, match="at least two"):
        locate([5.0], 5.0)


@pytest.mark.parametrize("garbage", [math.nan, math.inf, None, "12.5"])
def test_value_that_is_not_a_number_fails(garbage):
    table = grid()
    table.values[0][1] = garbage
    with pytest.raises(ValueError, match="row 0 holds"):
        bilinear(table, 1.5, 15.0)

    # a broken value far from the point still rejects the table
    with pytest.raises(ValueError, match="row 0 holds"):
        bilinear(table, 3.0, 70.0)


# one-axis tables: 5, 10 and 20 ps hold 30, 31 and 37 ps, so each interval has its own slope
def widths():
    return Vector([5.0, 10.0, 20.0], [30.0, 31.0, 37.0])


@pytest.mark.parametrize("x, expected", [(7.5, 30.5), (12.5, 32.5), (17.5, 35.5), (5.0, 30.0), (10.0, 31.0), (20.0, 37.0)])
def test_linear_off_grid_and_in_the_last_interval(x, expected):
    assert linear(widths(), x) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("x", [4.999, 20.001, math.nan, None, True])
def test_linear_outside_or_garbled_point_fails(x):
    with pytest.raises(ValueError):
        linear(widths(), x)


@pytest.mark.parametrize("table", [
    Table([1.0, 2.0], [1.0, 2.0], [[1.0, 2.0], [3.0, 4.0]]),
    Vector([5.0, 10.0], [30.0, math.inf]),
    Vector([10.0, 5.0], [30.0, 31.0]),
])
def test_linear_on_a_garbled_table_fails(table):
    with pytest.raises(ValueError):
        linear(table, 7.5)
