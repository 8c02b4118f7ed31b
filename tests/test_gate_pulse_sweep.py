import time
from concurrent.futures import ThreadPoolExecutor
from string import Template

import pytest

from intime7 import kit
from intime7.tables import Vector
from intime7.views.liberty import read_library
from sweep_runs import BAND, ROOT, RunError, TEMPERATURE, VDD, prepare, simulate_deck
from test_gate_setup_sweep import (ACTIVE_MARGIN, CELL, LOAD, RESOLUTION, BracketError, SweepError, agrees, bisect,
                                   cpu_seconds, history, larger_start, passes, pwl)

DECK = ROOT / "tests" / "cases" / "gate_pulse_sweep.sp"
LIBERTY = ROOT / "liberty" / "tt" / "ICGx2_ASAP7_75t_R.lib"
PULSE = {"pin": "CLK", "timing_type": "min_pulse_width", "when": "ENA & !SE"}

SLEW = 5.0
RAMP = SLEW / 0.8
# halving this step left the settled value at 14.2 ps and moved every probe's peak by under 0.2 mV
STEP = 0.25

# probe: CLK rises at a fixed time with ENA high and falls after the width
RISE_AT = 20.0
TAIL = 20.0
# the reference is a lone rise, observed as if its delay were this long
REFERENCE_WINDOW = 25.0

# the bracket is 0.1 ps times 2^8 wide, and its low end keeps the two ramps apart
BRACKET = (6.4, 32.0)
# at tt the 90% peak sets the limit rather than the pushout, because GCLK's delay at 14.2 ps (14.6 ps) is under the
# reference, so a pulse this much narrower must already leave a runt
RUNT = 0.3

MEASURES = ("before", "rise_cross", "fall_cross", "delay", "peak", "low_lowest", "low_highest")
REFERENCE_MEASURES = ("before", "rise_cross", "delay", "high_lowest", "high_highest")


# table lookup

def table_value(path, slew=SLEW):
    cells = read_library(path).find("cell", CELL)
    if len(cells) != 1:
        raise SweepError(f"{path} holds {len(cells)} cells named {CELL}")
    timings = [timing for pin in cells[0].find("pin", PULSE["pin"]) for timing in pin.find("timing")
               if all(timing.attributes.get(name) == PULSE[name] for name in ("timing_type", "when"))]
    tables = [group.table for timing in timings for group in timing.find("rise_constraint")]
    if len(tables) != 1 or not isinstance(tables[0], Vector):
        raise SweepError(f"{path} holds {len(tables)} one-index rise_constraint tables for {PULSE} of {CELL}")
    table = tables[0]
    if slew not in table.index_1:
        raise SweepError(f"{path}: {slew:g} ps is not an index_1 point of the pulse table {table.index_1}")
    return table.values[table.index_1.index(slew)]


def test_comparison_just_past_the_tolerance():
    for own, table in ((14.25, 14.74), (14.74, 14.25), (14.25, 14.75), (14.75, 14.25)):
        assert agrees(own, table)
    for own, table in ((14.25, 14.76), (14.76, 14.25), (14.25, 13.74), (13.74, 14.25)):
        assert not agrees(own, table)


@pytest.mark.parametrize("settled, active, larger", [(14.2, 14.3, "active"), (14.3, 14.2, "settled")])
def test_larger_start_is_taken_in_either_order(settled, active, larger):
    for values in ({"settled": settled, "active": active}, {"active": active, "settled": settled}):
        assert larger_start(values) == larger


@pytest.mark.parametrize("boundary", [6.45, 14.25, 31.95])
def test_bisection_over_the_bracket_returns_the_passing_end(boundary):
    limit, _ = bisect(lambda width: width >= boundary, *BRACKET)
    assert boundary <= limit <= boundary + RESOLUTION


# table files

TEMPLATE = """library (gate_pulse_case) {
  delay_model : table_lookup;
  time_unit : "1ps";
  lu_table_template (mpw_constraint_template_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20");
  }
  cell (ICGx2_ASAP7_75t_R) {
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "$when";
        rise_constraint (mpw_constraint_template_3) {
          index_1 ("$index");
          values ("$values");
        }
        fall_constraint (mpw_constraint_template_3) {
          index_1 ("$index");
          values ("30.5, 31, 33");
        }
      }
    }
  }
}
"""


def case_library(folder, when="ENA & !SE", index="5, 10, 20", values="14.25, 15.5, 19.75"):
    path = folder / "case.lib"
    path.write_text(Template(TEMPLATE).substitute(when=when, index=index, values=values))
    return path


def test_table_value_reads_the_rise_constraint(tmp_path):
    path = case_library(tmp_path)
    assert table_value(path) == 14.25
    assert table_value(path, 20.0) == 19.75


@pytest.mark.parametrize("when, index, values, message", [
    ("ENA & !SE", "5, 10, 20", "14.25, 15.5, fourteen", "not a number"),
    ("ENA & !SE", "5, 10, 20", "14.25, 15.5", "2 values for 3 index_1 values"),
    ("ENA & !SE", "10, 20, 40", "14.25, 15.5, 19.75", "not an index_1 point"),
    ("SE & !ENA", "5, 10, 20", "14.25, 15.5, 19.75", "0 one-index rise_constraint tables"),
])
def test_garbled_table_fails(tmp_path, when, index, values, message):
    with pytest.raises((SweepError, ValueError), match=message):
        table_value(case_library(tmp_path, when, index, values))


def test_missing_table_file_fails():
    with pytest.raises(ValueError, match="no such file"):
        table_value(ROOT / "liberty" / "tt" / "nokit.lib")


# decks

def clock_text(width):
    edges = [(RISE_AT, True)] if width is None else [(RISE_AT, True), (RISE_AT + width, False)]
    return pwl(0, edges, RAMP)


def test_pulse_is_two_full_ramps():
    assert clock_text(14.25) == "0.000000p 0 16.875000p 0 23.125000p 0.7 31.125000p 0.7 37.375000p 0"
    assert clock_text(None) == "0.000000p 0 16.875000p 0 23.125000p 0.7"


def probe_times(width, reference):
    before = RISE_AT - RAMP / 2 - 1
    if width is None:
        high_from = RISE_AT + RAMP / 2 + 4 * REFERENCE_WINDOW
        return {"before": before, "high_from": high_from, "stop": high_from + REFERENCE_WINDOW}
    low_from = RISE_AT + width + RAMP / 2 + 4 * reference
    return {"before": before, "low_from": low_from, "stop": low_from + max(reference, TAIL)}


def render_probe(name, width, reference, held):
    times = probe_times(width, reference)
    half = f"{VDD / 2:g}"
    before = f"{times['before']:.4f}p"
    measures = [
        f".meas tran before find v(gclk) at={before}",
        f".meas tran rise_cross when v(clk)={half} rise=1 td={before}",
        f".meas tran delay trig v(clk) val={half} rise=1 td={before} targ v(gclk) val={half} rise=1 td={before}",
    ]
    if width is None:
        window = f"from={times['high_from']:.4f}p to={times['stop']:.4f}p"
        measures += [f".meas tran high_lowest min v(gclk) {window}", f".meas tran high_highest max v(gclk) {window}"]
    else:
        window = f"from={times['low_from']:.4f}p to={times['stop']:.4f}p"
        measures += [f".meas tran fall_cross when v(clk)={half} fall=1 td={before}",
                     f".meas tran peak max v(gclk) from={before} to={times['stop']:.4f}p",
                     f".meas tran low_lowest min v(gclk) {window}", f".meas tran low_highest max v(gclk) {window}"]
    initial = "\n".join(f".ic v({node})={volts:.6g}" for node, volts in (held or {}).items())
    return Template(DECK.read_text()).substitute(
        name=name, models=kit.model_path("tt"), netlist="cell.sp", temperature=TEMPERATURE, vdd=f"{VDD:g}",
        clock=clock_text(width), load=f"{LOAD:g}", step=f"{STEP:g}", stop=f"{times['stop']:.4f}", initial=initial,
        measures="\n".join(measures))


def simulate(folder, name, width, reference, held=None):
    deck = folder / f"{name}.sp"
    deck.write_text(render_probe(name, width, reference, held))
    values, where = simulate_deck(folder, deck, REFERENCE_MEASURES if width is None else MEASURES)

    if abs(values["before"]) > BAND * VDD:
        raise RunError(f"{where}: GCLK at {values['before']:.3f} V before CLK rises, so the start does not hold it low")
    crossings = {"rise_cross": RISE_AT} if width is None else {"rise_cross": RISE_AT, "fall_cross": RISE_AT + width}
    for measure, expected in crossings.items():
        if abs(values[measure] * 1e12 - expected) > 0.01:
            raise RunError(f"{where}: CLK {measure} at {values[measure] * 1e12:.3f} ps where {expected:.3f} ps is set")

    delay = values["delay"] * 1e12 if "delay" in values else None
    if width is None:
        captured = all(abs(values[measure] - VDD) <= BAND * VDD for measure in ("high_lowest", "high_highest"))
        return captured, delay, values["high_highest"]
    captured = (values["peak"] >= (1 - BAND) * VDD
                and all(abs(values[measure]) <= BAND * VDD for measure in ("low_lowest", "low_highest")))
    return captured, delay, values["peak"]


# search

def search(folder, start, held, brackets):
    captured, reference, _ = simulate(folder, f"{start}_reference", None, None, held)
    if not captured or reference is None or reference > REFERENCE_WINDOW:
        raise SweepError(f"the {start} reference run gives capture {captured} and delay {reference} ps within a "
                         f"{REFERENCE_WINDOW:g} ps window")

    probes = {}

    def probe(width):
        if width not in probes:
            probes[width] = simulate(folder, f"{start}_{len(probes):02d}", width, reference, held)
        return passes(*probes[width][:2], reference)

    for low, high in brackets:
        try:
            limit, _ = bisect(probe, low, high)
            break
        except BracketError:
            if (low, high) == brackets[-1]:
                raise
    return {"limit": limit, "reference": reference, "held": held, "probes": probes, "runs": 1 + len(probes)}


def measure(folder):
    prepare(folder, CELL)
    started, wall = cpu_seconds(), time.monotonic()

    # the history is the longest run, so the settled search runs beside it
    with ThreadPoolExecutor(max_workers=1) as pool:
        state = pool.submit(history, folder, 1)
        settled = search(folder, "settled", None, [BRACKET])
        held = state.result()

    narrow = (settled["limit"] - ACTIVE_MARGIN, settled["limit"] + ACTIVE_MARGIN)
    active = search(folder, "active", held, [narrow, BRACKET])
    return {"settled": settled, "active": active}, cpu_seconds() - started, time.monotonic() - wall


def describe(start, result):
    captured = [width for width, (passed, _, _) in result["probes"].items() if passed]
    return (f"{start} start: reference delay {result['reference']:.3f} ps, passes pushout from {result['limit']:.3f} ps, "
            f"narrowest captured probe {min(captured):.3f} ps, {result['runs']} runs")


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gate_pulse")
    return (folder, *measure(folder))


def test_committed_pulse_width_matches_two_start_search(measured):
    _, results, cpu, wall = measured
    limits = {start: result["limit"] for start, result in results.items()}
    larger = larger_start(limits)
    summary = "\n  ".join(
        [f"high pulse of CLK with ENA high and SE low at {SLEW:g} ps, {LOAD:g} fF on GCLK"]
        + [describe(start, result) for start, result in results.items()]
        + [f"{sum(result['runs'] for result in results.values()) + 1} runs with the history taking {cpu:.1f} s of CPU "
           f"time in {wall:.1f} s, the {larger} start's {limits[larger]:.3f} ps is the larger"])
    print(summary)

    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY} does not exist, so the search has no table value to compare with\n  {summary}")
    committed = table_value(LIBERTY)
    summary += f"\n  table {committed:.3f} ps, {committed - limits[larger]:+.3f} ps from the search"
    print(summary)
    assert agrees(limits[larger], committed), summary


def test_runt_pulse_peaks_between_the_bands(measured):
    folder, results, _, _ = measured
    limits = {start: result["limit"] for start, result in results.items()}
    result = results[larger_start(limits)]
    width = result["limit"] - RUNT
    captured, delay, peak = simulate(folder, "runt", width, result["reference"], result["held"])
    assert BAND * VDD < peak < (1 - BAND) * VDD, f"a {width:.3f} ps pulse takes GCLK to {peak:.3f} V"
    assert not captured and not passes(captured, delay, result["reference"])
