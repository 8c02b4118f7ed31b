import pytest

from intime7.validate.pushout import PushoutCheckError, judge, sweep_limit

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
