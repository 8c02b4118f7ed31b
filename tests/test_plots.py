import math

import pytest

from intime7.measure.search import Probe, search_point
from intime7.views.plots import plot_table

INDEX_1 = [5.0, 20.0]
INDEX_2 = [5.0, 40.0]


def flop(setup, timing_edge=True):
    def run(offset):
        captured = offset >= setup
        delay = 20.0 + 30.0 * math.exp(-(offset - setup) / 2.0) if captured and timing_edge else None
        return Probe(offset, captured, delay)
    return run


def table(timing_edge=True):
    # the active start's boundary lies half a picosecond later
    results = {}
    for i, first in enumerate(INDEX_1):
        for j, second in enumerate(INDEX_2):
            boundary = 10.0 + 0.2 * first - 0.1 * second
            results[(i, j)] = {start: search_point(flop(boundary + shift, timing_edge), first + second, timing_edge=timing_edge)
                               for start, shift in (("settled", 0.0), ("active", 0.5))}
    return results


def test_plot_writes_png(tmp_path):
    path = tmp_path / "setup_rising.png"
    plot_table(path, "DFFHQNx1 D setup_rising", INDEX_1, INDEX_2, table())
    data = path.read_bytes()
    assert data.startswith(b"\x89PNG")
    assert len(data) > 1000


def test_plot_without_timing_edge(tmp_path):
    path = tmp_path / "hold.png"
    plot_table(path, "no change table", INDEX_1, INDEX_2, table(timing_edge=False))
    assert path.read_bytes().startswith(b"\x89PNG")


def test_plot_missing_point(tmp_path):
    results = table()
    del results[(1, 0)]
    with pytest.raises(ValueError, match=r"no result for point \(1, 0\)"):
        plot_table(tmp_path / "missing.png", "setup_rising", INDEX_1, INDEX_2, results)
    assert not (tmp_path / "missing.png").exists()


def test_plot_garbled_point(tmp_path):
    results = table()
    results[(0, 1)] = {"settled": results[(0, 1)]["settled"].to_dict(), "active": results[(0, 1)]["active"]}
    with pytest.raises(TypeError, match="not a PointResult"):
        plot_table(tmp_path / "garbled.png", "setup_rising", INDEX_1, INDEX_2, results)
    results[(0, 1)] = {"settled": results[(0, 0)]["settled"], "warm": results[(0, 0)]["active"]}
    with pytest.raises(TypeError, match="not a PointResult"):
        plot_table(tmp_path / "garbled.png", "setup_rising", INDEX_1, INDEX_2, results)


def widths():
    return {(i, 0): {start: search_point(flop(30.0 + 0.2 * first + shift), first, least=1.0)
                     for start, shift in (("settled", 0.0), ("active", -0.3))} for i, first in enumerate(INDEX_1)}


def test_one_axis_plot_writes_png(tmp_path):
    path = tmp_path / "pulse.png"
    plot_table(path, "DFFHQNx1 high pulse of CLK", INDEX_1, None, widths(), axis="width")
    assert path.read_bytes().startswith(b"\x89PNG")


@pytest.mark.parametrize("change, message", [
    (lambda results: results.pop((1, 0)), r"no result for point \(1, 0\)"),
    (lambda results: results.__setitem__((0, 1), results[(0, 0)]), r"outside its 2 by 1 table"),
])
def test_one_axis_plot_with_a_missing_or_extra_point_fails(tmp_path, change, message):
    results = widths()
    change(results)
    with pytest.raises(ValueError, match=message):
        plot_table(tmp_path / "pulse.png", "high pulse", INDEX_1, None, results, axis="width")
    assert not (tmp_path / "pulse.png").exists()
