import json
import math

import pytest

from intime7.measure.search import (
    FAR_MARGIN,
    PointResult,
    Probe,
    SearchError,
    bracket,
    capture_search,
    neighbour_start,
    pushout_search,
    reference,
    search_point,
)

SETUP = 12.3
D0 = 20.0
RISE = 30.0
TAU = 2.0
SPAN = 0.1 * 2**24


class Flop:
    def __init__(self, setup=SETUP, d0=D0, rise=RISE, tau=TAU, hole=None, timing_edge=True):
        self.setup = setup
        self.d0 = d0
        self.rise = rise
        self.tau = tau
        self.hole = hole
        self.timing_edge = timing_edge
        self.offsets = []

    def __call__(self, offset):
        self.offsets.append(offset)
        captured = offset >= self.setup
        if self.hole and self.hole[0] <= offset < self.hole[1]:
            captured = False
        delay = None
        if captured and self.timing_edge:
            delay = self.d0 + self.rise * math.exp(-(offset - self.setup) / self.tau)
        return Probe(offset, captured, delay, f"run{len(self.offsets)}")

    def pushout_limit(self, reference_delay, p=0.10):
        return self.setup + self.tau * math.log(self.rise / ((1 + p) * reference_delay - self.d0))


class Step:
    def __init__(self, edge, setup=-1.0, slow=30.0, fast=20.0):
        self.edge = edge
        self.setup = setup
        self.slow = slow
        self.fast = fast
        self.offsets = []

    def __call__(self, offset):
        self.offsets.append(offset)
        if offset < self.setup:
            return Probe(offset, False, None)
        return Probe(offset, True, self.fast if offset >= self.edge else self.slow)


class Settling:
    def __init__(self, slew_sum, moves):
        self.base = slew_sum + 100.0
        self.moves = moves

    def __call__(self, offset):
        return Probe(offset, True, 20.0 + self.moves(round(math.log2(offset / self.base))))


# search on the flop model

@pytest.mark.parametrize("start", [None, 11.0, 16.0, 3.0])
def test_point_limits(start):
    flop = Flop()
    result = search_point(flop, slew_sum=40.0, start=start)

    assert SETUP <= result.capture <= SETUP + 0.1
    limit = flop.pushout_limit(result.reference_delay)
    assert limit <= result.pushout <= limit + 0.1
    assert len(set(round(offset, 6) for offset in flop.offsets)) == len(flop.offsets)
    assert sum(result.runs.values()) == len(flop.offsets) == len(result.probes)
    assert all(result.runs[stage] > 0 for stage in ("reference", "capture", "pushout"))


def test_point_takes_pushout_from_neighbour():
    flop = Flop(tau=5.0)
    result = search_point(flop, slew_sum=40.0, start=11.0, neighbour_pushout=26.0)

    limit = flop.pushout_limit(result.reference_delay)
    assert limit > result.capture + 8.0
    assert limit <= result.pushout <= limit + 0.1
    assert [item.probe.offset for item in result.probes if item.stage == "pushout"][0] == 26.0


def test_point_without_timing_edge():
    flop = Flop(timing_edge=False)
    result = search_point(flop, slew_sum=40.0, timing_edge=False, start=10.0)

    assert SETUP <= result.capture <= SETUP + 0.1
    assert result.pushout is None
    assert result.reference_delay is None
    assert result.far_offset == 140.0
    assert result.runs["reference"] == 1
    assert result.runs["pushout"] == 0


def test_first_point_never_bisects_pushout_from_far_offset():
    flop = Flop()
    result = search_point(flop, slew_sum=40.0)
    pushout_offsets = [item.probe.offset for item in result.probes if item.stage == "pushout"]
    assert max(pushout_offsets) < result.far_offset


# reference

@pytest.mark.parametrize("start_moves, settled", [(3, True), (4, False)])
def test_reference_doublings(start_moves, settled):
    run = Settling(10.0, lambda doubling: max(0, start_moves - doubling))
    if settled:
        offset, delay, probes = reference(run, 10.0)
        assert offset == 110.0 * 2**4
        assert delay == 20.0
        assert len(probes) == 5
    else:
        with pytest.raises(SearchError, match="still moves"):
            reference(run, 10.0)


@pytest.mark.parametrize("move, settled", [(0.049, True), (0.051, False)])
def test_reference_settle_limit(move, settled):
    run = Settling(10.0, lambda doubling: -move * doubling)
    if settled:
        offset, delay, probes = reference(run, 10.0)
        assert offset == 220.0
        assert delay == pytest.approx(20.0 - move)
    else:
        with pytest.raises(SearchError, match="still moves"):
            reference(run, 10.0)


def test_reference_fails_capture():
    with pytest.raises(SearchError, match="does not capture"):
        reference(Flop(setup=500.0), 10.0)


def test_reference_fails_without_timing_edge():
    with pytest.raises(SearchError, match="does not capture"):
        reference(Flop(setup=200.0, timing_edge=False), 10.0, timing_edge=False)
    offset, delay, probes = reference(Flop(setup=100.0, timing_edge=False), 10.0, timing_edge=False)
    assert (offset, delay, len(probes)) == (110.0, None, 1)


def test_reference_without_delay():
    with pytest.raises(SearchError, match="no delay"):
        reference(lambda offset: Probe(offset, True, None), 10.0)


def test_reference_garbled_slew_sum():
    with pytest.raises(SearchError, match="slew sum"):
        reference(Flop(), float("nan"))


def test_run_returns_wrong_offset():
    with pytest.raises(SearchError, match="returned a probe for"):
        reference(lambda offset: Probe(offset + 1.0, True, 20.0), 10.0)


# capture search

@pytest.mark.parametrize("scale, closes", [(0.99, True), (1.01, False)])
def test_capture_bisection_limit(scale, closes):
    flop = Flop()
    far_offset = SPAN * scale - 50.0
    if closes:
        result, _ = capture_search(flop, None, 0.0, far_offset)
        assert SETUP <= result <= SETUP + 0.1
        assert len(flop.offsets) == 2 + 24
    else:
        with pytest.raises(SearchError, match="after 24 bisections"):
            capture_search(flop, None, 0.0, far_offset)
        assert len(flop.offsets) == 2 + 24


@pytest.mark.parametrize("setup, closes", [(128.0, True), (128.5, False), (-127.5, True), (-128.0, False)])
def test_capture_expansion_limit(setup, closes):
    flop = Flop(setup=setup)
    if closes:
        result, _ = capture_search(flop, 0.0, 0.0, 1000.0)
        assert setup <= result <= setup + 0.1
        assert len(flop.offsets) - 2 - 6 <= 24
    else:
        with pytest.raises(SearchError, match="no (passing|failing) capture offset"):
            capture_search(flop, 0.0, 0.0, 1000.0)
        assert len(flop.offsets) == 2 + 6


@pytest.mark.parametrize("setup, closes", [(-3199.0, True), (-3200.0, False)])
def test_first_point_expansion_limit(setup, closes):
    flop = Flop(setup=setup)
    if closes:
        result, _ = capture_search(flop, None, 0.0, 140.0)
        assert setup <= result <= setup + 0.1
    else:
        with pytest.raises(SearchError, match="no failing capture offset found down to -3200"):
            capture_search(flop, None, 0.0, 140.0)


def test_capture_bracket_never_closes():
    with pytest.raises(SearchError, match="no passing capture offset"):
        capture_search(lambda offset: Probe(offset, False, None), 0.0, 0.0, 140.0)
    with pytest.raises(SearchError, match="no failing capture offset"):
        capture_search(lambda offset: Probe(offset, True, 20.0), 0.0, 0.0, 140.0)


def test_capture_end_that_passes_becomes_passing_end():
    flop = Flop(setup=-5.0)
    result, probes = capture_search(flop, 0.0, 0.0, 140.0)
    assert -5.0 <= result <= -4.9
    assert flop.offsets[:4] == [-2.0, 2.0, -4.0, -8.0]


def test_capture_hole_is_not_monotonic():
    flop = Flop(setup=-10.0, hole=(1.9, 2.1))
    with pytest.raises(SearchError, match=r"capture is not monotonic: -2 ps passes .* but 2 ps fails"):
        capture_search(flop, 0.0, 0.0, 140.0)


def test_bracket_picks_greatest_failing_and_least_passing():
    probes = [Probe(-3.0, False, None), Probe(-1.0, False, None), Probe(2.0, True, 25.0), Probe(5.0, True, 21.0)]
    passes = lambda probe: probe.captured
    assert bracket(probes, passes) == (-1.0, 2.0)
    assert bracket(probes[::-1], passes) == (-1.0, 2.0)


# pushout search

def capture_set():
    return [
        Probe(-0.05, False, None),
        Probe(0.0, True, 30.0),
        Probe(0.5, True, 30.0),
        Probe(4.0, True, 20.0),
        Probe(6.0, True, 20.0),
    ]


@pytest.mark.parametrize("order", [1, -1])
def test_pushout_bracket_from_capture_probes(order):
    run = Step(edge=2.0)
    result, probes = pushout_search(run, capture_set()[::order], 0.0, 20.0, 0.10)
    assert run.offsets[0] == (0.5 + 4.0) / 2
    assert 2.0 <= result <= 2.1
    assert [probe.offset for probe in probes] == run.offsets


def test_pushout_equals_capture_when_capture_meets_bound():
    run = Step(edge=-1.0)
    probes = [Probe(-0.05, False, None), Probe(0.0, True, 21.9)]
    result, found = pushout_search(run, probes, 0.0, 20.0, 0.10)
    assert result == 0.0
    assert found == []
    assert run.offsets == []


def test_pushout_uses_neighbour():
    run = Step(edge=3.0)
    probes = [Probe(-0.05, False, None), Probe(0.0, True, 30.0), Probe(0.5, True, 30.0)]
    result, _ = pushout_search(run, probes, 0.0, 20.0, 0.10, neighbour=5.0)
    assert run.offsets[0] == 5.0
    assert 3.0 <= result <= 3.1


def test_pushout_neighbour_that_fails_falls_through():
    run = Step(edge=3.0)
    probes = [Probe(-0.05, False, None), Probe(0.0, True, 30.0), Probe(0.5, True, 30.0)]
    result, _ = pushout_search(run, probes, 0.0, 20.0, 0.10, neighbour=2.5)
    assert run.offsets[:4] == [2.5, 4.0, 3.25, 2.875]
    assert 3.0 <= result <= 3.1


@pytest.mark.parametrize("edge, found", [(63.9, True), (64.1, False)])
def test_pushout_step_limit(edge, found):
    run = Step(edge=edge)
    probes = [Probe(-0.05, False, None), Probe(0.0, True, 30.0)]
    if found:
        result, _ = pushout_search(run, probes, 0.0, 20.0, 0.10)
        assert run.offsets[:7] == [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0]
        assert edge <= result <= edge + 0.1
    else:
        with pytest.raises(SearchError, match="meets the pushout bound"):
            pushout_search(run, probes, 0.0, 20.0, 0.10)
        assert run.offsets == [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0]


@pytest.mark.parametrize("scale, closes", [(0.99, True), (1.01, False)])
def test_pushout_bisection_limit(scale, closes):
    run = Step(edge=1.0)
    probes = [Probe(-0.05, False, None), Probe(0.0, True, 30.0), Probe(SPAN * scale, True, 20.0)]
    if closes:
        result, _ = pushout_search(run, probes, 0.0, 20.0, 0.10)
        assert 1.0 <= result <= 1.1
        assert len(run.offsets) == 24
    else:
        with pytest.raises(SearchError, match="after 24 bisections"):
            pushout_search(run, probes, 0.0, 20.0, 0.10)
        assert len(run.offsets) == 24


def test_pushout_not_monotonic():
    probes = [Probe(-0.05, False, None), Probe(0.0, True, 30.0), Probe(1.0, True, 21.0), Probe(2.0, True, 23.0)]
    with pytest.raises(SearchError, match=r"pushout is not monotonic: 1 ps passes .* but 2 ps fails"):
        pushout_search(Step(edge=1.0), probes, 0.0, 20.0, 0.10)


def test_pushout_without_capture_probe():
    with pytest.raises(SearchError, match="no capturing probe"):
        pushout_search(Step(edge=1.0), [Probe(0.5, True, 30.0)], 0.0, 20.0, 0.10)


def test_pushout_captured_probe_without_delay():
    probes = [Probe(-0.05, False, None), Probe(0.0, True, None)]
    with pytest.raises(SearchError, match="has no delay"):
        pushout_search(Step(edge=1.0), probes, 0.0, 20.0, 0.10)


# table order

def test_neighbour_start_along_row():
    done = {(2, 0): 10.0, (2, 1): 13.0}
    assert neighbour_start(done, 2, 2) == 16.0
    assert neighbour_start({(2, 0): 10.0}, 2, 1) == 10.0


def test_neighbour_start_down_first_column():
    done = {(0, 0): 5.0, (1, 0): 4.0, (0, 6): 99.0}
    assert neighbour_start(done, 2, 0) == 3.0
    assert neighbour_start({(0, 0): 5.0}, 1, 0) == 5.0
    assert neighbour_start({}, 0, 0) is None


def test_neighbour_start_missing_and_garbled():
    with pytest.raises(SearchError, match="no result"):
        neighbour_start({(2, 0): 10.0}, 2, 2)
    with pytest.raises(SearchError, match="not a finite number"):
        neighbour_start({(2, 0): None, (2, 1): 13.0}, 2, 2)


# stored results

def test_result_round_trip():
    result = search_point(Flop(), slew_sum=40.0, start=11.0)
    stored = json.loads(json.dumps(result.to_dict()))
    assert PointResult.from_dict(stored) == result

    plain = search_point(Flop(timing_edge=False), slew_sum=40.0, timing_edge=False)
    assert PointResult.from_dict(json.loads(json.dumps(plain.to_dict()))) == plain


def test_stored_result_missing_key():
    stored = search_point(Flop(), slew_sum=40.0, start=11.0).to_dict()
    del stored["far_offset"]
    with pytest.raises(SearchError, match="missing"):
        PointResult.from_dict(stored)


def test_stored_result_garbled():
    stored = search_point(Flop(), slew_sum=40.0, start=11.0).to_dict()
    stored["capture"] = "12.3"
    with pytest.raises(SearchError, match="capture"):
        PointResult.from_dict(stored)

    stored = search_point(Flop(), slew_sum=40.0, start=11.0).to_dict()
    stored["probes"][0]["stage"] = "setup"
    with pytest.raises(SearchError, match="unknown stage"):
        PointResult.from_dict(stored)

    stored = search_point(Flop(), slew_sum=40.0, start=11.0).to_dict()
    del stored["probes"][1]["delay"]
    with pytest.raises(SearchError, match="missing"):
        PointResult.from_dict(stored)


# settled reference

def settled_run(flop, delay=None, captured=True):
    return lambda: Probe(math.inf, captured, flop.d0 if delay is None else delay, "settled")


def test_settled_reference_takes_one_run_and_no_doubling():
    flop = Flop()
    offset, delay, probes = reference(flop, 10.0, settled=settled_run(flop))
    assert (offset, delay) == (10.0 + FAR_MARGIN, flop.d0)
    assert flop.offsets == [] and len(probes) == 1


def test_settled_reference_is_kept_and_stored():
    flop = Flop()
    result = search_point(flop, slew_sum=40.0, start=11.0, settled=settled_run(flop, 47.5))
    assert result.reference_delay == 47.5
    assert [item.probe.offset for item in result.probes if item.stage == "reference"] == [math.inf]
    assert result.runs["reference"] == 1

    stored = result.to_dict()
    assert stored["probes"][0]["offset"] is None
    again = PointResult.from_dict(json.loads(json.dumps(stored)))
    assert again.probes[0].probe.offset == math.inf and again.pushout == result.pushout


def test_stored_capture_probe_without_offset_fails():
    flop = Flop()
    stored = search_point(flop, slew_sum=40.0, start=11.0, settled=settled_run(flop)).to_dict()
    stored["probes"][1]["offset"] = None
    with pytest.raises(SearchError, match="offset"):
        PointResult.from_dict(stored)


def test_settled_reference_that_fails_capture():
    with pytest.raises(SearchError, match="does not capture"):
        reference(Flop(), 10.0, settled=settled_run(Flop(), captured=False))


@pytest.mark.parametrize("probe", [Probe(500.0, True, 20.0), "not a probe"])
def test_settled_reference_at_a_finite_offset_fails(probe):
    with pytest.raises(SearchError, match="infinite offset"):
        reference(Flop(), 10.0, settled=lambda: probe)


# least offset, as a pulse width search uses it

# a pulse that captures at the least width cannot be bracketed from below
@pytest.mark.parametrize("width, fails", [(1.05, False), (1.0, True), (0.95, True)])
def test_least_width_must_fail_capture(width, fails):
    flop = Flop(setup=width)
    if fails:
        with pytest.raises(SearchError, match="no failing capture offset found down to 1 ps"):
            search_point(flop, slew_sum=5.0, settled=settled_run(flop), least=1.0)
    else:
        result = search_point(flop, slew_sum=5.0, settled=settled_run(flop), least=1.0)
        assert width <= result.capture <= width + 0.1
    assert min(flop.offsets) == 1.0


@pytest.mark.parametrize("start", [None, 1.5, 40.0, 33.0, -10.0])
def test_width_search_never_probes_below_the_least(start):
    flop = Flop(setup=35.9)
    result = search_point(flop, slew_sum=5.0, start=start, settled=settled_run(flop), least=1.0)
    assert min(flop.offsets) >= 1.0
    assert flop.setup <= result.capture <= flop.setup + 0.1
    assert result.pushout >= result.capture
    assert flop.pushout_limit(flop.d0) <= result.pushout <= flop.pushout_limit(flop.d0) + 0.1
