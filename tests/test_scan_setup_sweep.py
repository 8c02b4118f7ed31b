import re
import time
from concurrent.futures import ThreadPoolExecutor
from string import Template

import pytest

from intime7 import kit
from intime7.views.liberty import read_library
from sweep_runs import BAND, ROOT, RunError, TEMPERATURE, VDD, prepare, simulate_deck, snapshot_deck
from test_gate_setup_sweep import (ACTIVE_MARGIN, CLOCK_FALL, CLOCK_RISE, CYCLES, IDLE, PERIOD, RESOLUTION, STATE_KEEP,
                                   STATE_RAMP, STATE_STEP, BracketError, SweepError, agrees, bisect, cpu_seconds,
                                   describe, larger_start, passes, pwl)

DECK = ROOT / "tests" / "cases" / "scan_setup_sweep.sp"
LIBERTY = ROOT / "liberty" / "tt" / "SDFHx2_ASAP7_75t_R.lib"
CELL = "SDFHx2_ASAP7_75t_R"
SETUP = {"pin": "SE", "related_pin": "CLK", "timing_type": "setup_rising", "when": "!D & SI"}

SLEW = 20.0
RAMP = SLEW / 0.8
LOAD = 1.44
# halving this step left the settled limit at 16.2 ps and moved the reference and the delays beside the limit by
# under 0.003 ps
STEP = 0.25

# probe: D low and SI high throughout, SE rises at a fixed time and CLK follows it by the offset
SELECT_AT = 60.0
# the reference is a lone CLK edge with SE high from the start, observed as if its delay were this long
CLOCK_AT = 60.0
FAR_WINDOW = 80.0

# the bracket is 0.1 ps times 2^9 wide, so nine halvings resolve the settled value
BRACKET = (0.0, 51.2)
# a probe this far under the larger start's limit must fail capture or pushout
UNDER = 0.3

# loop nodes traced in the kit netlist, each named by a transistor gate on its net: the master holds net 10 (gates
# of M8 and M25) and net 11 (gates of M9 and M26), the slave net 13 (gates of M13 and the QN drivers) and net 12
# (gates of M12 and M29, its feedback)
MASTER = ("n_m8_g", "n_m9_g")
SLAVE = ("n_m13_g", "n_m12_g")

# the settled start is ngspice's operating point with the slave loop held by .ic at the stored 0 (QN high). with
# CLK low the master follows the selected input through M6 and M23 with its feedback open, so it needs no hold,
# and every loop node is measured before the edges to confirm the start
SETTLED = {f"xflop.{SLAVE[0]}": 0.0, f"xflop.{SLAVE[1]}": VDD}

MEASURES = ("before", "select_cross", "clock_cross", "delay", "observed", "highest", "lowest") + MASTER + SLAVE
REFERENCE_MEASURES = tuple(name for name in MEASURES if name != "select_cross")


def near(volts, level):
    return abs(volts - level * VDD) <= BAND * VDD


def loop_levels(select):
    # in VDD, with 0 stored and the master following SI (SE high) or D (SE low)
    return {MASTER[0]: select, MASTER[1]: 1 - select, SLAVE[0]: 0, SLAVE[1]: 1}


# table lookup

def table_value(path, constrained=SLEW, related=SLEW):
    cells = read_library(path).find("cell", CELL)
    if len(cells) != 1:
        raise SweepError(f"{path} holds {len(cells)} cells named {CELL}")
    timings = [timing for pin in cells[0].find("pin", SETUP["pin"]) for timing in pin.find("timing")
               if all(timing.attributes.get(name) == SETUP[name] for name in ("related_pin", "timing_type", "when"))]
    tables = [group.table for timing in timings for group in timing.find("rise_constraint")]
    if len(tables) != 1 or tables[0] is None:
        raise SweepError(f"{path} holds {len(tables)} rise_constraint tables for {SETUP} of {CELL}")
    table = tables[0]
    if constrained not in table.index_1 or related not in table.index_2:
        raise SweepError(f"{path}: ({constrained:g}, {related:g}) ps is not a point of the table "
                         f"{table.index_1} by {table.index_2}")
    return table.values[table.index_1.index(constrained)][table.index_2.index(related)]


# pure comparison

def test_comparison_just_past_the_tolerance():
    for own, table in ((17.3, 17.79), (17.79, 17.3), (17.3, 16.81), (16.81, 17.3)):
        assert agrees(own, table)
    for own, table in ((17.3, 17.81), (17.81, 17.3), (17.3, 16.79), (16.79, 17.3)):
        assert not agrees(own, table)


def test_rail_band_is_ten_percent_of_vdd():
    assert near(0.0699, 0) and near(0.6301, 1) and near(-0.0699, 0) and near(0.7699, 1)
    assert not near(0.0701, 0) and not near(0.6299, 1) and not near(-0.0701, 0) and not near(0.7701, 1)


@pytest.mark.parametrize("settled, active, larger", [(16.4, 17.3, "active"), (17.3, 16.4, "settled")])
def test_larger_start_is_taken_in_either_order(settled, active, larger):
    for values in ({"settled": settled, "active": active}, {"active": active, "settled": settled}):
        assert larger_start(values) == larger


@pytest.mark.parametrize("boundary", [0.05, 17.3, 51.15])
def test_bisection_over_the_bracket_returns_the_passing_end(boundary):
    limit, points = bisect(lambda offset: offset >= boundary, *BRACKET)
    assert boundary <= limit <= boundary + RESOLUTION
    assert max(offset for offset, passed in points.items() if not passed) > limit - RESOLUTION - 1e-9


@pytest.mark.parametrize("boundary", [-0.05, 51.25])
def test_bisection_outside_the_bracket_fails(boundary):
    with pytest.raises(BracketError, match="does not hold the boundary"):
        bisect(lambda offset: offset >= boundary, *BRACKET)


# table files

TEMPLATE = """library (scan_setup_case) {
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
  cell (SDFHx2_ASAP7_75t_R) {
    pin (SE) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "D & !SI";
        rise_constraint (constraint_template_3x3) {
          index_1 ("5, 10, 20");
          index_2 ("5, 10, 20");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "$when";
        rise_constraint (constraint_template_3x3) {
          index_1 ("$index");
          index_2 ("5, 10, 20");
          values ( \\
            "19.25, 18.5, 17.75", \\
            "18.75, 18.0, 17.25", \\
            "$row" \\
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("5, 10, 20");
          index_2 ("5, 10, 20");
          values ("21, 22, 23", "24, 25, 26", "27, 28, 29");
        }
      }
    }
  }
}
"""


def case_library(folder, when="!D & SI", index="5, 10, 20", row="18.0, 17.5, 16.75"):
    path = folder / "case.lib"
    path.write_text(Template(TEMPLATE).substitute(when=when, index=index, row=row))
    return path


def test_table_value_reads_the_side_state_rise_constraint(tmp_path):
    path = case_library(tmp_path)
    assert table_value(path) == 16.75
    assert table_value(path, 20.0, 5.0) == 18.0
    assert table_value(path, 5.0, 20.0) == 17.75


@pytest.mark.parametrize("when, index, row, message", [
    ("!D & SI", "5, 10, 20", "18.0, 17.5, sixteen", "not a number"),
    ("!D & SI", "5, 10, 20", "18.0, 17.5", "2 values where its indices give 3"),
    ("!D & SI", "5, 10, 20", "18.0, 17.5, 16.75\", \"1, 2, 3", "4 rows where its indices give 3"),
    ("!D & SI", "5, 10, 40", "18.0, 17.5, 16.75", "not a point"),
    ("D & SI", "5, 10, 20", "18.0, 17.5, 16.75", "0 rise_constraint tables"),
])
def test_garbled_table_fails(tmp_path, when, index, row, message):
    with pytest.raises((SweepError, ValueError), match=message):
        table_value(case_library(tmp_path, when, index, row))


def test_missing_table_file_fails():
    with pytest.raises(ValueError, match="no such file"):
        table_value(ROOT / "liberty" / "tt" / "nokit.lib")


# decks

def render(name, clock, select, stop, step=STEP, start=0.0, held=None, mode="", measures=()):
    initial = "\n".join(f".ic v({node})={volts:.6g}" for node, volts in (held or {}).items())
    return Template(DECK.read_text()).substitute(
        name=name, models=kit.model_path("tt"), netlist="cell.sp", temperature=TEMPERATURE, vdd=f"{VDD:g}", clock=clock,
        select=select, load=f"{LOAD:g}", step=f"{step:g}", stop=f"{stop:.4f}", start=f"{start:.4f}", initial=initial,
        mode=mode, measures="\n".join(measures))


def probe_times(offset, window):
    # with no offset the run is the reference
    edges = [CLOCK_AT] if offset is None else [SELECT_AT, SELECT_AT + offset]
    times = {"clock_at": edges[-1], "before": min(edges) - RAMP / 2 - 1}
    times["observe"] = max(edges) + RAMP / 2 + 4 * window
    times["stop"] = times["observe"] + 2 * window
    return times


def render_probe(offset, window, held):
    times = probe_times(offset, window)
    half = f"{VDD / 2:g}"
    before = f"{times['before']:.4f}p"
    observe, stop = f"{times['observe']:.4f}p", f"{times['stop']:.4f}p"
    measures = [
        f".meas tran before find v(qn) at={before}",
        f".meas tran clock_cross when v(clk)={half} rise=1 td={before}",
        f".meas tran delay trig v(clk) val={half} rise=1 td={before} targ v(qn) val={half} fall=1 td={before}",
        f".meas tran observed find v(qn) at={observe}",
        f".meas tran highest max v(qn) from={observe} to={stop}",
        f".meas tran lowest min v(qn) from={observe} to={stop}",
    ] + [f".meas tran {node} find v(xflop.{node}) at={before}" for node in MASTER + SLAVE]
    clock = pwl(0, [(times["clock_at"], True)], RAMP)
    if offset is None:
        select, name = pwl(1, [], RAMP), "reference"
    else:
        select, name = pwl(0, [(SELECT_AT, True)], RAMP), f"offset {offset:+.3f} ps"
        measures.append(f".meas tran select_cross when v(se)={half} rise=1 td={before}")
    return render(name, clock, select, times["stop"], held=held, measures=measures)


def test_probe_deck_text():
    text = render_probe(17.5, 30.0, SETTLED)
    lines = text.splitlines()
    assert lines[0] == "* SDFHx2_ASAP7_75t_R setup of SE rising against CLK rising at tt, offset +17.500 ps"
    for line in [
        "vclk CLK 0 pwl(0.000000p 0 65.000000p 0 90.000000p 0.7)",
        "vse SE 0 pwl(0.000000p 0 47.500000p 0 72.500000p 0.7)",
        "vd D 0 0",
        "vsi SI 0 0.7",
        "xflop VSS VDD CLK SE D SI QN SDFHx2_ASAP7_75t_R",
        "cload QN 0 1.44f",
        ".ic v(xflop.n_m13_g)=0",
        ".ic v(xflop.n_m12_g)=0.7",
        ".tran 0.25p 270.0000p 0.0000p 0.25p ",
        ".meas tran before find v(qn) at=46.5000p",
        ".meas tran delay trig v(clk) val=0.35 rise=1 td=46.5000p targ v(qn) val=0.35 fall=1 td=46.5000p",
        ".meas tran observed find v(qn) at=210.0000p",
        ".meas tran lowest min v(qn) from=210.0000p to=270.0000p",
        ".meas tran n_m8_g find v(xflop.n_m8_g) at=46.5000p",
        ".meas tran select_cross when v(se)=0.35 rise=1 td=46.5000p",
    ]:
        assert line in lines, line
    assert lines[-1] == ".end" and "$" not in text
    assert "vse SE 0 pwl(0.000000p 0.7)" in render_probe(None, 30.0, SETTLED).splitlines()


def simulate(folder, name, offset, window, held):
    deck = folder / f"{name}.sp"
    deck.write_text(render_probe(offset, window, held))
    values, where = simulate_deck(folder, deck, REFERENCE_MEASURES if offset is None else MEASURES)

    if not near(values["before"], 1):
        raise RunError(f"{where}: QN at {values['before']:.3f} V before the edges, so the start does not store 0")
    expected = loop_levels(1 if offset is None else 0)
    loop = {node: values[node] for node in expected}
    if not all(near(volts, expected[node]) for node, volts in loop.items()):
        raise RunError(f"{where}: loop nodes {loop} before the edges where {expected} (in VDD) is expected")
    times = probe_times(offset, window)
    clock_cross = values["clock_cross"] * 1e12
    if abs(clock_cross - times["clock_at"]) > 0.01:
        raise RunError(f"{where}: CLK crosses at {clock_cross:.3f} ps where {times['clock_at']:.3f} ps is set")
    if offset is not None and abs(clock_cross - values["select_cross"] * 1e12 - offset) > 0.01:
        raise RunError(f"{where}: SE crosses at {values['select_cross'] * 1e12:.3f} ps and CLK at {clock_cross:.3f} ps "
                       f"for an offset of {offset:.3f} ps")
    captured = all(near(values[name], 0) for name in ("observed", "highest", "lowest"))
    delay = values["delay"] * 1e12 if "delay" in values else None
    return captured, delay


def history(folder, select):
    # 63 rising edges store SI (1) with SE high, then SE falls with CLK low so that the 64th edge stores D (0).
    # for the reference SE rises again after the last falling edge, and both runs then idle with CLK low.
    # the clock gate's 2 ps step is kept, because a 1 ps step left every node within 0.11 mV of it
    edges = [(k * PERIOD + fraction * PERIOD, fraction == CLOCK_RISE) for k in range(CYCLES)
             for fraction in (CLOCK_RISE, CLOCK_FALL)]
    select_edges = [((CYCLES - 1) * PERIOD, False)] + ([(CYCLES * PERIOD, True)] if select else [])
    stop = CYCLES * PERIOD + STATE_RAMP / 2 + IDLE
    deck = folder / f"history_select_{select}.sp"
    deck.write_text(render(f"active history of {CYCLES} cycles storing 0, SE ending at {select}", pwl(0, edges, STATE_RAMP),
                           pwl(1, select_edges, STATE_RAMP), stop, STATE_STEP, stop - STATE_KEEP, mode="uic"))
    values, where = snapshot_deck(folder, deck, stop)

    expected = {"clk": 0, "se": select, "d": 0, "si": 1, "qn": 1}
    expected.update({f"xflop.{node}": level for node, level in loop_levels(select).items()})
    wrong = {node: values.get(f"v({node})") for node, level in expected.items()
             if f"v({node})" not in values or not near(values[f"v({node})"], level)}
    if wrong:
        raise RunError(f"{where}: {wrong} at the end, where {expected} (in VDD) is expected")

    # every node of the cell instance and QN; the device-internal nodes (named with #) take no .ic
    nodes = {}
    for key, volts in values.items():
        match = re.fullmatch(r"v\((xflop\.[^#()]+|qn)\)", key)
        if match:
            nodes[match[1]] = volts
    names = kit.cell_nodes(CELL, "xflop") | {"qn"}
    if set(nodes) != names:
        raise RunError(f"{where}: raw file holds {len(nodes)} cell nodes where the netlist has {len(names)}, "
                       f"{sorted(set(nodes) ^ names)[:4]} differ")
    return nodes


# search

def search(folder, start, held, reference_held, brackets):
    started = cpu_seconds()
    captured, reference = simulate(folder, f"{start}_reference", None, FAR_WINDOW, reference_held)
    if not captured or reference is None or reference > FAR_WINDOW:
        raise SweepError(f"the {start} reference run gives capture {captured} and delay {reference} ps within a "
                         f"{FAR_WINDOW:g} ps window")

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
    return {"limit": limit, "reference": reference, "held": held, "probes": probes, "runs": 1 + len(probes),
            "cpu": cpu_seconds() - started}


def measure(folder):
    prepare(folder, CELL)
    started, wall = cpu_seconds(), time.monotonic()
    with ThreadPoolExecutor(max_workers=2) as pool:
        held, reference_held = pool.map(lambda select: history(folder, select), (0, 1))
    history_cpu = cpu_seconds() - started

    settled = search(folder, "settled", SETTLED, SETTLED, [BRACKET])

    # the active search starts in a narrow bracket around the settled value and widens to the full one on a miss
    narrow = (settled["limit"] - ACTIVE_MARGIN, settled["limit"] + ACTIVE_MARGIN)
    active = search(folder, "active", held, reference_held, [narrow, BRACKET])
    active["history_cpu"] = history_cpu
    return {"settled": settled, "active": active}, time.monotonic() - wall


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("scan_setup")
    return (folder, *measure(folder))


# a listed miss while SDFHx2 is not characterised at tt (fresh:liberty:SDFHx2_ASAP7_75t_R/tt/present on
# signoff/pending); once the library is committed the comparison gates as written
@pytest.mark.xfail(not LIBERTY.is_file(), reason="SDFHx2 is not characterised at tt yet", strict=True)
def test_committed_setup_matches_two_start_search(measured):
    _, results, wall = measured
    limits = {start: result["limit"] for start, result in results.items()}
    larger = larger_start(limits)
    cpu = sum(result["cpu"] + result.get("history_cpu", 0.0) for result in results.values())
    summary = "\n  ".join(
        [f"setup of SE rising against CLK rising at {SLEW:g}/{SLEW:g} ps, D low and SI high, {LOAD:g} fF on QN"]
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


def test_probe_under_the_limit_fails(measured):
    folder, results, _ = measured
    limits = {start: result["limit"] for start, result in results.items()}
    larger = larger_start(limits)
    result = results[larger]
    offset = result["limit"] - UNDER
    captured, delay = simulate(folder, "under_limit", offset, result["reference"], result["held"])
    assert not passes(captured, delay, result["reference"]), \
        (f"the {larger} start passes at {offset:.3f} ps, {UNDER:g} ps under its limit (capture {captured}, delay {delay} ps "
         f"against a {result['reference']:.3f} ps reference)")
