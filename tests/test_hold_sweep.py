import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from string import Template

import pytest

from intime7 import kit
from intime7.validate.hold_sweep import (HoldSweepError, capture_limit, compare, compare_starts, larger_start, lowest_pass,
                                         table_value)
from sweep_runs import BAND, LOAD, P, ROOT, RunError, TEMPERATURE, TOLERANCE, VDD, prepare, simulate_deck, snapshot_deck

DECK = ROOT / "tests" / "cases" / "hold_sweep.sp"
LIBERTY = ROOT / "liberty" / "tt" / "DFFHQNx1_ASAP7_75t_R.lib"
CELL = "DFFHQNx1_ASAP7_75t_R"
HOLD = ("D", "CLK", "hold_rising", "")

SLEW = 5.0
RAMP = SLEW / 0.8
STEP = 1.0

CONDITION_RISE = 20.0
CONDITION_FALL = 60.0
CLOCK = 300.0
SETUP_SIDE = 200.0
STARTED_CLOCK = 50.0
# master and slave loop nodes of the kit netlist (net 8 and its inverse net 7, net 10 and its inverse net 9)
STORAGE = ("n_m6_g", "n_m5_g", "n_m10_g", "n_m9_g")
FAR = 500.0
# the far run has no reference yet, so its observe time assumes a delay of up to 80 ps and checks it afterwards
FAR_WINDOW = 80.0
OFFSETS = [-8.0 + 0.25 * k for k in range(57)]
WORKERS = min(4, len(os.sched_getaffinity(0)))

# active start: the clock runs at the period of the kit's example design, D held at 1, then D falls to the
# captured level and both inputs idle before the probe
PERIOD = 310.0
CYCLES = 64
IDLE = 300.0
# a step over a quarter of the ramp stopped such a history with "timestep too small"
HISTORY_STEP = RAMP / 4
# the raw file keeps only the end of the history
HISTORY_KEEP = 2.0

MEASURES = ("before", "clock_cross", "data_cross", "delay", "observed", "highest", "lowest") + STORAGE


# pure comparison

def sweep(limit, offsets, reference=50.0):
    return [(offset, True, reference if offset >= limit else 1.5 * reference) for offset in offsets]


OFFSETS_PURE = [round(-6.0 + 0.25 * k, 2) for k in range(49)]


def test_limit_is_the_lowest_pass_in_any_order():
    points = sweep(-4.0, OFFSETS_PURE)
    for ordered in (points, points[::-1], points[1::2] + points[::2]):
        limit, faults = compare(ordered, 50.0, P, -4.0, TOLERANCE)
        assert limit == -4.0 and faults == []


@pytest.mark.parametrize("table", [-4.49, -3.51])
def test_table_within_tolerance_passes(table):
    assert compare(sweep(-4.0, OFFSETS_PURE), 50.0, P, table, TOLERANCE) == (-4.0, [])


@pytest.mark.parametrize("table", [-4.51, -3.49, 4.05])
def test_table_beyond_tolerance_fails(table):
    limit, faults = compare(sweep(-4.0, OFFSETS_PURE), 50.0, P, table, TOLERANCE)
    assert limit == -4.0
    assert len(faults) == 1 and f"{table:.3f} ps" in faults[0]


def test_pushout_bound_is_inclusive_and_strict_above():
    points = [(-1.0, True, 55.0001), (0.0, True, 55.0), (1.0, True, 50.0)]
    assert compare(points, 50.0, P, 0.0, TOLERANCE) == (0.0, [])
    assert compare(points, 49.99, P, 1.0, TOLERANCE) == (1.0, [])


def test_uncaptured_probe_fails_with_a_short_delay():
    points = [(-1.0, False, 10.0), (0.0, True, 50.0), (1.0, True, 50.0)]
    assert compare(points, 50.0, P, 0.0, TOLERANCE) == (0.0, [])
    assert capture_limit(points) == 0.0


def test_capture_alone_can_pass_below_pushout():
    points = [(-1.0, False, None), (0.0, True, 70.0), (1.0, True, 50.0)]
    assert capture_limit(points) == 0.0
    assert compare(points, 50.0, P, 1.0, TOLERANCE) == (1.0, [])


def test_sweep_that_never_passes_fails():
    with pytest.raises(HoldSweepError, match="no probe"):
        compare(sweep(100.0, OFFSETS_PURE), 50.0, P, 0.0, TOLERANCE)
    with pytest.raises(HoldSweepError, match="no probe"):
        compare([(offset, False, None) for offset in OFFSETS_PURE], 50.0, P, 0.0, TOLERANCE)


def test_sweep_that_never_fails_fails():
    with pytest.raises(HoldSweepError, match="every probe"):
        compare(sweep(-100.0, OFFSETS_PURE), 50.0, P, -6.0, TOLERANCE)


@pytest.mark.parametrize("points", [
    [(0.0, True, 50.0), (1.0, True, 70.0), (2.0, True, 50.0)],
    [(2.0, True, 50.0), (1.0, False, None), (0.0, True, 50.0)],
])
def test_pass_below_a_failure_fails(points):
    with pytest.raises(HoldSweepError, match="above a pass"):
        compare(points, 50.0, P, 0.0, TOLERANCE)


@pytest.mark.parametrize("points, message", [
    ([], "no probes"),
    (None, "no probes"),
    ([(0.0, True, 50.0), (1.0, True)], "is not"),
    ([(0.0, True, 50.0), 1.0], "is not"),
    ([(0.0, True, float("nan")), (1.0, True, 50.0)], "not a finite number"),
    ([(0.0, False, float("inf")), (1.0, True, 50.0)], "not a finite number"),
    ([(float("nan"), False, None), (1.0, True, 50.0)], "not a finite number"),
    ([(0.0, True, None), (1.0, True, 50.0)], "captured but gives no delay"),
    ([(0.0, 1, 50.0), (1.0, True, 50.0)], "not true or false"),
    ([(0.0, False, -3.0), (1.0, True, 50.0)], "not positive"),
    ([(0.0, False, "12"), (1.0, True, 50.0)], "not a finite number"),
    ([(0.0, False, None), (0.0, True, 50.0), (1.0, True, 50.0)], "two probes"),
])
def test_garbled_sweep_fails(points, message):
    with pytest.raises(HoldSweepError, match=message):
        compare(points, 50.0, P, 0.0, TOLERANCE)


@pytest.mark.parametrize("reference, p, table, tolerance", [
    (float("nan"), P, 0.0, TOLERANCE),
    (None, P, 0.0, TOLERANCE),
    (0.0, P, 0.0, TOLERANCE),
    (50.0, float("nan"), 0.0, TOLERANCE),
    (50.0, P, float("nan"), TOLERANCE),
    (50.0, P, None, TOLERANCE),
    (50.0, P, 0.0, float("inf")),
    (50.0, P, 0.0, -0.5),
])
def test_garbled_figures_fail(reference, p, table, tolerance):
    points = [(-1.0, False, None), (0.0, True, 50.0)]
    with pytest.raises(HoldSweepError):
        compare(points, reference, p, table, tolerance)


def test_lowest_pass_takes_the_least_of_unequal_passes():
    points = [(3.0, True, 1.0), (-2.0, False, None), (1.0, True, 1.0), (-3.0, False, None)]
    assert lowest_pass(points, "capture", lambda captured, delay: captured) == 1.0
    assert lowest_pass(points[::-1], "capture", lambda captured, delay: captured) == 1.0


def test_missing_table_point_fails():
    with pytest.raises(HoldSweepError, match="not a point"):
        table_value(LIBERTY, CELL, HOLD, "rise_constraint", 6.0, SLEW)
    with pytest.raises(HoldSweepError, match="has no"):
        table_value(LIBERTY, CELL, ("D", "CLK", "hold_falling", ""), "rise_constraint", SLEW, SLEW)
    with pytest.raises(ValueError, match="no such file"):
        table_value(ROOT / "liberty" / "tt" / "nokit.lib", CELL, HOLD, "rise_constraint", SLEW, SLEW)


# two starts

@pytest.mark.parametrize("settled, active, start", [(-4.5, -4.0, "active"), (-4.0, -4.5, "settled")])
def test_larger_start_is_taken_in_either_order(settled, active, start):
    for limits in ({"settled": settled, "active": active}, {"active": active, "settled": settled}):
        assert larger_start(limits) == (start, -4.0)

    sweeps = {"settled": (sweep(settled, OFFSETS_PURE), 50.0), "active": (sweep(active, OFFSETS_PURE), 50.0)}
    assert compare_starts(sweeps, P, -3.9, TOLERANCE) == ({"settled": settled, "active": active}, start, [])
    _, larger, faults = compare_starts(sweeps, P, -4.6, TOLERANCE)
    assert larger == start and len(faults) == 1 and "-4.000 ps" in faults[0]


def test_each_start_takes_its_own_reference():
    sweeps = {"settled": (sweep(-4.0, OFFSETS_PURE, 50.0), 50.0), "active": (sweep(-5.0, OFFSETS_PURE, 60.0), 60.0)}
    assert compare_starts(sweeps, P, -4.0, TOLERANCE) == ({"settled": -4.0, "active": -5.0}, "settled", [])
    sweeps["active"] = (sweep(-5.0, OFFSETS_PURE, 60.0), 50.0)
    with pytest.raises(HoldSweepError, match="active start: no probe"):
        compare_starts(sweeps, P, -4.0, TOLERANCE)


@pytest.mark.parametrize("limits, message", [
    ({"settled": -4.0}, "active missing"),
    ({"active": -4.0}, "settled missing"),
    ({}, "settled, active missing"),
    ({"settled": -4.0, "active": -4.5, "idle": -3.0}, "'idle' unknown"),
    ({"settled": -4.0, "active": None}, "not a finite number"),
    ({"settled": float("nan"), "active": -4.0}, "not a finite number"),
    ({"settled": -4.0, "active": "-4.5"}, "not a finite number"),
    ({"settled": True, "active": -4.0}, "not a finite number"),
    (None, "not a mapping"),
    ([("settled", -4.0), ("active", -4.5)], "not a mapping"),
])
def test_missing_or_garbled_start_fails(limits, message):
    with pytest.raises(HoldSweepError, match=message):
        larger_start(limits)


@pytest.mark.parametrize("active, message", [
    (None, "not \\(probes, reference delay\\)"),
    ((sweep(-4.0, OFFSETS_PURE),), "not \\(probes, reference delay\\)"),
    ((sweep(-4.0, OFFSETS_PURE), float("nan")), "active start: reference delay"),
    (([], 50.0), "active start: the sweep holds no probes"),
    (([(0.0, True, 50.0), (1.0, True)], 50.0), "active start: sweep probe"),
])
def test_missing_or_garbled_start_sweep_fails(active, message):
    settled = (sweep(-4.0, OFFSETS_PURE), 50.0)
    with pytest.raises(HoldSweepError, match=message):
        compare_starts({"settled": settled, "active": active}, P, -4.0, TOLERANCE)
    with pytest.raises(HoldSweepError, match="active missing"):
        compare_starts({"settled": settled}, P, -4.0, TOLERANCE)


# deck sweep

def pwl(initial, edges):
    points, level = [(0.0, initial * VDD)], initial
    for middle, rising in edges:
        start, end = middle - RAMP / 2, middle + RAMP / 2
        if rising == bool(level) or start <= points[-1][0]:
            raise RunError(f"edge at {middle:.3f} ps does not follow the one before it")
        points += [(start, level * VDD), (end, (1 - level) * VDD)]
        level = 1 - level
    return " ".join(f"{moment:.6f}p {volts:g}" for moment, volts in points)


def render(name, clock, data, stop, step=STEP, start=0.0, held=None, mode="", measures=()):
    initial = "\n".join(f".ic v({node})={volts:.6g}" for node, volts in (held or {}).items())
    return Template(DECK.read_text()).substitute(
        name=name, models=kit.model_path("tt"), netlist="cell.sp", temperature=TEMPERATURE, vdd=f"{VDD:g}", clock=clock,
        data=data, load=f"{LOAD:g}", step=f"{step:g}", stop=f"{stop:.4f}", start=f"{start:.4f}", initial=initial, mode=mode,
        measures="\n".join(measures))


def render_probe(offset, reference, side, held=None):
    # with no setup side, D sits at 0 from t = 0 and the start state is held there by .ic
    clock_at = CLOCK if side is not None else STARTED_CLOCK
    later = clock_at + max(offset, 0.0) + RAMP / 2
    observe = later + 4 * reference
    stop = observe + 2 * reference
    before = clock_at - RAMP / 2 - 1
    if side is None:
        clock = pwl(0, [(clock_at, True)])
        data = pwl(0, [(clock_at + offset, True)])
        mode, settled = "", 0.0
    else:
        clock = pwl(0, [(CONDITION_RISE, True), (CONDITION_FALL, False), (clock_at, True)])
        data = pwl(1, [(clock_at - side, False), (clock_at + offset, True)])
        mode, settled = "uic", clock_at - side + RAMP / 2 + 1
    half = f"{VDD / 2:g}"
    measures = [
        f".meas tran before find v(qn) at={before:.4f}p",
        f".meas tran clock_cross when v(clk)={half} rise=1 td={before:.4f}p",
        f".meas tran data_cross when v(d)={half} rise=1 td={settled:.4f}p",
        f".meas tran delay trig v(clk) val={half} rise=1 td={before:.4f}p targ v(qn) val={half} rise=1 td={before:.4f}p",
        f".meas tran observed find v(qn) at={observe:.4f}p",
        f".meas tran highest max v(qn) from={observe:.4f}p to={stop:.4f}p",
        f".meas tran lowest min v(qn) from={observe:.4f}p to={stop:.4f}p",
    ] + [f".meas tran {node} find v(xflop.{node}) at={before:.4f}p" for node in STORAGE]
    return render(f"hold offset {offset:+.3f} ps", clock, data, stop, held=held, mode=mode, measures=measures)


def simulate(folder, name, offset, reference, side=SETUP_SIDE, held=None):
    deck = folder / f"{name}.sp"
    deck.write_text(render_probe(offset, reference, side, held))
    values, where = simulate_deck(folder, deck, MEASURES)

    if abs(values["before"]) > BAND * VDD:
        raise RunError(f"{where}: QN at {values['before']:.3f} V before the clock, the start does not store 1")
    clock_cross, data_cross = values["clock_cross"] * 1e12, values["data_cross"] * 1e12
    if abs(clock_cross - (CLOCK if side is not None else STARTED_CLOCK)) > 0.01 or abs(data_cross - clock_cross - offset) > 0.01:
        raise RunError(f"{where}: CLK crosses at {clock_cross:.3f} ps and D at {data_cross:.3f} ps for an offset of {offset:.3f} ps")
    captured = all(abs(values[name] - VDD) <= BAND * VDD for name in ("observed", "highest", "lowest"))
    delay = values["delay"] * 1e12 if "delay" in values else None
    if name == "far" and side is not None:
        return offset, captured, delay, {f"xflop.{node}": values[node] for node in STORAGE}
    return offset, captured, delay


def history(folder):
    # the last rising edge stores 1, then D falls once the clock is low and both inputs hold for the idle time
    rises = [k * PERIOD + PERIOD / 4 for k in range(CYCLES)]
    clock = pwl(0, [(moment + shift, shift == 0) for moment in rises for shift in (0, PERIOD / 2)])
    stop = CYCLES * PERIOD + RAMP / 2 + IDLE
    deck = folder / "history.sp"
    deck.write_text(render(f"active history of {CYCLES} cycles storing 1", clock, pwl(1, [(CYCLES * PERIOD, False)]), stop,
                           HISTORY_STEP, stop - HISTORY_KEEP))
    values, where = snapshot_deck(folder, deck, stop)

    # every node of the cell instance and its output; the device-internal nodes (named with #) take no .ic
    nodes = {}
    for name, volts in values.items():
        match = re.fullmatch(r"v\((xflop\.[^#()]+|qn)\)", name)
        if match:
            nodes[match[1]] = volts
    missing = [node for node in ("qn",) + tuple(f"xflop.{node}" for node in STORAGE) if node not in nodes]
    if missing:
        raise RunError(f"{where}: raw file has no {', '.join(missing)}")
    if max(abs(values["v(clk)"]), abs(values["v(d)"]), abs(nodes["qn"])) > BAND * VDD:
        raise RunError(f"{where}: CLK {values['v(clk)']:.3f} V, D {values['v(d)']:.3f} V and QN {nodes['qn']:.3f} V "
                       f"at the end, so the history does not store 1 with both inputs low")
    loop = {node: nodes[f"xflop.{node}"] for node in STORAGE}
    if not all(min(volts, VDD - volts) < BAND * VDD for volts in loop.values()):
        raise RunError(f"{where}: loop nodes not at a rail after the history: {loop}")
    return nodes


def timed(function, *arguments):
    started = time.monotonic()
    result = function(*arguments)
    return result, time.monotonic() - started


def start_sweep(pool, folder, start, held):
    # the reference runs from the start's own state at the far offset before its probes are queued
    (_, captured, reference), seconds = pool.submit(timed, simulate, folder, f"{start}_far", FAR, FAR_WINDOW, None, held).result()
    assert captured and reference is not None, f"the {start} run at {FAR:g} ps does not capture 0"
    assert reference <= FAR_WINDOW, f"{start} reference delay {reference:.3f} ps is over the {FAR_WINDOW:g} ps window of its own run"
    jobs = [pool.submit(timed, simulate, folder, f"{start}_probe_{k:02d}", offset, reference, None, held)
            for k, offset in enumerate(OFFSETS)]
    return reference, jobs, seconds


def collect(jobs):
    done = [job.result() for job in jobs]
    return [point for point, _ in done], sum(seconds for _, seconds in done)


def describe(where, reference, points, limit, runs, seconds):
    return (f"{where}: reference delay {reference:.3f} ps, sweep passes capture from {capture_limit(points):.2f} ps and "
            f"capture with pushout from {limit:.2f} ps, {runs} runs taking {seconds:.1f} s")


def conditioning(folder):
    # stores 1 with D at 0 and gives the loop nodes that the settled start holds
    _, captured, reference, held = simulate(folder, "far", FAR, FAR_WINDOW)
    assert captured and reference is not None, f"the run at {FAR:g} ps does not capture 0"
    assert reference <= FAR_WINDOW, f"reference delay {reference:.3f} ps is over the {FAR_WINDOW:g} ps window of its own run"
    assert all(min(volts, VDD - volts) < BAND * VDD for volts in held.values()), f"loop nodes not at a rail: {held}"
    return reference, held


def heading(where, committed, limit):
    return (f"hold of D rising at {SLEW:g}/{SLEW:g} ps, {where}, table {committed:.3f} ps, "
            f"difference {committed - limit:+.3f} ps")


# the 200 ps setup side is the case first asked for; the hold boundary moves with it through the leakage drift
# that the settled start removes, and the active start, with D moved 300 ps ahead, now covers it
def test_setup_side_hold_matches_deck_sweep(tmp_path):
    committed = table_value(LIBERTY, CELL, HOLD, "rise_constraint", SLEW, SLEW)
    prepare(tmp_path, CELL)
    started = time.monotonic()

    (reference, _), first = timed(conditioning, tmp_path)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        points, seconds = collect([pool.submit(timed, simulate, tmp_path, f"probe_{k:02d}", offset, reference)
                                   for k, offset in enumerate(OFFSETS)])
    wall = time.monotonic() - started

    limit, faults = compare(points, reference, P, committed, TOLERANCE)
    summary = (heading(f"D set {SETUP_SIDE:g} ps ahead", committed, limit) + "\n  "
               + describe("sweep", reference, points, limit, len(points) + 1, first + seconds)
               + f"\n  {len(points) + 1} runs in {wall:.1f} s on {WORKERS} workers")
    print(summary)
    assert faults == [], summary + "\n" + "\n".join(faults)


def test_committed_hold_matches_two_start_sweep(tmp_path):
    committed = table_value(LIBERTY, CELL, HOLD, "rise_constraint", SLEW, SLEW)
    prepare(tmp_path, CELL)
    started = time.monotonic()

    # the history is the longest run, so it is queued first and the settled sweep fills the other workers
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        history_job = pool.submit(timed, history, tmp_path)
        (_, held), first = pool.submit(timed, conditioning, tmp_path).result()
        settled = start_sweep(pool, tmp_path, "settled", held)
        nodes, history_seconds = history_job.result()
        active = start_sweep(pool, tmp_path, "active", nodes)
        sweeps, seconds = {}, {}
        for start, (reference, jobs, reference_seconds) in (("settled", settled), ("active", active)):
            points, probe_seconds = collect(jobs)
            sweeps[start] = (points, reference)
            seconds[start] = reference_seconds + probe_seconds
    finally:
        pool.shutdown(cancel_futures=True)
    wall = time.monotonic() - started

    limits, larger, faults = compare_starts(sweeps, P, committed, TOLERANCE)
    runs = 2 + sum(len(points) + 1 for points, _ in sweeps.values())
    summary = "\n  ".join(
        [heading(f"larger of the two starts from {limits[larger]:.2f} ps ({larger})", committed, limits[larger])]
        + [describe(f"{start} start", reference, points, limits[start], len(points) + 1, seconds[start])
           for start, (points, reference) in sweeps.items()]
        + [f"history of {CYCLES} cycles {history_seconds:.1f} s ({len(nodes)} nodes carried), conditioning {first:.1f} s",
           f"{runs} runs in {wall:.1f} s on {WORKERS} workers"])
    print(summary)
    assert faults == [], summary + "\n" + "\n".join(faults)
