import math
from dataclasses import dataclass, field

WIDTH = 0.1
MAX_BISECTIONS = 24
MAX_EXPANSIONS = 6
MAX_DOUBLINGS = 4
SETTLE = 0.05
FAR_MARGIN = 100.0
FAIL_MARGIN = 50.0
START_SPAN = 2.0
PUSHOUT_STEPS = (1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0)
STAGES = ("reference", "capture", "pushout")
RESOLUTION = 6


class SearchError(Exception):
    pass


@dataclass
class Probe:
    offset: float
    captured: bool
    delay: float | None
    folder: str = ""


@dataclass
class StagedProbe:
    stage: str
    probe: Probe


@dataclass
class PointResult:
    capture: float
    pushout: float | None
    reference_delay: float | None
    far_offset: float
    p: float
    probes: list = field(default_factory=list)

    @property
    def runs(self):
        return {stage: sum(1 for item in self.probes if item.stage == stage) for stage in STAGES}

    def to_dict(self):
        return {
            "capture": self.capture,
            "pushout": self.pushout,
            "reference_delay": self.reference_delay,
            "far_offset": self.far_offset,
            "p": self.p,
            "probes": [
                {
                    "stage": item.stage,
                    "offset": item.probe.offset if math.isfinite(item.probe.offset) else None,
                    "captured": item.probe.captured,
                    "delay": item.probe.delay,
                    "folder": item.probe.folder,
                }
                for item in self.probes
            ],
        }

    @classmethod
    def from_dict(cls, data):
        _expect_keys(data, {"capture", "pushout", "reference_delay", "far_offset", "p", "probes"}, "point result")
        pushout = _stored_number(data, "pushout", optional=True)
        reference_delay = _stored_number(data, "reference_delay", optional=True)
        if (pushout is None) != (reference_delay is None):
            raise SearchError("stored point result has only one of pushout and reference_delay")
        if not isinstance(data["probes"], list):
            raise SearchError("stored point result has no probe list")

        probes = []
        for item in data["probes"]:
            _expect_keys(item, {"stage", "offset", "captured", "delay", "folder"}, "stored probe")
            if item["stage"] not in STAGES:
                raise SearchError(f"stored probe has unknown stage {item['stage']!r}")
            if not isinstance(item["captured"], bool) or not isinstance(item["folder"], str):
                raise SearchError(f"stored probe is garbled: {item!r}")
            # a settled reference has no offset
            settled = item["stage"] == "reference" and item["offset"] is None
            probe = Probe(
                math.inf if settled else _stored_number(item, "offset"),
                item["captured"],
                _stored_number(item, "delay", optional=True),
                item["folder"],
            )
            probes.append(StagedProbe(item["stage"], probe))

        return cls(
            capture=_stored_number(data, "capture"),
            pushout=pushout,
            reference_delay=reference_delay,
            far_offset=_stored_number(data, "far_offset"),
            p=_stored_number(data, "p"),
            probes=probes,
        )


def _expect_keys(data, keys, what):
    if not isinstance(data, dict):
        raise SearchError(f"{what} is not a mapping: {data!r}")
    missing = keys - data.keys()
    extra = data.keys() - keys
    if missing or extra:
        raise SearchError(f"{what} is garbled, missing {sorted(missing)}, unexpected {sorted(extra)}")


def _stored_number(data, key, optional=False):
    value = data[key]
    if value is None and optional:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SearchError(f"stored {key} is not a finite number: {value!r}")
    return float(value)


def _key(offset):
    return round(offset, RESOLUTION)


class _Prober:
    def __init__(self, run):
        self.run = run
        self.stage = "capture"
        self.seen = {}
        self.history = []

    def __call__(self, offset):
        key = _key(offset)
        if key in self.seen:
            return self.seen[key]

        probe = self.run(offset)
        if not isinstance(probe, Probe):
            raise SearchError(f"run at {offset:.6g} ps returned {probe!r}, not a Probe")
        if not isinstance(probe.offset, (int, float)) or _key(probe.offset) != key:
            raise SearchError(f"run at {offset:.6g} ps returned a probe for {probe.offset!r} ps ({probe.folder})")
        if not isinstance(probe.captured, bool):
            raise SearchError(f"probe at {offset:.6g} ps has captured={probe.captured!r} ({probe.folder})")
        if probe.delay is not None and not math.isfinite(probe.delay):
            raise SearchError(f"probe at {offset:.6g} ps has delay {probe.delay!r} ({probe.folder})")

        self.seen[key] = probe
        self.history.append(StagedProbe(self.stage, probe))
        return probe


def _prober(run):
    return run if isinstance(run, _Prober) else _Prober(run)


def _captured(probe):
    return probe.captured


def _pushout_criterion(bound):
    def passes(probe):
        if not probe.captured:
            return False
        if probe.delay is None:
            raise SearchError(f"captured probe at {probe.offset:.6g} ps has no delay ({probe.folder})")
        return probe.delay <= bound
    return passes


def bracket(probes, passes):
    failing = [probe.offset for probe in probes if not passes(probe)]
    passing = [probe.offset for probe in probes if passes(probe)]
    return (max(failing) if failing else None), (min(passing) if passing else None)


def _check_order(probes, passes, criterion):
    failing = [probe for probe in probes if not passes(probe)]
    passing = [probe for probe in probes if passes(probe)]
    if not failing or not passing:
        return
    low = min(passing, key=lambda probe: probe.offset)
    high = max(failing, key=lambda probe: probe.offset)
    if low.offset < high.offset:
        raise SearchError(
            f"{criterion} is not monotonic: {low.offset:.6g} ps passes ({low.folder}) "
            f"but {high.offset:.6g} ps fails ({high.folder})"
        )


class _History:
    def __init__(self, prober, passes, criterion, known=()):
        self.prober = prober
        self.passes = passes
        self.criterion = criterion
        self.probes = list(known)
        self.keys = {_key(probe.offset) for probe in self.probes}
        _check_order(self.probes, passes, criterion)

    def probe(self, offset):
        result = self.prober(offset)
        if _key(result.offset) not in self.keys:
            self.keys.add(_key(result.offset))
            self.probes.append(result)
        _check_order(self.probes, self.passes, self.criterion)
        return result

    def bracket(self):
        return bracket(self.probes, self.passes)

    def bisect(self):
        failing, passing = self.bracket()
        count = 0

        # a little slack so that rounding does not cost a probe on a bracket of exactly WIDTH
        while passing - failing > WIDTH + 1e-9:
            if count == MAX_BISECTIONS:
                raise SearchError(
                    f"{self.criterion} bracket {failing:.6g} to {passing:.6g} ps is still wider than "
                    f"{WIDTH} ps after {MAX_BISECTIONS} bisections"
                )
            self.probe((failing + passing) / 2)
            count += 1
            failing, passing = self.bracket()
        return passing


def _reference_delay(probe, timing_edge):
    if not probe.captured:
        raise SearchError(f"reference probe at {probe.offset:.6g} ps does not capture ({probe.folder})")
    if timing_edge and probe.delay is None:
        raise SearchError(f"reference probe at {probe.offset:.6g} ps has no delay ({probe.folder})")
    return probe.delay


def reference(run, slew_sum, timing_edge=True, settled=None, inside=None):
    if not isinstance(slew_sum, (int, float)) or not math.isfinite(slew_sum) or slew_sum < 0:
        raise SearchError(f"slew sum {slew_sum!r} is not a finite non-negative number")
    prober = _prober(run)
    offset = slew_sum + FAR_MARGIN

    # a settled run holds the constrained pin at its captured value from the operating point, the limit that
    # the doubling below approaches, so it needs no doubling
    if settled is not None:
        probe = settled()
        if not isinstance(probe, Probe) or probe.offset != math.inf:
            raise SearchError(f"settled reference returned {probe!r}, not a Probe at an infinite offset")
        if isinstance(prober, _Prober):
            prober.history.append(StagedProbe(prober.stage, probe))
        return offset, _reference_delay(probe, timing_edge), [probe]

    probes = [prober(offset)]
    delay = _reference_delay(probes[0], timing_edge)
    if not timing_edge:
        return offset, None, probes

    # a latch's reference must also lie inside the open phase, so a settled delay that does not goes on doubling
    for _ in range(MAX_DOUBLINGS):
        offset *= 2
        probes.append(prober(offset))
        moved = _reference_delay(probes[-1], timing_edge)
        if abs(moved - delay) < SETTLE and (inside is None or inside(offset, moved)):
            return offset, moved, probes
        delay = moved

    if abs(probes[-1].delay - probes[-2].delay) < SETTLE:
        raise SearchError(f"reference at {offset:.6g} ps with a delay of {delay:.6g} ps does not lie inside the open phase "
                          f"after {MAX_DOUBLINGS} doublings ({probes[-1].folder})")
    raise SearchError(
        f"reference delay still moves by {abs(probes[-1].delay - probes[-2].delay):.4g} ps "
        f"after {MAX_DOUBLINGS} doublings to {offset:.6g} ps"
    )


def capture_search(run, start, slew_sum, far_offset, least=None):
    history = _History(_prober(run), _captured, "capture")
    if start is None:
        middle, low, high = 0.0, -slew_sum - FAIL_MARGIN, far_offset
    else:
        middle, low, high = start, start - START_SPAN, start + START_SPAN
    if least is not None:
        middle, low = max(middle, least), max(low, least)
        high = max(high, middle + START_SPAN)
    history.probe(low)
    history.probe(high)

    # widen each end away from the middle until the bracket has both
    moves = 0
    while history.bracket()[0] is None:
        if moves == MAX_EXPANSIONS or low == least:
            raise SearchError(f"no failing capture offset found down to {low:.6g} ps")
        low = middle - 2 * (middle - low)
        if least is not None:
            low = max(low, least)
        history.probe(low)
        moves += 1
    moves = 0
    while history.bracket()[1] is None:
        if moves == MAX_EXPANSIONS:
            raise SearchError(f"no passing capture offset found up to {high:.6g} ps")
        high = middle + 2 * (high - middle)
        history.probe(high)
        moves += 1

    result = history.bisect()

    # the far probe belongs to the reference, so pushout never starts from it
    probes = [
        probe for probe in history.probes
        if _key(probe.offset) != _key(far_offset) or _key(probe.offset) == _key(result)
    ]
    return result, probes


def pushout_search(run, capture_probes, capture_result, reference_delay, p, neighbour=None):
    if reference_delay is None or not math.isfinite(reference_delay) or reference_delay <= 0:
        raise SearchError(f"reference delay {reference_delay!r} is not a positive number")
    passes = _pushout_criterion((1 + p) * reference_delay)
    history = _History(_prober(run), passes, "pushout", capture_probes)

    at_capture = [probe for probe in capture_probes if _key(probe.offset) == _key(capture_result)]
    if not at_capture or not at_capture[0].captured:
        raise SearchError(f"capture probes hold no capturing probe at the capture result {capture_result:.6g} ps")
    if passes(at_capture[0]):
        return capture_result, []
    first = len(history.probes)

    failing, passing = history.bracket()
    if passing is None and neighbour is not None and neighbour > failing:
        history.probe(neighbour)
        failing, passing = history.bracket()
    if passing is None:
        for step in PUSHOUT_STEPS:
            if capture_result + step <= failing:
                continue
            history.probe(capture_result + step)
            failing, passing = history.bracket()
            if passing is not None:
                break
    if passing is None:
        raise SearchError(
            f"no offset up to {capture_result + PUSHOUT_STEPS[-1]:.6g} ps meets the pushout bound "
            f"of {(1 + p) * reference_delay:.6g} ps"
        )

    result = history.bisect()
    return result, history.probes[first:]


def search_point(run, slew_sum, p=0.10, timing_edge=True, start=None, neighbour_pushout=None, settled=None, least=None,
                 inside=None):
    prober = _Prober(run)

    prober.stage = "reference"
    far_offset, reference_delay, _ = reference(prober, slew_sum, timing_edge, settled, inside)

    prober.stage = "capture"
    capture, capture_probes = capture_search(prober, start, slew_sum, far_offset, least)

    pushout = None
    if timing_edge:
        prober.stage = "pushout"
        pushout, _ = pushout_search(prober, capture_probes, capture, reference_delay, p, neighbour_pushout)

    return PointResult(capture, pushout, reference_delay, far_offset, p, list(prober.history))


def _done_value(done, point, target):
    if point not in done:
        raise SearchError(f"point {point} has no result to estimate point {target} from")
    value = done[point]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SearchError(f"result of point {point} is not a finite number: {value!r}")
    return float(value)


def neighbour_start(done, i, j):
    if j > 0:
        near, far, has_far = (i, j - 1), (i, j - 2), j >= 2
    elif i > 0:
        near, far, has_far = (i - 1, 0), (i - 2, 0), i >= 2
    else:
        return None

    value = _done_value(done, near, (i, j))
    if has_far and far in done:
        return 2 * value - _done_value(done, far, (i, j))
    return value
