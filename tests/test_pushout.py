import pytest

from intime7.validate.pushout import PushoutCheckError, judge, judge_starts, start_limit, sweep_limit

BOUND = 55.0


def sweep(limit, offsets):
    return [(offset, (True, 50.0 if offset >= limit else 60.0)) for offset in offsets]


def test_limit_is_lowest_pass_in_either_order():
    offsets = [round(9.0 + 0.1 * k, 3) for k in range(21)]
    assert sweep_limit(sweep(10.0, offsets), BOUND) == pytest.approx(10.0)
    assert sweep_limit(sweep(10.0, offsets[::-1]), BOUND) == pytest.approx(10.0)


def test_uncaptured_probe_fails_even_with_short_delay():
    points = [(9.0, (False, 10.0)), (9.1, (True, 50.0))]
    assert sweep_limit(points, BOUND) == pytest.approx(9.1)


def test_probe_with_no_delay_fails():
    points = [(9.0, (True, None)), (9.1, (True, 50.0))]
    assert sweep_limit(points, BOUND) == pytest.approx(9.1)


def test_delay_on_the_bound_passes():
    points = [(9.0, (True, 55.01)), (9.1, (True, 55.0))]
    assert sweep_limit(points, BOUND) == pytest.approx(9.1)


def test_sweep_with_no_pass_fails():
    with pytest.raises(PushoutCheckError, match="no sweep offset"):
        sweep_limit(sweep(100.0, [9.0, 9.1]), BOUND)


def test_sweep_with_no_fail_fails():
    with pytest.raises(PushoutCheckError, match="every sweep offset"):
        sweep_limit(sweep(0.0, [9.0, 9.1]), BOUND)


def test_non_monotonic_sweep_fails():
    points = [(9.0, (True, 50.0)), (9.1, (True, 60.0)), (9.2, (True, 50.0))]
    with pytest.raises(PushoutCheckError, match="above a pass"):
        sweep_limit(points, BOUND)


def test_judge_tolerance_edges():
    assert judge(10.12, 10.0, 10.0) == []
    assert judge(10.0, 9.88, 10.0) == []
    assert judge(10.13, 10.0, 10.0) == ["search gives 10.130 ps, the sweep 10.000 ps"]
    assert judge(10.0, 9.87, 10.0) == ["committed table gives 9.870 ps, the sweep 10.000 ps"]
    assert judge(None, 10.0, 10.0) == ["search gives no pushout value"]


# two starts

LOWEST = 9.0


@pytest.mark.parametrize("limits, searched, committed", [
    ({"settled": 10.0, "active": 9.6}, {"settled": 10.05, "active": 9.55}, 10.0),
    ({"settled": 9.6, "active": 10.0}, {"settled": 9.55, "active": 10.05}, 10.0),
    ({"settled": 10.0, "active": None}, {"settled": 10.0, "active": 8.5}, 10.0),
])
def test_both_starts_pass_in_either_order(limits, searched, committed):
    assert judge_starts(searched, committed, limits, LOWEST) == []


def test_table_below_the_larger_limit_fails():
    faults = judge_starts({"settled": 10.0, "active": 9.6}, 9.6, {"settled": 10.0, "active": 9.6}, LOWEST)
    assert faults == ["committed table gives 9.600 ps, the larger sweep limit 10.000 ps"]


@pytest.mark.parametrize("value, faulted", [(10.119, False), (10.121, True), (9.879, True)])
def test_search_just_either_side_of_its_own_sweep(value, faulted):
    faults = judge_starts({"settled": value, "active": 9.6}, 10.0, {"settled": 10.0, "active": 9.6}, LOWEST)
    assert bool(faults) == faulted


def test_search_above_a_sweep_that_passes_everywhere_fails():
    faults = judge_starts({"settled": 10.0, "active": 9.2}, 10.0, {"settled": 10.0, "active": None}, LOWEST)
    assert faults == ["active search gives 9.200 ps where every swept offset from 9.000 ps passes"]


@pytest.mark.parametrize("searched, limits, message", [
    ({"settled": 10.0}, {"settled": 10.0, "active": 9.6}, "the search gives starts"),
    ({"settled": None, "active": 9.6}, {"settled": 10.0, "active": 9.6}, "settled search gives no pushout value"),
    ({"settled": 8.5, "active": 8.5}, {"settled": None, "active": None}, "every swept offset of every start passes"),
])
def test_missing_or_garbled_start_fails(searched, limits, message):
    faults = judge_starts(searched, 10.0, limits, LOWEST)
    assert any(message in fault for fault in faults), faults


def test_start_limit_is_none_only_when_every_offset_passes():
    offsets = [round(9.0 + 0.1 * k, 3) for k in range(21)]
    assert start_limit(sweep(0.0, offsets), BOUND) is None
    assert start_limit(sweep(10.0, offsets), BOUND) == pytest.approx(10.0)
    with pytest.raises(PushoutCheckError, match="no sweep offset"):
        start_limit(sweep(100.0, offsets), BOUND)
