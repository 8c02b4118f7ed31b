import math
import re
import resource
import time
from concurrent.futures import ThreadPoolExecutor
from string import Template

import pytest

from intime7 import kit
from intime7.views.liberty import read_library
from sweep_runs import BAND, P, ROOT, RunError, TEMPERATURE, VDD, prepare, simulate_deck, snapshot_deck

DECK = ROOT / "tests" / "cases" / "gate_setup_sweep.sp"
LIBERTY = ROOT / "liberty" / "tt" / "ICGx2_ASAP7_75t_R.lib"
CELL = "ICGx2_ASAP7_75t_R"
SETUP = {"pin": "ENA", "related_pin": "CLK", "timing_type": "setup_rising", "when": "!SE"}
TOLERANCE = 0.5

SLEW = 20.0
RAMP = SLEW / 0.8
LOAD = 1.44
# halving or doubling this step left the settled value in place and moved the delays beside it by under 0.006 ps
STEP = 0.25

# probe: ENA rises at a fixed time and CLK follows it by the offset, then falls once GCLK has long settled
ENABLE_AT = 60.0
HIGH_TIME = 150.0
TAIL = 150.0
# the reference run observes as if its delay were this long, and is then run again on its own delay
FAR_WINDOW = 25.0

# the bracket is 0.1 ps times 2^9 wide, so nine halvings resolve the settled value
BRACKET = (12.8, 64.0)
RESOLUTION = 0.1
ACTIVE_MARGIN = 2.0

# the settled start is ngspice's operating point, which the open latch makes unique, so its probes carry no .ic;
# the active start runs 64 cycles of the flow's ASAP7 example clock once per ENA level, with both inputs then idle
# for 300 ps, and every probe starts from the node voltages at the end of that run by .ic
PERIOD = 310.0
CYCLES = 64
CLOCK_RISE = 0.35
CLOCK_FALL = 0.85
STATE_RAMP = 5.0 / 0.8
IDLE = 300.0
# a 1 ps step left every node within 0.07 mV of this one
STATE_STEP = 2.0
STATE_KEEP = 4.0

STARTS = ("settled", "active")
MEASURES = ("before", "enable_cross", "clock_cross", "delay", "high_lowest", "high_highest", "low_lowest",
            "low_highest")
REFERENCE_MEASURES = tuple(name for name in MEASURES if name != "enable_cross")


class SweepError(Exception):
    pass


class BracketError(SweepError):
    pass


# table lookup

def table_value(path, constrained=SLEW, related=SLEW):
    library = read_library(path)
    cells = library.find("cell", CELL)
    if len(cells) != 1:
        raise SweepError(f"{path} holds {len(cells)} cells named {CELL}")
    timings = [timing for pin in cells[0].find("pin", SETUP["pin"]) for timing in pin.find("timing")
               if all(timing.attributes.get(name) == SETUP[name] for name in ("related_pin", "timing_type", "when"))]
    tables = [group.table for timing in timings for group in timing.groups if group.kind == "rise_constraint"]
    if len(tables) != 1 or tables[0] is None:
        raise SweepError(f"{path} holds {len(tables)} rise_constraint tables for {SETUP} of {CELL}")
    table = tables[0]
    if constrained not in table.index_1 or related not in table.index_2:
        raise SweepError(f"{path}: ({constrained:g}, {related:g}) ps is not a point of the table "
                         f"{table.index_1} by {table.index_2}")
    return table.values[table.index_1.index(constrained)][table.index_2.index(related)]


# pure comparison

def finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SweepError(f"{name} {value!r} is not a finite number")
    return float(value)


def agrees(own, table, tolerance=TOLERANCE):
    return abs(finite(own, "own value") - finite(table, "table value")) <= tolerance


def larger_start(values):
    if set(values) != set(STARTS):
        raise SweepError(f"values for {sorted(values)} where {list(STARTS)} are needed")
    return max(STARTS, key=lambda start: finite(values[start], f"{start} value"))


def passes(captured, delay, reference):
    return captured and delay is not None and delay <= (1 + P) * reference


def bisect(probe, low, high, resolution=RESOLUTION):
    # probe(offset) gives True when the offset passes; the low end must fail and the high end pass
    points = {}
    for offset, expected in ((low, False), (high, True)):
        points[offset] = probe(offset)
        if points[offset] != expected:
            raise BracketError(f"the bracket end at {offset:.3f} ps {'passes' if points[offset] else 'fails'}, so "
                             f"({low:.3f}, {high:.3f}) ps does not hold the boundary")
    while high - low > resolution:
        middle = round((low + high) / 2, 6)
        points[middle] = probe(middle)
        low, high = (low, middle) if points[middle] else (middle, high)
    return high, points


def test_comparison_just_past_the_tolerance():
    for own, table in ((12.0, 12.49), (12.49, 12.0), (-3.0, -3.49), (-3.49, -3.0)):
        assert agrees(own, table)
    for own, table in ((12.0, 12.51), (12.51, 12.0), (-3.0, -3.51), (-3.51, -3.0)):
        assert not agrees(own, table)


@pytest.mark.parametrize("table", [None, float("nan"), float("inf"), "12.0", True])
def test_garbled_value_fails_the_comparison(table):
    with pytest.raises(SweepError, match="table value"):
        agrees(12.0, table)


@pytest.mark.parametrize("settled, active, larger", [(11.2, 12.3, "active"), (12.3, 11.2, "settled")])
def test_larger_start_is_taken_in_either_order(settled, active, larger):
    for values in ({"settled": settled, "active": active}, {"active": active, "settled": settled}):
        assert larger_start(values) == larger


@pytest.mark.parametrize("values", [{"settled": 11.2}, {"settled": 11.2, "active": None}, {}])
def test_missing_start_fails(values):
    with pytest.raises(SweepError):
        larger_start(values)


@pytest.mark.parametrize("boundary", [12.85, 30.0, 45.17, 63.95])
def test_bisection_returns_the_passing_end(boundary):
    limit, points = bisect(lambda offset: offset >= boundary, *BRACKET)
    assert boundary <= limit <= boundary + RESOLUTION
    assert max(offset for offset, passed in points.items() if not passed) > limit - RESOLUTION - 1e-9


@pytest.mark.parametrize("boundary", [10.0, 70.0])
def test_bisection_outside_the_bracket_fails(boundary):
    with pytest.raises(SweepError, match="does not hold the boundary"):
        bisect(lambda offset: offset >= boundary, *BRACKET)


def test_pushout_limit_is_ten_percent_of_the_reference():
    assert passes(True, 22.0, 20.0)
    assert not passes(True, 22.01, 20.0)
    assert not passes(False, 20.0, 20.0)
    assert not passes(True, None, 20.0)


# table files

TEMPLATE = """library (gate_setup_case) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  nom_voltage : 0.7;
  lu_table_template (constraint_template_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20");
    index_2 ("5, 10, 20");
  }
  cell (ICGx2_ASAP7_75t_R) {
    pin (ENA) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "$when";
        rise_constraint (constraint_template_3x3) {
          index_1 ("5, 10, 20");
          index_2 ("5, 10, 20");
          values ( \\
            "4.5, 5.25, 7.5", \\
            "5.75, 6.5, 8.75", \\
            "$row" \\
          );
        }
      }
    }
  }
}
"""


def case_library(folder, when="!SE", row="8.25, 9.5, 11.75"):
    path = folder / "case.lib"
    path.write_text(Template(TEMPLATE).substitute(when=when, row=row))
    return path


def test_table_value_reads_enable_transition_as_rows(tmp_path):
    path = case_library(tmp_path)
    assert table_value(path) == 11.75
    assert table_value(path, 20.0, 5.0) == 8.25
    assert table_value(path, 5.0, 20.0) == 7.5


@pytest.mark.parametrize("when, row, message", [
    ("!SE", "8.25, 9.5, eleven", "not a number"),
    ("!SE", "8.25, 9.5", "2 values where its indices give 3"),
    ("!SE", "8.25, 9.5, 11.75\", \"1, 2, 3", "4 rows where its indices give 3"),
    ("SE", "8.25, 9.5, 11.75", "0 rise_constraint tables"),
])
def test_garbled_table_fails(tmp_path, when, row, message):
    with pytest.raises((SweepError, ValueError), match=message):
        table_value(case_library(tmp_path, when, row))


def test_point_off_the_grid_fails(tmp_path):
    with pytest.raises(SweepError, match="not a point"):
        table_value(case_library(tmp_path), 40.0, 20.0)


def test_missing_table_file_fails():
    with pytest.raises(ValueError, match="no such file"):
        table_value(ROOT / "liberty" / "tt" / "nokit.lib")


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


def render(name, clock, enable, stop, step=STEP, start=0.0, held=None, mode="", measures=()):
    initial = "\n".join(f".ic v({node})={volts:.6g}" for node, volts in (held or {}).items())
    return Template(DECK.read_text()).substitute(
        name=name, models=kit.model_path("tt"), netlist="cell.sp", temperature=TEMPERATURE, vdd=f"{VDD:g}", clock=clock,
        enable=enable, load=f"{LOAD:g}", step=f"{step:g}", stop=f"{stop:.4f}", start=f"{start:.4f}", initial=initial,
        mode=mode, measures="\n".join(measures))


def probe_times(offset, window):
    # with no offset the run is the reference: ENA high throughout and one CLK pulse
    if offset is None:
        edges = [ENABLE_AT]
    else:
        edges = [ENABLE_AT, ENABLE_AT + offset]
    clock_at = edges[-1]
    times = {"clock_at": clock_at, "before": min(edges) - RAMP / 2 - 1, "fall_at": clock_at + HIGH_TIME}
    times["observe"] = max(edges) + RAMP / 2 + 4 * window
    times["fall_start"] = times["fall_at"] - RAMP / 2
    times["low_from"] = times["fall_at"] + RAMP / 2 + 4 * window
    times["stop"] = times["fall_at"] + TAIL
    if not (times["observe"] < times["fall_start"] and times["low_from"] < times["stop"]):
        raise RunError(f"observe windows {times} do not fit a {window:.3f} ps delay")
    return times


def render_probe(offset, window, held):
    times = probe_times(offset, window)
    half = f"{VDD / 2:g}"
    before = f"{times['before']:.4f}p"
    high = f"from={times['observe']:.4f}p to={times['fall_start']:.4f}p"
    low = f"from={times['low_from']:.4f}p to={times['stop']:.4f}p"
    measures = [
        f".meas tran before find v(gclk) at={before}",
        f".meas tran clock_cross when v(clk)={half} rise=1 td={before}",
        f".meas tran delay trig v(clk) val={half} rise=1 td={before} targ v(gclk) val={half} rise=1 td={before}",
        f".meas tran high_lowest min v(gclk) {high}",
        f".meas tran high_highest max v(gclk) {high}",
        f".meas tran low_lowest min v(gclk) {low}",
        f".meas tran low_highest max v(gclk) {low}",
    ]
    clock = pwl(0, [(times["clock_at"], True), (times["fall_at"], False)], RAMP)
    if offset is None:
        enable, name = pwl(1, [], RAMP), "reference"
    else:
        enable, name = pwl(0, [(ENABLE_AT, True)], RAMP), f"offset {offset:+.3f} ps"
        measures.append(f".meas tran enable_cross when v(ena)={half} rise=1 td={before}")
    return render(name, clock, enable, times["stop"], held=held, measures=measures)


def simulate(folder, name, offset, window, held=None):
    deck = folder / f"{name}.sp"
    deck.write_text(render_probe(offset, window, held))
    values, where = simulate_deck(folder, deck, MEASURES if offset is not None else REFERENCE_MEASURES)

    if abs(values["before"]) > BAND * VDD:
        raise RunError(f"{where}: GCLK at {values['before']:.3f} V before the edges, so the start does not hold it low")
    times = probe_times(offset, window)
    clock_cross = values["clock_cross"] * 1e12
    if abs(clock_cross - times["clock_at"]) > 0.01:
        raise RunError(f"{where}: CLK crosses at {clock_cross:.3f} ps where {times['clock_at']:.3f} ps is set")
    if offset is not None and abs(clock_cross - values["enable_cross"] * 1e12 - offset) > 0.01:
        raise RunError(f"{where}: ENA crosses at {values['enable_cross'] * 1e12:.3f} ps and CLK at {clock_cross:.3f} ps "
                       f"for an offset of {offset:.3f} ps")
    captured = (all(abs(values[name] - VDD) <= BAND * VDD for name in ("high_lowest", "high_highest"))
                and all(abs(values[name]) <= BAND * VDD for name in ("low_lowest", "low_highest")))
    delay = values["delay"] * 1e12 if "delay" in values else None
    return captured, delay


def history(folder, level):
    # every cell node is read at the end of the clocked run and carried into the probes by .ic
    edges = [(k * PERIOD + fraction * PERIOD, fraction == CLOCK_RISE) for k in range(CYCLES)
             for fraction in (CLOCK_RISE, CLOCK_FALL)]
    stop = CYCLES * PERIOD + IDLE
    deck = folder / f"history_enable_{level}.sp"
    deck.write_text(render(f"active history of {CYCLES} cycles, ENA held at {level}", pwl(0, edges, STATE_RAMP),
                           pwl(level, [], STATE_RAMP), stop, STATE_STEP, stop - STATE_KEEP, mode="uic"))
    values, where = snapshot_deck(folder, deck, stop)

    inputs = {"clk": 0, "ena": level, "se": 0, "gclk": 0}
    wrong = {pin: values.get(f"v({pin})") for pin, expected in inputs.items()
             if f"v({pin})" not in values or abs(values[f"v({pin})"] - expected * VDD) > BAND * VDD}
    if wrong:
        raise RunError(f"{where}: {wrong} at the end, where {inputs} (in VDD) is expected")

    # every node of the cell instance and GCLK; the device-internal nodes (named with #) take no .ic
    nodes = {}
    for key, volts in values.items():
        match = re.fullmatch(r"v\((xgate\.[^#()]+|gclk)\)", key)
        if match:
            nodes[match[1]] = volts
    expected = kit.cell_nodes(CELL, "xgate") | {"gclk"}
    if set(nodes) != expected:
        raise RunError(f"{where}: raw file holds {len(nodes)} cell nodes where the netlist has {len(expected)}, "
                       f"{sorted(set(nodes) ^ expected)[:4]} differ")
    return nodes


# search

def cpu_seconds():
    # every run of a phase has finished when this is read, so the difference is that phase's ngspice time
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def reference_delay(folder, start, held):
    # the first run finds the delay under a far window, the second observes GCLK on the windows of that delay
    captured, far = simulate(folder, f"{start}_reference_far", None, FAR_WINDOW, held)
    if not captured or far is None or far > FAR_WINDOW:
        raise SweepError(f"the {start} reference run gives capture {captured} and delay {far} ps within a "
                         f"{FAR_WINDOW:g} ps window")
    captured, delay = simulate(folder, f"{start}_reference", None, far, held)
    if delay is None or abs(delay - far) > 0.01:
        raise SweepError(f"the {start} reference delay moves from {far:.3f} to {delay} ps between its two runs")
    return captured, delay


def search(folder, start, held, reference_held, brackets):
    started = cpu_seconds()
    reference_captured, reference = reference_delay(folder, start, reference_held)
    if not reference_captured:
        raise SweepError(f"the {start} reference run fails capture on its own {reference:.3f} ps windows")

    probes = {}

    def probe(offset):
        if offset not in probes:
            probes[offset] = simulate(folder, f"{start}_{len(probes):02d}", offset, reference, held)
        return passes(*probes[offset], reference)

    for low, high in brackets:
        try:
            limit, _ = bisect(probe, low, high)
            break
        except BracketError:
            if (low, high) == brackets[-1]:
                raise
    return {"limit": limit, "reference": reference, "reference_captured": reference_captured, "probes": probes,
            "runs": 2 + len(probes), "cpu": cpu_seconds() - started}


def measure(folder):
    prepare(folder, CELL)
    started, wall = cpu_seconds(), time.monotonic()
    with ThreadPoolExecutor(max_workers=2) as pool:
        held, reference_held = pool.map(lambda level: history(folder, level), (0, 1))
    history_cpu = cpu_seconds() - started

    settled = search(folder, "settled", None, None, [BRACKET])

    # the active search starts in a narrow bracket around the settled value and widens to the full one on a miss
    narrow = (settled["limit"] - ACTIVE_MARGIN, settled["limit"] + ACTIVE_MARGIN)
    active = search(folder, "active", held, reference_held, [narrow, BRACKET])
    active["history_cpu"] = history_cpu
    return {"settled": settled, "active": active}, time.monotonic() - wall


def describe(start, result):
    captured = [offset for offset, (passed, _) in result["probes"].items() if passed]
    text = (f"{start} start: reference delay {result['reference']:.3f} ps, passes pushout from {result['limit']:.3f} ps, "
            f"lowest captured probe {min(captured):.2f} ps, {result['runs']} runs taking {result['cpu']:.1f} s of CPU time")
    if "history_cpu" in result:
        text += f" after {result['history_cpu']:.1f} s in the two histories"
    return text


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gate_setup")
    return (folder, *measure(folder))


def test_committed_setup_matches_two_start_search(measured):
    _, results, wall = measured
    limits = {start: result["limit"] for start, result in results.items()}
    larger = larger_start(limits)
    cpu = sum(result["cpu"] + result.get("history_cpu", 0.0) for result in results.values())
    summary = "\n  ".join(
        [f"setup of ENA rising against CLK rising at {SLEW:g}/{SLEW:g} ps, SE low, {LOAD:g} fF on GCLK"]
        + [describe(start, result) for start, result in results.items()]
        + [f"{sum(result['runs'] for result in results.values()) + 2} runs taking {cpu:.1f} s of CPU time in "
           f"{wall:.1f} s, the {larger} start's {limits[larger]:.3f} ps is the larger"])
    print(summary)

    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY} does not exist, so the search has no table value to compare with\n  {summary}")
    committed = table_value(LIBERTY)
    summary += f"\n  table {committed:.3f} ps, {committed - limits[larger]:+.3f} ps from the search"
    print(summary)
    assert agrees(limits[larger], committed), summary


def test_reference_captures_and_late_enable_does_not(measured):
    folder, results, _ = measured
    settled = results["settled"]
    assert settled["reference_captured"]

    # ENA rises 10 ps after CLK, with the latch already closed
    captured, delay = simulate(folder, "enable_after_clock", -10.0, settled["reference"])
    assert not captured, f"GCLK passes capture with ENA 10 ps after CLK (delay {delay} ps)"
