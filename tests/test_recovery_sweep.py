import itertools
import math
import os
import re
import resource
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from string import Template

import pytest

from intime7 import kit
from intime7.tables import Table
from intime7.validate.hold_sweep import (ASSERTED_STARTS, HoldSweepError, STARTS, capture_limit, compare_starts, pushout_limit,
                                         table_value)
from intime7.validate.interpolate import bilinear
from intime7.views.liberty import cell_tables, read_library
from sweep_runs import BAND, LOAD, P, ROOT, RunError, TEMPERATURE, TOLERANCE, VDD, prepare, simulate_deck, snapshot_deck

DECK = ROOT / "tests" / "cases" / "recovery_sweep.sp"
TABLE_CASE = ROOT / "tests" / "cases" / "recovery_table.lib"
LIBERTY = ROOT / "liberty" / "tt" / "DFFASRHQNx1_ASAP7_75t_R.lib"
CELL = "DFFASRHQNx1_ASAP7_75t_R"
RECOVERY = ("RESETN", "CLK", "recovery_rising", "D & SETN")

SLEW = 20.0
RAMP = SLEW / 0.8
# halving or doubling this step moved the delays next to both limits by under 0.003 ps
STEP = 0.25

# probe: RESETN rises at a fixed time and CLK follows it by the offset
RESET_AT = 100.0
CLOCK_AT = 60.0
# the reference run observes as if its delay were 80 ps and checks afterwards that it is no longer
FAR_WINDOW = 80.0
# the limits lie near -23.7 ps (settled), -21.9 ps (active) and -21.1 ps (reset sequence) at tt, so each start is
# bisected from a 0.8 ps bracket around its own limit, and a bracket that misses is widened away from the boundary at
# most three times, to span -35.2 to -12.0 ps (settled) and -33.6 to -10.4 ps (active)
BRACKETS = {"settled": (-24.0, -23.2), "active": (-22.4, -21.6), "reset": (-21.6, -20.8)}
WIDENINGS = 3
RESOLUTION = 0.1
WORKERS = min(2, len(os.sched_getaffinity(0)))


@dataclass(frozen=True)
class SweepPoint:
    reset_slew: float
    clock_slew: float
    brackets: dict
    # the reference run observes as if its delay were this long and checks afterwards that it is no longer
    window: float

    @property
    def reset_ramp(self):
        return self.reset_slew / 0.8

    @property
    def clock_ramp(self):
        return self.clock_slew / 0.8

    @property
    def reset_at(self):
        # the release starts 20 ps into the run at least
        return max(RESET_AT, self.reset_ramp / 2 + 20.0)

    @property
    def clock_at(self):
        return max(CLOCK_AT, self.clock_ramp / 2 + 20.0)


FAST = SweepPoint(SLEW, SLEW, BRACKETS, FAR_WINDOW)
# a slow release after a reset held while the clock runs: the limits lie near -49.6 ps (settled), -39.7 ps (active)
# and -36.9 ps (reset sequence) by the project's own searches at tt
SLOW = SweepPoint(250.0, 100.0, {"settled": (-50.0, -49.2), "active": (-40.0, -39.2), "reset": (-37.2, -36.4)}, 160.0)

# state runs and histories use 5 ps edges
STATE_SLEW = 5.0
STATE_RAMP = STATE_SLEW / 0.8
# a 10 ps step also ran the history and left every node within 1.6 mV of this one
STATE_STEP = 1.5625
STATE_KEEP = 2.0

# settled start: a clock pulse stores 0 (QN high), then D rises and RESETN is asserted
STORE_RISE = 20.0
STORE_FALL = 60.0
DATA_RISE = 100.0
RESET_FALL = 150.0
ASSERTED = 200.0

# active start: the clock runs at the period of the flow's ASAP7 example design with D held at 0, then D rises and
# RESETN is asserted before both inputs idle
PERIOD = 310.0
CYCLES = 64
CLOCK_RISE = 0.35
CLOCK_FALL = 0.85
DATA_DELAY = 20.0
RESET_DELAY = 20.0
IDLE = 300.0

# master loop (net 9 and net 7, its NAND with SETN) and slave loop (net 11 and net 12, its NAND with RESETN),
# each named by a gate on the net in the kit netlist, with its level while QN is held high and D is 1
LOOP = {"n_m8_g": 0, "n_m5_g": 1, "n_m14_g": 0, "n_m11_g": 1}

MEASURES = ("before", "clock_cross", "reset_cross", "delay", "observed", "highest", "lowest")
REFERENCE_MEASURES = tuple(name for name in MEASURES if name != "reset_cross")


class SweepError(Exception):
    pass


# bisection

def passes(point, reference):
    _, captured, delay = point
    return captured and delay is not None and delay <= (1 + P) * reference


def bisect(probe, reference, low, high, widenings=WIDENINGS):
    # probe(offsets) runs every offset and gives (offset, captured, delay) for each, in order
    steps = (high - low) / RESOLUTION
    if steps < 1 or abs(steps - 2 ** round(math.log2(steps))) > 1e-6:
        raise SweepError(f"the bracket from {low:.3f} to {high:.3f} ps is not {RESOLUTION:g} ps times a power of two "
                         f"wide, so halving does not end on the {RESOLUTION:g} ps grid")
    points = {}

    def run(*offsets):
        for point in probe(offsets):
            points[point[0]] = point
        return [passes(points[offset], reference) for offset in offsets]

    # the known end of a widened bracket is kept and the new end lies twice the old width beyond it
    low_passes, high_passes = run(low, high)
    for _ in range(widenings):
        if low_passes and high_passes:
            low, high = round(low - 2 * (high - low), 6), low
            low_passes, = run(low)
        elif not low_passes and not high_passes:
            low, high = high, round(high + 2 * (high - low), 6)
            high_passes, = run(high)
    span = f"from {min(points):.3f} to {max(points):.3f} ps"
    if low_passes and not high_passes:
        raise SweepError(f"the probe at {high:.3f} ps fails above a pass at {low:.3f} ps")
    if low_passes:
        raise SweepError(f"every probe {span} passes after {widenings} widenings, so the bracket misses the boundary")
    if not high_passes:
        raise SweepError(f"no probe {span} passes after {widenings} widenings, so the bracket misses the boundary")

    while high - low > RESOLUTION + 1e-9:
        middle = round((low + high) / 2, 6)
        if run(middle)[0]:
            high = middle
        else:
            low = middle
    return high, sorted(points.values())


def resolved_limit(points, reference):
    limit = pushout_limit(points, reference, P)
    failing = [offset for offset, _, _ in points if offset < limit]
    if limit - max(failing) > RESOLUTION + 1e-9:
        raise SweepError(f"the highest failing probe at {max(failing):.3f} ps leaves the limit at {limit:.3f} ps "
                         f"unresolved to {RESOLUTION:g} ps")
    return limit


# pure comparison

def recovery_model(limit, reference=60.0, captured_from=None):
    # below the capture limit QN stays high, and between the two limits it falls late
    captured_from = limit - 3.0 if captured_from is None else captured_from

    def probe(offsets):
        return [(offset, False, None) if offset < captured_from
                else (offset, True, reference * (1.02 if offset >= limit else 1.25)) for offset in offsets]

    return probe


def recovery_sweep(limit, reference=60.0, captured_from=None, offsets=None):
    # every 0.1 ps from 6 ps below the limit to 2 ps above it unless offsets are given
    if offsets is None:
        offsets = [round(limit + RESOLUTION * k, 6) for k in range(-60, 21)]
    return recovery_model(limit, reference, captured_from)(offsets)


def two_starts(settled, active, settled_reference=60.0, active_reference=60.0):
    return {"settled": (recovery_sweep(settled, settled_reference), settled_reference),
            "active": (recovery_sweep(active, active_reference), active_reference)}


@pytest.mark.parametrize("table", [-21.79, -22.81, -22.3 + 0.5001, -22.3 - 0.5001])
def test_table_just_past_tolerance_fails(table):
    limits, start, faults = compare_starts(two_starts(-22.3, -22.3), P, table, TOLERANCE)
    assert limits == {"settled": -22.3, "active": -22.3} and start == "settled"
    assert len(faults) == 1 and f"{table:.3f} ps" in faults[0] and "-22.300 ps" in faults[0]


@pytest.mark.parametrize("table", [-21.81, -22.79, -22.3])
def test_table_just_inside_tolerance_passes(table):
    assert compare_starts(two_starts(-22.3, -22.3), P, table, TOLERANCE) == \
        ({"settled": -22.3, "active": -22.3}, "settled", [])


@pytest.mark.parametrize("settled, active, larger", [(-22.3, -21.2, "active"), (-21.2, -22.3, "settled")])
def test_larger_start_is_taken_in_either_order(settled, active, larger):
    sweeps = two_starts(settled, active)
    for ordered in (sweeps, dict(reversed(list(sweeps.items())))):
        limits, start, faults = compare_starts(ordered, P, -21.2, TOLERANCE)
        assert limits == {"settled": settled, "active": active} and start == larger and faults == []

    # a table that holds the smaller start is a fault
    _, start, faults = compare_starts(sweeps, P, -22.3, TOLERANCE)
    assert start == larger and len(faults) == 1 and "-21.200 ps" in faults[0]


def test_each_start_takes_its_own_reference():
    sweeps = two_starts(-22.3, -23.5, 60.0, 66.0)
    assert compare_starts(sweeps, P, -22.3, TOLERANCE) == ({"settled": -22.3, "active": -23.5}, "settled", [])

    # against the settled reference every active probe is pushed out
    sweeps["active"] = (sweeps["active"][0], 60.0)
    with pytest.raises(HoldSweepError, match="active start: no probe"):
        compare_starts(sweeps, P, -22.3, TOLERANCE)


def test_capture_limit_lies_below_the_pushout_limit():
    points = recovery_sweep(-22.3, captured_from=-26.0)
    assert capture_limit(points) == -26.0
    assert resolved_limit(points, 60.0) == -22.3


@pytest.mark.parametrize("start, limit, runs", [
    ("settled", -23.7, 5), ("settled", -23.2, 5), ("settled", -24.0, 7), ("settled", -35.1, 11), ("active", -21.9, 5),
    ("active", -21.5, 7), ("active", -10.4, 11),
])
def test_bisection_reports_the_passing_end(start, limit, runs):
    passing, points = bisect(recovery_model(limit), 60.0, *BRACKETS[start])
    assert passing == limit and len(points) == runs
    assert resolved_limit(points, 60.0) == limit


def test_bisections_of_both_starts_feed_the_comparison():
    sweeps = {start: (bisect(recovery_model(limit, reference), reference, *BRACKETS[start])[1], reference)
              for start, limit, reference in (("settled", -23.7, 59.7), ("active", -21.9, 60.6))}
    assert compare_starts(sweeps, P, -21.9, TOLERANCE) == ({"settled": -23.7, "active": -21.9}, "active", [])


def three_starts(settled, active, reset):
    return {start: (recovery_sweep(limit), 60.0) for start, limit in zip(ASSERTED_STARTS, (settled, active, reset))}


@pytest.mark.parametrize("limits", [(-49.6, -39.7, -36.9), (-36.9, -39.7, -49.6), (-39.7, -36.9, -49.6)])
def test_largest_of_three_starts_is_taken_in_each_order(limits):
    sweeps = three_starts(*limits)
    largest = ASSERTED_STARTS[limits.index(-36.9)]
    for ordered in (sweeps, dict(reversed(list(sweeps.items())))):
        found, start, faults = compare_starts(ordered, P, -36.9, TOLERANCE, ASSERTED_STARTS)
        assert start == largest and found[start] == -36.9 and faults == []
    # a table that holds the second largest is a fault, and two starts are not enough
    assert len(compare_starts(sweeps, P, -39.7, TOLERANCE, ASSERTED_STARTS)[2]) == 1
    with pytest.raises(HoldSweepError, match="reset missing"):
        compare_starts({start: sweeps[start] for start in STARTS}, P, -36.9, TOLERANCE, ASSERTED_STARTS)


@pytest.mark.parametrize("table, faults", [(-36.9 + 0.5001, 1), (-36.9 - 0.5001, 1), (-36.9 + 0.4999, 0), (-36.9 - 0.4999, 0)])
def test_three_start_table_just_past_tolerance_fails(table, faults):
    assert len(compare_starts(three_starts(-49.6, -39.7, -36.9), P, table, TOLERANCE, ASSERTED_STARTS)[2]) == faults


def test_slow_point_places_every_edge_inside_the_run():
    # a 250 ps release ramps over 312.5 ps, so it is placed later than the fast point's
    assert SLOW.reset_at == pytest.approx(176.25) and SLOW.clock_at == pytest.approx(82.5)
    for start in ASSERTED_STARTS:
        low, high = SLOW.brackets[start]
        deck = render_probe(low, 80.0, {}, SLOW)
        assert f"vresetn RESETN 0 pwl(0.000000p 0 20.000000p 0 332.500000p {VDD:g})" in deck
        assert round((high - low) / RESOLUTION) == 8


@pytest.mark.parametrize("limit, offsets", [
    (-22.0, [-34.0 + 2.0 * k for k in range(12)]),
    (-22.3, [-24.0, -23.0, -22.5, -22.3, -22.1, -22.0]),
])
def test_limit_not_resolved_to_the_fine_step_fails(limit, offsets):
    with pytest.raises(SweepError, match="unresolved"):
        resolved_limit(recovery_sweep(limit, offsets=offsets), 60.0)


@pytest.mark.parametrize("start, limit, message", [
    ("settled", -35.2, "every probe"), ("settled", -11.9, "no probe"), ("active", -33.6, "every probe"),
    ("active", -10.3, "no probe"),
])
def test_bracket_that_misses_the_boundary_after_every_widening_fails(start, limit, message):
    with pytest.raises(SweepError, match=message):
        bisect(recovery_model(limit), 60.0, *BRACKETS[start])


@pytest.mark.parametrize("low, high", [(-24.0, -23.3), (-24.0, -23.95)])
def test_bracket_off_the_resolution_fails(low, high):
    with pytest.raises(SweepError, match="power of two"):
        bisect(recovery_model(-23.7), 60.0, low, high)


def test_bracket_that_fails_above_a_pass_fails():
    def inverted(offsets):
        return [(offset, True, 60.0 * (1.25 if offset > -23.7 else 1.02)) for offset in offsets]

    with pytest.raises(SweepError, match="fails above a pass"):
        bisect(inverted, 60.0, *BRACKETS["settled"])


@pytest.mark.parametrize("active, message", [
    (None, "not \\(probes, reference delay\\)"),
    ((recovery_sweep(-22.3),), "not \\(probes, reference delay\\)"),
    ((recovery_sweep(-22.3), float("nan")), "active start: reference delay"),
    ((recovery_sweep(-22.3), None), "active start: reference delay"),
    (([], 60.0), "active start: the sweep holds no probes"),
    (([(-24.0, False, None), (-22.0, True)], 60.0), "active start: sweep probe"),
    (([(-24.0, False, None), (-22.0, True, None)], 60.0), "captured but gives no delay"),
    (([(-24.0, False, None), (-22.0, "yes", 60.0)], 60.0), "not true or false"),
    (([(-24.0, True, 60.0), (-22.0, False, None), (-20.0, True, 60.0)], 60.0), "above a pass"),
])
def test_missing_or_garbled_sweep_fails(active, message):
    settled = (recovery_sweep(-22.3), 60.0)
    with pytest.raises(HoldSweepError, match=message):
        compare_starts({"settled": settled, "active": active}, P, -22.3, TOLERANCE)


@pytest.mark.parametrize("sweeps, message", [
    ({"settled": (recovery_sweep(-22.3), 60.0)}, "active missing"),
    ({"active": (recovery_sweep(-22.3), 60.0)}, "settled missing"),
    ({**two_starts(-22.3, -22.3), "idle": (recovery_sweep(-22.3), 60.0)}, "'idle' unknown"),
    (None, "not a mapping"),
])
def test_missing_or_unknown_start_fails(sweeps, message):
    with pytest.raises(HoldSweepError, match=message):
        compare_starts(sweeps, P, -22.3, TOLERANCE)


@pytest.mark.parametrize("table", [None, float("nan"), "-22.3", True])
def test_garbled_table_value_fails(table):
    with pytest.raises(HoldSweepError, match="table value"):
        compare_starts(two_starts(-22.3, -22.3), P, table, TOLERANCE)


def test_table_value_reads_resetn_transition_as_rows():
    assert table_value(TABLE_CASE, CELL, RECOVERY, "rise_constraint", SLEW, SLEW) == 8.25
    assert table_value(TABLE_CASE, CELL, RECOVERY, "rise_constraint", 40.0, 5.0) == 11.5
    assert table_value(TABLE_CASE, CELL, RECOVERY, "rise_constraint", 5.0, 40.0) == 2.75


@pytest.mark.parametrize("path, key, group, constrained, message", [
    (TABLE_CASE, RECOVERY, "rise_constraint", 30.0, "not a point"),
    (TABLE_CASE, RECOVERY, "fall_constraint", SLEW, "has no"),
    (TABLE_CASE, ("RESETN", "CLK", "recovery_rising", "D & !SETN"), "rise_constraint", SLEW, "has no"),
    (TABLE_CASE, ("SETN", "CLK", "recovery_rising", "D & SETN"), "rise_constraint", SLEW, "has no"),
    (ROOT / "liberty" / "tt" / "nokit.lib", RECOVERY, "rise_constraint", SLEW, "no such file"),
])
def test_missing_table_fails(path, key, group, constrained, message):
    with pytest.raises((HoldSweepError, ValueError), match=message):
        table_value(path, CELL, key, group, constrained, SLEW)


# decks

def pwl(initial, edges, ramp):
    points, level = [(0.0, initial * VDD)], initial
    for middle, rising in edges:
        start, end = middle - ramp / 2, middle + ramp / 2
        if rising == bool(level) or start <= points[-1][0]:
            raise RunError(f"edge at {middle:.3f} ps does not follow the one before it")
        points += [(start, level * VDD), (end, (1 - level) * VDD)]
        level = 1 - level
    return " ".join(f"{moment:.6f}p {volts:g}" for moment, volts in points)


def render(name, clock, data, reset, stop, step=STEP, start=0.0, held=None, mode="", measures=()):
    initial = "\n".join(f".ic v({node})={volts:.6g}" for node, volts in (held or {}).items())
    return Template(DECK.read_text()).substitute(
        name=name, models=kit.model_path("tt"), netlist="cell.sp", temperature=TEMPERATURE, vdd=f"{VDD:g}", clock=clock,
        data=data, reset=reset, load=f"{LOAD:g}", step=f"{step:g}", stop=f"{stop:.4f}", start=f"{start:.4f}",
        initial=initial, mode=mode, measures="\n".join(measures))


def render_probe(offset, reference, held, point=FAST):
    # with no offset the run is the reference: RESETN high throughout and one CLK edge
    if offset is None:
        clock_at, reset, edges = point.clock_at, pwl(1, [], point.reset_ramp), [point.clock_at]
    else:
        clock_at = point.reset_at + offset
        reset, edges = pwl(0, [(point.reset_at, True)], point.reset_ramp), [point.reset_at, clock_at]
    ramps = [point.clock_ramp] + ([point.reset_ramp] if offset is not None else [])
    before = min(edge - ramp / 2 for edge, ramp in zip([clock_at, point.reset_at], ramps)) - 1
    later = max(edge + ramp / 2 for edge, ramp in zip([clock_at, point.reset_at], ramps))
    observe = later + 4 * reference
    stop = observe + 2 * reference
    half = f"{VDD / 2:g}"
    measures = [
        f".meas tran before find v(qn) at={before:.4f}p",
        f".meas tran clock_cross when v(clk)={half} rise=1 td={before:.4f}p",
        f".meas tran delay trig v(clk) val={half} rise=1 td={before:.4f}p targ v(qn) val={half} fall=1 td={before:.4f}p",
        f".meas tran observed find v(qn) at={observe:.4f}p",
        f".meas tran highest max v(qn) from={observe:.4f}p to={stop:.4f}p",
        f".meas tran lowest min v(qn) from={observe:.4f}p to={stop:.4f}p",
    ]
    if offset is not None:
        measures.append(f".meas tran reset_cross when v(resetn)={half} rise=1 td={before:.4f}p")
    name = "reference" if offset is None else f"offset {offset:+.3f} ps"
    return render(name, pwl(0, [(clock_at, True)], point.clock_ramp), pwl(1, [], RAMP), reset, stop, held=held,
                  measures=measures)


def simulate(folder, name, offset, reference, held, point=FAST):
    deck = folder / f"{name}.sp"
    deck.write_text(render_probe(offset, reference, held, point))
    values, where = simulate_deck(folder, deck, MEASURES if offset is not None else REFERENCE_MEASURES)

    if abs(values["before"] - VDD) > BAND * VDD:
        raise RunError(f"{where}: QN at {values['before']:.3f} V before the edges, so the start does not hold QN high")
    clock_cross = values["clock_cross"] * 1e12
    expected = point.clock_at if offset is None else point.reset_at + offset
    if abs(clock_cross - expected) > 0.01:
        raise RunError(f"{where}: CLK crosses at {clock_cross:.3f} ps where {expected:.3f} ps is set")
    if offset is not None and abs(clock_cross - values["reset_cross"] * 1e12 - offset) > 0.01:
        raise RunError(f"{where}: RESETN crosses at {values['reset_cross'] * 1e12:.3f} ps and CLK at {clock_cross:.3f} ps "
                       f"for an offset of {offset:.3f} ps")
    captured = all(abs(values[name]) <= BAND * VDD for name in ("observed", "highest", "lowest"))
    delay = values["delay"] * 1e12 if "delay" in values else None
    return offset, captured, delay


def end_state(folder, name, title, clock, data, resets, stop, full, reset_from=1):
    deck = folder / f"{name}.sp"
    deck.write_text(render(title, clock, data, pwl(reset_from, resets, STATE_RAMP), stop, STATE_STEP, stop - STATE_KEEP,
                           mode="uic"))
    values, where = snapshot_deck(folder, deck, stop)

    released = resets[-1][1] if resets else bool(reset_from)
    inputs = {"clk": 0, "d": 1, "resetn": 1 if released else 0, "setn": 1, "qn": 1}
    wrong = {pin: values.get(f"v({pin})") for pin, level in inputs.items()
             if f"v({pin})" not in values or abs(values[f"v({pin})"] - level * VDD) > BAND * VDD}
    if wrong:
        raise RunError(f"{where}: {wrong} at the end, so the run does not end with QN high and the inputs at "
                       f"{inputs}")
    loop = {node: values.get(f"v(xflop.{node})") for node in LOOP}
    if not all(volts is not None and abs(volts - LOOP[node] * VDD) <= BAND * VDD for node, volts in loop.items()):
        raise RunError(f"{where}: loop nodes {loop} where {LOOP} (in VDD) is expected")
    if not full:
        return {f"xflop.{node}": volts for node, volts in loop.items()}

    # every node of the cell instance and QN; the device-internal nodes (named with #) take no .ic
    nodes = {}
    for key, volts in values.items():
        match = re.fullmatch(r"v\((xflop\.[^#()]+|qn)\)", key)
        if match:
            nodes[match[1]] = volts
    expected = kit.cell_nodes(CELL, "xflop") | {"qn"}
    if set(nodes) != expected:
        raise RunError(f"{where}: raw file holds {len(nodes)} cell nodes where the netlist has {len(expected)}, "
                       f"{sorted(set(nodes) ^ expected)[:4]} differ")
    return nodes


def settled_state(folder, released):
    clock = pwl(0, [(STORE_RISE, True), (STORE_FALL, False)], STATE_RAMP)
    resets = [(RESET_FALL, False)] + ([(RESET_FALL + ASSERTED, True)] if released else [])
    stop = resets[-1][0] + STATE_RAMP / 2 + (IDLE if released else ASSERTED)
    name = "settled_reference_state" if released else "settled_state"
    title = f"settled state, RESETN {'asserted and released' if released else 'asserted'}"
    return end_state(folder, name, title, clock, pwl(0, [(DATA_RISE, True)], STATE_RAMP), resets, stop, False)


def history(folder, released):
    # every cycle stores 0, then D rises with the clock low and RESETN is asserted
    edges = [(k * PERIOD + fraction * PERIOD, fraction == CLOCK_RISE) for k in range(CYCLES)
             for fraction in (CLOCK_RISE, CLOCK_FALL)]
    data_at = CYCLES * PERIOD + DATA_DELAY
    resets = [(data_at + RESET_DELAY, False)] + ([(data_at + 2 * RESET_DELAY, True)] if released else [])
    stop = resets[-1][0] + STATE_RAMP / 2 + IDLE
    name = "active_reference_history" if released else "active_history"
    title = f"active history of {CYCLES} cycles, RESETN {'asserted and released' if released else 'asserted'}"
    return end_state(folder, name, title, pwl(0, edges, STATE_RAMP), pwl(0, [(data_at, True)], STATE_RAMP), resets,
                     stop, True)


def reset_history(folder, released):
    # the clock runs with RESETN held low and D held at the 1 that the probe captures, then idles low; the
    # reference releases RESETN after the cycles
    edges = [(k * PERIOD + fraction * PERIOD, fraction == CLOCK_RISE) for k in range(CYCLES)
             for fraction in (CLOCK_RISE, CLOCK_FALL)]
    release = CYCLES * PERIOD + DATA_DELAY + 2 * RESET_DELAY
    resets = [(release, True)] if released else []
    stop = (release + STATE_RAMP / 2 if released else CYCLES * PERIOD) + IDLE
    name = "reset_reference_history" if released else "reset_history"
    title = f"reset sequence of {CYCLES} cycles with RESETN low{', then released' if released else ''}"
    return end_state(folder, name, title, pwl(0, edges, STATE_RAMP), pwl(1, [], STATE_RAMP), resets, stop, True, reset_from=0)


MAKERS = {"settled": settled_state, "active": history, "reset": reset_history}


# sweep

def cpu_seconds():
    # every run of a phase has finished when this is read, so the difference is that phase's ngspice time
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def sweep_start(pool, folder, start, point=FAST):
    make = MAKERS[start]
    started = cpu_seconds()
    held, reference_held = [job.result() for job in [pool.submit(make, folder, released) for released in (False, True)]]
    states = cpu_seconds() - started

    _, captured, reference = pool.submit(simulate, folder, f"{start}_reference", None, point.window, reference_held,
                                         point).result()
    if not captured or reference is None:
        raise SweepError(f"the {start} reference run does not take QN low")
    if reference > point.window:
        raise SweepError(f"{start} reference delay {reference:.3f} ps is over the {point.window:g} ps window of its own run")

    # the two ends of a bracket run side by side
    names = (f"{start}_probe_{k:02d}" for k in itertools.count())

    def probe(offsets):
        jobs = [pool.submit(simulate, folder, next(names), offset, reference, held, point) for offset in offsets]
        return [job.result() for job in jobs]

    try:
        limit, points = bisect(probe, reference, *point.brackets[start])
    except SweepError as error:
        raise SweepError(f"{start} start, bisection: {error}") from None
    return {"limit": limit, "points": points, "reference": reference, "runs": 3 + len(points), "states": states,
            "cpu": cpu_seconds() - started}


def measure(folder, point=FAST, starts=STARTS):
    prepare(folder, CELL)
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = {start: sweep_start(pool, folder, start, point) for start in starts}
    return results, time.monotonic() - started


def describe(start, result):
    points, reference = result["points"], result["reference"]
    limit = resolved_limit(points, reference)
    failing = max(offset for offset, _, _ in points if offset < limit)
    captured = min(offset for offset, hit, _ in points if hit)
    return (f"{start} start: reference delay {reference:.3f} ps, capture with pushout from {limit:.2f} ps (next probe "
            f"below at {failing:.2f} ps), lowest captured probe {captured:.2f} ps, {result['runs']} runs taking "
            f"{result['cpu']:.1f} s of CPU time ({result['states']:.1f} s in the two state runs)")


def summarise(results, wall, point):
    runs = sum(result["runs"] for result in results.values())
    cpu = sum(result["cpu"] for result in results.values())
    return "\n  ".join(
        [f"recovery of RESETN rising against CLK rising at {point.reset_slew:g}/{point.clock_slew:g} ps, D and SETN high"]
        + [describe(start, result) for start, result in results.items()]
        + [f"{runs} runs taking {cpu:.1f} s of CPU time in {wall:.1f} s on {WORKERS} workers"])


def judge(results, summary, committed, starts, how):
    sweeps = {start: (result["points"], result["reference"]) for start, result in results.items()}
    limits, larger, faults = compare_starts(sweeps, P, committed, TOLERANCE, starts)
    summary += (f"\n  table {committed:.3f} ps {how}against the {larger} start's {limits[larger]:.2f} ps, "
                f"{committed - limits[larger]:+.3f} ps apart")
    print(summary)
    assert faults == [], summary + "\n" + "\n".join(faults)

    # the comparison reads the lowest pass from the probes, which must be the end that each bisection reported
    assert limits == {start: result["limit"] for start, result in results.items()}, summary


def test_committed_recovery_matches_three_start_ngspice_sweep(tmp_path):
    results, wall = measure(tmp_path, FAST, ASSERTED_STARTS)
    summary = summarise(results, wall, FAST)
    print(summary)
    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY} does not exist, so the sweep has no table value to compare with\n  {summary}")
    judge(results, summary, table_value(LIBERTY, CELL, RECOVERY, "rise_constraint", SLEW, SLEW), ASSERTED_STARTS, "")


def committed_value(point):
    # the slow point lies off the grid, so the table is read as the library's users read it
    tables = cell_tables(read_library(LIBERTY), CELL)
    table = tables[RECOVERY]["rise_constraint"]
    if not isinstance(table, Table):
        raise SweepError(f"{LIBERTY}: the recovery of RESETN is not a two-index table")
    return bilinear(table, point.reset_slew, point.clock_slew)


def test_committed_recovery_after_a_held_reset_matches_three_start_ngspice_sweep(tmp_path):
    results, wall = measure(tmp_path, SLOW, ASSERTED_STARTS)
    judge(results, summarise(results, wall, SLOW), committed_value(SLOW), ASSERTED_STARTS, "interpolated ")
