import bisect
import math
import numbers

from intime7.tables import Table, Vector


def check_index(index, axis):
    if len(index) < 2:
        raise ValueError(f"{axis} has {len(index)} values, interpolation needs at least two")
    for value in index:
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"{axis} holds {value}")
    for lower, upper in zip(index, index[1:]):
        if not lower < upper:
            raise ValueError(f"{axis} is not strictly increasing at {lower}, {upper}")


def locate(index, x, axis="index"):
    check_index(index, axis)
    if isinstance(x, bool) or not isinstance(x, numbers.Real) or not math.isfinite(x):
        raise ValueError(f"{axis} point {x} is not a number")
    if x < index[0] or x > index[-1]:
        raise ValueError(f"{axis} point {x} lies outside {index[0]} to {index[-1]}, and tables are never extrapolated")

    # the last grid value belongs to the last interval
    return min(bisect.bisect_right(index, x) - 1, len(index) - 2)


def bilinear(table, x1, x2):
    if not isinstance(table, Table):
        raise ValueError(f"{table!r} is not a Table")
    rows, columns = len(table.index_1), len(table.index_2)
    if len(table.values) != rows:
        raise ValueError(f"table has {len(table.values)} rows for {rows} index_1 values")
    for number, row in enumerate(table.values):
        if len(row) != columns:
            raise ValueError(f"table row {number} has {len(row)} values for {columns} index_2 values")
        for value in row:
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise ValueError(f"table row {number} holds {value}")

    i = locate(table.index_1, x1, "index_1")
    j = locate(table.index_2, x2, "index_2")

    low_low, low_high = table.values[i][j], table.values[i][j + 1]
    high_low, high_high = table.values[i + 1][j], table.values[i + 1][j + 1]

    t = (x1 - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i])
    u = (x2 - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j])
    return (1 - t) * (1 - u) * low_low + (1 - t) * u * low_high + t * (1 - u) * high_low + t * u * high_high


def linear(table, x):
    if not isinstance(table, Vector):
        raise ValueError(f"{table!r} is not a one-axis table")
    if len(table.values) != len(table.index_1):
        raise ValueError(f"table has {len(table.values)} values for {len(table.index_1)} index_1 values")
    for value in table.values:
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"table holds {value}")

    i = locate(table.index_1, x, "index_1")
    t = (x - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i])
    return (1 - t) * table.values[i] + t * table.values[i + 1]
