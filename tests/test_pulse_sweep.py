import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import pytest

from intime7 import kit
from intime7.tables import Vector
from intime7.validate.hold_sweep import capture_limit, compare
from intime7.views.liberty import find_cell, read_library
from sweep_runs import BAND, LOAD, P, ROOT, RunError, TEMPERATURE, TOLERANCE, VDD, prepare, read_measures, simulate_deck

DECK = ROOT / "tests" / "cases" / "pulse_sweep.sp"
LIBERTY = ROOT / "liberty" / "tt" / "DFFHQNx1_ASAP7_75t_R.lib"
CELL = "DFFHQNx1_ASAP7_75t_R"

SLEW = 5.0
RAMP = SLEW / 0.8
STEP = 0.5
DATA = 1

FIRST = 20.0
CONDITION_WIDTH = 40.0
CONDITION_DATA = 100.0
CONDITION_OBSERVE = 150.0
# a find at the stop time fails when the last step lands just short of it, so the loop nodes are read earlier
CONDITION_STORE = 190.0
CONDITION_STOP = 200.0
# master and slave loop nodes of the kit netlist (net 8 and its inverse net 7, net 10 and its inverse net 9)
STORAGE = ("n_m6_g", "n_m5_g", "n_m10_g", "n_m9_g")
FAR = 300.0
# the reference run has no reference yet, so its observe time assumes a delay of up to 80 ps and checks it afterwards
FAR_WINDOW = 80.0
WIDTHS = {True: [30.0 + 0.25 * k for k in range(49)], False: [14.0 + 0.25 * k for k in range(45)]}
WORKERS = min(3, len(os.sched_getaffinity(0)))

MEASURES = ("before", "first_cross", "second_cross", "delay", "observed", "highest", "lowest") + STORAGE


class TableError(Exception):
    pass


# committed table

def table_value(liberty, high, data=DATA):
    when = "D" if data else "!D"
    group = "rise_constraint" if high else "fall_constraint"
    cell = find_cell(read_library(liberty), CELL)
    timings = [timing for pin in cell.find("pin", "CLK") for timing in pin.find("timing")
               if timing.attributes.get("timing_type") == "min_pulse_width" and timing.attributes.get("when") == when]
    if len(timings) != 1:
        raise TableError(f"{liberty} holds {len(timings)} min_pulse_width timing groups with when \"{when}\" on pin CLK of "
                         f"{CELL}, where exactly one is needed to compare with the sweep")
    tables = [entry.table for entry in timings[0].find(group)]
    if len(tables) != 1 or not isinstance(tables[0], Vector):
        raise TableError(f"{liberty}: min_pulse_width of CLK with when \"{when}\" has no one-index {group} table")
    table = tables[0]
    if SLEW not in table.index_1:
        raise TableError(f"{liberty}: {SLEW:g} ps is not an index_1 point of {group} of min_pulse_width with when \"{when}\"")
    return table.values[table.index_1.index(SLEW)]


# deck and runs

def pwl(initial, edges):
    # ramps that overlap are cut where they meet, so a pulse narrower than the ramp is a clipped triangle
    points, level, previous = [(0.0, initial * VDD)], initial, None
    for middle, rising in edges:
        start, end = middle - RAMP / 2, middle + RAMP / 2
        if rising == bool(level) or start <= 0 or (previous is not None and middle <= previous):
            raise RunError(f"edge at {middle:.3f} ps does not follow the one before it")
        if previous is not None and start <= previous + RAMP / 2:
            swing = 0.5 + (middle - previous) / (2 * RAMP)
            points[-1] = ((previous + middle) / 2, (level * swing + (1 - level) * (1 - swing)) * VDD)
        else:
            points.append((start, level * VDD))
        points.append((end, (1 - level) * VDD))
        level, previous = 1 - level, middle
    return " ".join(f"{moment:.6f}p {volts:g}" for moment, volts in points)


def pulse(high, width):
    return pwl(0 if high else 1, [(FIRST, high), (FIRST + width, not high)])


def render(name, clock, data, before, observe, stop, storage_at, held=None):
    # without held nodes the run is a conditioning run and starts from uic
    initial = "\n".join(f".ic v(xflop.{node})={volts:.6g}" for node, volts in (held or {}).items())
    storage = "\n".join(f".meas tran {node} find v(xflop.{node}) at={storage_at:.4f}p" for node in STORAGE)
    return Template(DECK.read_text()).substitute(
        name=name, models=kit.model_path("tt"), netlist="cell.sp", temperature=TEMPERATURE, vdd=f"{VDD:g}",
        half=f"{VDD / 2:g}", clock=clock, data=data, load=f"{LOAD:g}", step=f"{STEP:g}", stop=f"{stop:.4f}",
        before=f"{before:.4f}", observe=f"{observe:.4f}", way="fall" if DATA else "rise", initial=initial,
        mode="" if held else "uic", storage=storage)


def run(folder, name, text, crossings):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    values, where = simulate_deck(folder, deck, MEASURES)

    found = (values["first_cross"] * 1e12, values["second_cross"] * 1e12)
    if any(abs(moment - expected) > 0.01 for moment, expected in zip(found, crossings)):
        raise RunError(f"{where}: CLK crosses half the supply at {found[0]:.3f} and {found[1]:.3f} ps, "
                       f"the deck places its edges at {crossings[0]:.3f} and {crossings[1]:.3f} ps")
    return values


def condition(folder, high):
    # the clock stores 1 - DATA and is left at its level before the probe's first edge, then D moves to DATA
    name = f"condition_{'high' if high else 'low'}"
    text = render(f"conditioning for the {'high' if high else 'low'} pulse", pulse(high, CONDITION_WIDTH),
                  pwl(1 - DATA, [(CONDITION_DATA, bool(DATA))]), FIRST - RAMP / 2 - 1, CONDITION_OBSERVE,
                  CONDITION_STOP, CONDITION_STORE)
    values = run(folder, name, text, (FIRST, FIRST + CONDITION_WIDTH))
    if not all(abs(values[measure] - DATA * VDD) <= BAND * VDD for measure in ("observed", "highest", "lowest")):
        raise RunError(f"run {folder / name}.sp: QN between {values['lowest']:.3f} and {values['highest']:.3f} V, "
                       f"conditioning did not store {1 - DATA}")
    held = {node: values[node] for node in STORAGE}
    if not all(min(volts, VDD - volts) < BAND * VDD for volts in held.values()):
        raise RunError(f"run {folder / name}.sp: loop nodes not at a rail: {held}")
    return held


def probe(folder, name, high, width, window, held):
    before = FIRST - RAMP / 2 - 1
    observe = FIRST + width + RAMP / 2 + 4 * window
    stop = observe + 2 * window
    text = render(f"{'high' if high else 'low'} pulse of {width:.3f} ps with D at {DATA}", pulse(high, width),
                  pwl(DATA, []), before, observe, stop, before, held)
    values = run(folder, name, text, (FIRST, FIRST + width))

    if abs(values["before"] - DATA * VDD) > BAND * VDD:
        raise RunError(f"run {folder / name}.sp: QN at {values['before']:.3f} V before the clock, "
                       f"the operating point did not hold {1 - DATA}")
    captured = all(abs(values[measure] - (1 - DATA) * VDD) <= BAND * VDD for measure in ("observed", "highest", "lowest"))
    delay = values["delay"] * 1e12 if "delay" in values else None
    return width, captured, delay


# driver pieces

def crossings(text, level):
    numbers = [float(word.rstrip("p")) for word in text.split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def test_wide_pulse_is_two_full_ramps():
    assert pulse(True, 10.0) == ("0.000000p 0 16.875000p 0 23.125000p 0.7 26.875000p 0.7 33.125000p 0")
    assert pulse(False, 10.0) == ("0.000000p 0.7 16.875000p 0.7 23.125000p 0 26.875000p 0 33.125000p 0.7")


@pytest.mark.parametrize("high", [True, False])
def test_narrow_pulse_is_a_clipped_triangle(high):
    text = pulse(high, 4.0)
    points = text.split()
    assert len(points) == 8
    turn, volts = float(points[4].rstrip("p")), float(points[5])
    assert turn == pytest.approx(FIRST + 2.0)
    assert volts == pytest.approx((0.82 if high else 0.18) * VDD)
    assert crossings(text, VDD / 2) == pytest.approx([FIRST, FIRST + 4.0])


def test_ramps_that_just_meet_turn_once_at_the_rail():
    assert pulse(True, RAMP) == "0.000000p 0 16.875000p 0 23.125000p 0.7 29.375000p 0"


@pytest.mark.parametrize("initial, edges", [
    (0, [(20.0, False)]),
    (0, [(20.0, True), (20.0, False)]),
    (0, [(20.0, True), (18.0, False)]),
    (1, [(20.0, False), (30.0, False)]),
    (0, [(2.0, True)]),
])
def test_edges_out_of_order_fail(initial, edges):
    with pytest.raises(RunError, match="does not follow"):
        pwl(initial, edges)


def test_constant_data_is_one_point():
    assert pwl(1, []) == "0.000000p 0.7"


GOOD = "\n".join(["  Measurements for Transient Analysis", "", "before              =  6.998812e-01",
                  "first_cross         =   2.00000e-11", "second_cross        =   5.60000e-11",
                  "delay               =  1.923407e-11 targ=  3.923407e-11 trig=  2.000000e-11",
                  "observed            =  3.104512e-05", "highest             =  4.227010e-05 at=  2.130000e-10",
                  "lowest              = -1.100274e-05 at=  1.820000e-10"]
                 + [f"{node:<20}=  {volts:e}" for node, volts in zip(STORAGE, (0.7, 1e-4, 2e-5, 0.69998))])


def test_measurements_are_read():
    values = read_measures(GOOD, "", "run good", MEASURES)
    assert values["delay"] == pytest.approx(1.923407e-11)
    assert values["n_m9_g"] == pytest.approx(0.69998)
    assert len(values) == len(MEASURES)


@pytest.mark.parametrize("line, garbled", [
    ("delay               =  1.923407e-11 targ", "delay               =  1.9234x7e-11 targ"),
    ("first_cross         =   2.00000e-11", "first_cross         =   2.00000e-"),
    ("observed            =  3.104512e-05", "observed            =   -nan"),
])
def test_garbled_measurement_line_fails(line, garbled):
    assert line in GOOD
    with pytest.raises(RunError, match="unparsed|is nan"):
        read_measures(GOOD.replace(line, garbled), "", "run garbled", MEASURES)


def test_missing_measurement_fails():
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith("n_m10_g"))
    with pytest.raises(RunError, match="n_m10_g is missing"):
        read_measures(text, "", "run short", MEASURES)


def test_only_the_delay_may_fail():
    without = "\n".join(line for line in GOOD.splitlines() if not line.startswith(("delay", "second_cross")))
    failed = ".meas tran delay trig v(clk) val=0.35 rise=1 td=15.875p targ v(qn) val=0.35 fall=1 td=15.875p failed!"
    lost = ".meas tran second_cross when v(clk)=0.35 cross=2 td=15.875p failed!"
    assert "delay" not in read_measures("\n".join(line for line in GOOD.splitlines() if not line.startswith("delay")),
                                        failed, "run uncaptured", MEASURES)
    with pytest.raises(RunError, match="second_cross failed"):
        read_measures(without, failed + "\n" + lost, "run lost edge", MEASURES)
    with pytest.raises(RunError, match="given and reported failed"):
        read_measures(GOOD, failed, "run both", MEASURES)


LIBRARY = """library (pulse_case) {
  cell (%s) {
    pin (CLK) {
      direction : input;
%s    }
  }
}
""" % (CELL, "%s")
TIMING = """      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "%s";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20");
          values ("%s");
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20");
          values ("%s");
        }
      }
"""


def test_table_value_takes_the_group_for_d_at_5_ps(tmp_path):
    liberty = tmp_path / "pulse.lib"
    liberty.write_text(LIBRARY % (TIMING % ("!D", "1, 2, 3", "4, 5, 6") + TIMING % ("D", "35.9, 40, 50", "19.1, 25, 30")))
    assert table_value(liberty, True) == 35.9
    assert table_value(liberty, False) == 19.1


def test_library_without_pulse_groups_fails(tmp_path):
    liberty = tmp_path / "pulse.lib"
    liberty.write_text(LIBRARY % (TIMING % ("!D", "1, 2, 3", "4, 5, 6")))
    with pytest.raises(TableError, match="0 min_pulse_width timing groups with when \"D\""):
        table_value(liberty, True)


# deck sweep

@pytest.mark.parametrize("high", [pytest.param(True, id="high pulse"), pytest.param(False, id="low pulse")])
def test_committed_pulse_width_matches_deck_sweep(tmp_path, high):
    committed = table_value(LIBERTY, high)
    prepare(tmp_path, CELL)
    started = time.monotonic()

    # the reference is one capturing edge from the idle operating point, and a low pulse starts from its own
    idle = condition(tmp_path, True)
    held = idle if high else condition(tmp_path, False)
    _, far_captured, reference = probe(tmp_path, "reference", True, FAR, FAR_WINDOW, idle)
    assert far_captured and reference is not None, f"the {FAR:g} ps high pulse does not capture {DATA}"
    assert reference <= FAR_WINDOW, f"reference delay {reference:.3f} ps is over the {FAR_WINDOW:g} ps window of its own run"

    widths = WIDTHS[high]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(probe, tmp_path, f"probe_{k:02d}", high, width, reference, held) for k, width in enumerate(widths)]
        points = [job.result() for job in jobs]
    wall = time.monotonic() - started

    capture = capture_limit(points)
    limit, faults = compare(points, reference, P, committed, TOLERANCE)
    runs = len(points) + (2 if high else 3)
    summary = (f"{'high' if high else 'low'} pulse of CLK with D at {DATA}, {SLEW:g} ps transition: reference delay "
               f"{reference:.3f} ps, sweep passes capture from {capture:.2f} ps and capture with pushout from {limit:.2f} ps, "
               f"table {committed:.3f} ps, difference {committed - limit:+.3f} ps, {runs} runs in {wall:.1f} s on {WORKERS} workers")
    print(summary)
    assert faults == [], summary + "\n" + "\n".join(faults)
