import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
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
PIN = "SE"
RELATED_PIN = "CLK"


@dataclass(frozen=True)
class Arc:
    constraint: str
    data: int
    scan: int

    def __post_init__(self):
        if self.constraint not in ("setup", "hold") or sorted((self.data, self.scan)) != [0, 1]:
            raise SweepError(f"{self} is not a setup or hold of SE rising in a side state where D and SI differ")

    @property
    def timing_type(self):
        return f"{self.constraint}_rising"

    @property
    def levels(self):
        return (("D", self.data), ("SI", self.scan))

    @property
    def when(self):
        return " & ".join(("" if level else "!") + pin for pin, level in self.levels)

    @property
    def side(self):
        return " and ".join(f"{pin} {'high' if level else 'low'}" for pin, level in self.levels)

    @property
    def captured(self):
        # a setup probe must capture the SI that SE's rise selects, a hold probe the D that it deselects
        return self.scan if self.constraint == "setup" else self.data

    @property
    def stored(self):
        return 1 - self.captured

    @property
    def reference_select(self):
        # the reference holds SE where a far offset leaves it at the clock edge
        return 1 if self.constraint == "setup" else 0

    def selected(self, select):
        return self.scan if select else self.data


SETUP = Arc("setup", 0, 1)
INVERTING_SETUP = Arc("setup", 1, 0)
# with D high and SE low, net 14 between the mux pull-ups and M23 reaches the low master node only through the PMOS
# M23, so it decays slowly. it sat at 0.21 V after the history and at 0.04 V in the operating point, and SE's rise
# charges it from there, so the two starts' hold limits lie some 3 ps apart
INVERTING_HOLD = Arc("hold", 1, 0)

SLEW = 20.0
RAMP = SLEW / 0.8
LOAD = 1.44
# halving this step to 0.25 ps left all six limits of the three points equal and moved their references by under
# 0.002 ps, and halving it again to 0.125 ps had moved them by under 0.003 ps
STEP = 0.5

# setup probe: SE rises at a fixed time and CLK follows it by the offset
SELECT_AT = 60.0
# hold probe: CLK rises at a fixed time and SE follows it by the offset. the reference is this lone CLK edge with SE
# held, observed as if its delay were the far window
CLOCK_AT = 60.0
FAR_WINDOW = 80.0

# the setup bracket is 0.1 ps times 2^9 wide and the hold bracket 2^8, so that their halvings resolve the settled
# value. the hold bracket lies below zero, since D stays captured when SE rises shortly before CLK. a probe of the
# hold arc captured D within pushout with SE 10 ps ahead of CLK, and lost D to SI with SE 16 ps ahead
BRACKET = (0.0, 51.2)
HOLD_BRACKET = (-25.6, 0.0)
# a probe this far under the larger start's limit must fail capture or pushout
UNDER = 0.3

# loop nodes traced in the kit netlist, each named by a transistor gate on its net: the master holds net 10 (gates
# of M8 and M25) and net 11 (gates of M9 and M26), the slave net 13 (gates of M13 and the QN drivers) and net 12
# (gates of M12 and M29, its feedback)
MASTER = ("n_m8_g", "n_m9_g")
SLAVE = ("n_m13_g", "n_m12_g")

MEASURES = ("before", "select_cross", "clock_cross", "delay", "observed", "highest", "lowest") + MASTER + SLAVE
REFERENCE_MEASURES = tuple(name for name in MEASURES if name != "select_cross")


def near(volts, level):
    return abs(volts - level * VDD) <= BAND * VDD


def loop_levels(arc, select):
    # in VDD, with the arc's start value stored and the master following SI (SE high) or D (SE low)
    selected = arc.selected(select)
    return {MASTER[0]: selected, MASTER[1]: 1 - selected, SLAVE[0]: arc.stored, SLAVE[1]: 1 - arc.stored}


def settled_start(arc):
    # the settled start is ngspice's operating point with the slave loop held by .ic at the stored value. with CLK
    # low the master follows the selected input through M6 and M23 with its feedback open, so it takes no .ic,
    # and every loop node is measured before the edges to confirm the start
    return {f"xflop.{SLAVE[0]}": arc.stored * VDD, f"xflop.{SLAVE[1]}": (1 - arc.stored) * VDD}


def bracket(arc):
    return BRACKET if arc.constraint == "setup" else HOLD_BRACKET


# table lookup

def table_value(path, constrained=SLEW, related=SLEW, timing_type=SETUP.timing_type, when=SETUP.when):
    cells = read_library(path).find("cell", CELL)
    if len(cells) != 1:
        raise SweepError(f"{path} holds {len(cells)} cells named {CELL}")
    wanted = {"related_pin": RELATED_PIN, "timing_type": timing_type, "when": when}
    timings = [timing for pin in cells[0].find("pin", PIN) for timing in pin.find("timing")
               if all(timing.attributes.get(name) == value for name, value in wanted.items())]
    tables = [group.table for timing in timings for group in timing.find("rise_constraint")]
    if len(tables) != 1 or tables[0] is None:
        raise SweepError(f"{path} holds {len(tables)} rise_constraint tables for {timing_type} of {PIN} against "
                         f"{RELATED_PIN} when {when!r} in {CELL}")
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


def test_hold_comparison_just_past_the_tolerance_around_zero():
    for own, table in ((0.2, -0.29), (-0.29, 0.2), (-2.1, -1.61), (-1.61, -2.1)):
        assert agrees(own, table)
    for own, table in ((0.2, -0.31), (-0.31, 0.2), (-2.1, -1.59), (-1.59, -2.1)):
        assert not agrees(own, table)


def test_rail_band_is_ten_percent_of_vdd():
    assert near(0.0699, 0) and near(0.6301, 1) and near(-0.0699, 0) and near(0.7699, 1)
    assert not near(0.0701, 0) and not near(0.6299, 1) and not near(-0.0701, 0) and not near(0.7701, 1)


@pytest.mark.parametrize("settled, active, larger", [(16.4, 17.3, "active"), (17.3, 16.4, "settled"),
                                                     (-1.2, 0.4, "active"), (0.4, -1.2, "settled")])
def test_larger_start_is_taken_in_either_order(settled, active, larger):
    for values in ({"settled": settled, "active": active}, {"active": active, "settled": settled}):
        assert larger_start(values) == larger


@pytest.mark.parametrize("bracket, boundary", [(BRACKET, 0.05), (BRACKET, 17.3), (BRACKET, 51.15),
                                               (HOLD_BRACKET, -25.55), (HOLD_BRACKET, -11.5),
                                               (HOLD_BRACKET, -0.05), (HOLD_BRACKET, 0.0)])
def test_bisection_over_the_bracket_returns_the_passing_end(bracket, boundary):
    limit, points = bisect(lambda offset: offset >= boundary, *bracket)
    assert boundary <= limit <= boundary + RESOLUTION
    assert max(offset for offset, passed in points.items() if not passed) > limit - RESOLUTION - 1e-9


@pytest.mark.parametrize("bracket, boundary", [(BRACKET, -0.05), (BRACKET, 51.25),
                                               (HOLD_BRACKET, -25.65), (HOLD_BRACKET, 0.05)])
def test_bisection_outside_the_bracket_fails(bracket, boundary):
    with pytest.raises(BracketError, match="does not hold the boundary"):
        bisect(lambda offset: offset >= boundary, *bracket)


# arcs

def test_arcs_name_their_timing_groups():
    assert (SETUP.timing_type, SETUP.when, SETUP.side) == ("setup_rising", "!D & SI", "D low and SI high")
    assert (INVERTING_SETUP.timing_type, INVERTING_SETUP.when) == ("setup_rising", "D & !SI")
    assert (INVERTING_HOLD.timing_type, INVERTING_HOLD.when) == ("hold_rising", "D & !SI")
    assert INVERTING_HOLD.side == "D high and SI low"


def test_arcs_store_the_opposite_of_their_capture():
    # setup probes start from D's value and capture SI's, the hold probe starts from SI's and keeps D's
    assert (SETUP.stored, SETUP.captured, SETUP.reference_select) == (0, 1, 1)
    assert (INVERTING_SETUP.stored, INVERTING_SETUP.captured, INVERTING_SETUP.reference_select) == (1, 0, 1)
    assert (INVERTING_HOLD.stored, INVERTING_HOLD.captured, INVERTING_HOLD.reference_select) == (0, 1, 0)
    assert loop_levels(INVERTING_SETUP, 0) == {"n_m8_g": 1, "n_m9_g": 0, "n_m13_g": 1, "n_m12_g": 0}
    assert loop_levels(INVERTING_SETUP, 1) == {"n_m8_g": 0, "n_m9_g": 1, "n_m13_g": 1, "n_m12_g": 0}
    assert loop_levels(INVERTING_HOLD, 0) == {"n_m8_g": 1, "n_m9_g": 0, "n_m13_g": 0, "n_m12_g": 1}


@pytest.mark.parametrize("constraint, data, scan", [
    ("recovery", 1, 0), ("Setup", 0, 1), ("hold", 1, 1), ("setup", 0, 0), ("hold", 2, 0), ("setup", 1, None),
])
def test_garbled_arc_fails(constraint, data, scan):
    with pytest.raises((SweepError, TypeError)):
        Arc(constraint, data, scan)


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
        timing_type : hold_rising;
        when : "D & !SI";
        rise_constraint (constraint_template_3x3) {
          index_1 ("5, 10, 20");
          index_2 ("5, 10, 20");
          values ("-1, -2, -3", "-4, -5, -6", "-7, -8, -9.5");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("5, 10, 20");
          index_2 ("5, 10, 20");
          values ("11, 12, 13", "14, 15, 16", "17, 18, 19");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : $timing_type;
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


def case_library(folder, when="!D & SI", index="5, 10, 20", row="18.0, 17.5, 16.75", timing_type="setup_rising"):
    path = folder / "case.lib"
    path.write_text(Template(TEMPLATE).substitute(when=when, index=index, row=row, timing_type=timing_type))
    return path


def test_table_value_reads_the_side_state_rise_constraint(tmp_path):
    path = case_library(tmp_path)
    assert table_value(path) == 16.75
    assert table_value(path, 20.0, 5.0) == 18.0
    assert table_value(path, 5.0, 20.0) == 17.75


def test_table_value_tells_timing_types_and_side_states_apart(tmp_path):
    path = case_library(tmp_path)
    assert table_value(path, timing_type=INVERTING_SETUP.timing_type, when=INVERTING_SETUP.when) == 9.0
    assert table_value(path, timing_type=INVERTING_HOLD.timing_type, when=INVERTING_HOLD.when) == -9.5
    assert table_value(path, 5.0, 20.0, INVERTING_HOLD.timing_type, INVERTING_HOLD.when) == -3.0

    path = case_library(tmp_path, when="!D & SI", timing_type="hold_rising")
    assert table_value(path, timing_type="hold_rising", when="!D & SI") == 16.75
    assert table_value(path, timing_type="hold_rising", when="D & !SI") == -9.5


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


@pytest.mark.parametrize("timing_type, when, arc, message", [
    ("setup_rising", "D & !SI", INVERTING_SETUP, "2 rise_constraint tables for setup_rising"),
    ("hold_rising", "D & !SI", INVERTING_HOLD, "2 rise_constraint tables for hold_rising"),
    ("setup_rising", "!D & SI", Arc("hold", 0, 1), "0 rise_constraint tables for hold_rising"),
    ("hold_falling", "!D & SI", SETUP, "0 rise_constraint tables for setup_rising"),
])
def test_ambiguous_or_missing_timing_group_fails(tmp_path, timing_type, when, arc, message):
    path = case_library(tmp_path, when, timing_type=timing_type)
    with pytest.raises(SweepError, match=message):
        table_value(path, timing_type=arc.timing_type, when=arc.when)


def test_missing_table_file_fails():
    with pytest.raises(ValueError, match="no such file"):
        table_value(ROOT / "liberty" / "tt" / "nokit.lib")


# decks

def render(arc, name, clock, select, stop, step=STEP, start=0.0, held=None, mode="", measures=()):
    initial = "\n".join(f".ic v({node})={volts:.6g}" for node, volts in (held or {}).items())
    return Template(DECK.read_text()).substitute(
        constraint=arc.constraint, name=name, models=kit.model_path("tt"), netlist="cell.sp", temperature=TEMPERATURE,
        vdd=f"{VDD:g}", clock=clock, select=select, data=f"{arc.data * VDD:g}", scan=f"{arc.scan * VDD:g}",
        load=f"{LOAD:g}", step=f"{step:g}", stop=f"{stop:.4f}", start=f"{start:.4f}", initial=initial, mode=mode,
        measures="\n".join(measures))


def probe_times(arc, offset, window):
    # with no offset the run is the reference. a setup offset is CLK's time less SE's, a hold offset SE's less CLK's
    if offset is None:
        edges = {"clock_at": CLOCK_AT}
    elif arc.constraint == "setup":
        edges = {"select_at": SELECT_AT, "clock_at": SELECT_AT + offset}
    else:
        edges = {"clock_at": CLOCK_AT, "select_at": CLOCK_AT + offset}
    times = dict(edges, before=min(edges.values()) - RAMP / 2 - 1)
    times["observe"] = max(edges.values()) + RAMP / 2 + 4 * window
    times["stop"] = times["observe"] + 2 * window
    return times


def render_probe(arc, offset, window, held):
    times = probe_times(arc, offset, window)
    half = f"{VDD / 2:g}"
    before = f"{times['before']:.4f}p"
    observe, stop = f"{times['observe']:.4f}p", f"{times['stop']:.4f}p"
    edge = "fall" if arc.captured else "rise"
    measures = [
        f".meas tran before find v(qn) at={before}",
        f".meas tran clock_cross when v(clk)={half} rise=1 td={before}",
        f".meas tran delay trig v(clk) val={half} rise=1 td={before} targ v(qn) val={half} {edge}=1 td={before}",
        f".meas tran observed find v(qn) at={observe}",
        f".meas tran highest max v(qn) from={observe} to={stop}",
        f".meas tran lowest min v(qn) from={observe} to={stop}",
    ] + [f".meas tran {node} find v(xflop.{node}) at={before}" for node in MASTER + SLAVE]
    clock = pwl(0, [(times["clock_at"], True)], RAMP)
    if offset is None:
        select, name = pwl(arc.reference_select, [], RAMP), "reference"
    else:
        select, name = pwl(0, [(times["select_at"], True)], RAMP), f"offset {offset:+.3f} ps"
        measures.append(f".meas tran select_cross when v(se)={half} rise=1 td={before}")
    return render(arc, name, clock, select, times["stop"], held=held, measures=measures)


def test_probe_deck_text():
    text = render_probe(SETUP, 17.5, 30.0, settled_start(SETUP))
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
        ".tran 0.5p 270.0000p 0.0000p 0.5p ",
        ".meas tran before find v(qn) at=46.5000p",
        ".meas tran delay trig v(clk) val=0.35 rise=1 td=46.5000p targ v(qn) val=0.35 fall=1 td=46.5000p",
        ".meas tran observed find v(qn) at=210.0000p",
        ".meas tran lowest min v(qn) from=210.0000p to=270.0000p",
        ".meas tran n_m8_g find v(xflop.n_m8_g) at=46.5000p",
        ".meas tran select_cross when v(se)=0.35 rise=1 td=46.5000p",
    ]:
        assert line in lines, line
    assert lines[-1] == ".end" and "$" not in text
    assert "vse SE 0 pwl(0.000000p 0.7)" in render_probe(SETUP, None, 30.0, settled_start(SETUP)).splitlines()


def test_inverting_setup_deck_text():
    text = render_probe(INVERTING_SETUP, 30.0, 30.0, settled_start(INVERTING_SETUP))
    lines = text.splitlines()
    assert lines[0] == "* SDFHx2_ASAP7_75t_R setup of SE rising against CLK rising at tt, offset +30.000 ps"
    for line in [
        "vclk CLK 0 pwl(0.000000p 0 77.500000p 0 102.500000p 0.7)",
        "vse SE 0 pwl(0.000000p 0 47.500000p 0 72.500000p 0.7)",
        "vd D 0 0.7",
        "vsi SI 0 0",
        ".ic v(xflop.n_m13_g)=0.7",
        ".ic v(xflop.n_m12_g)=0",
        ".meas tran delay trig v(clk) val=0.35 rise=1 td=46.5000p targ v(qn) val=0.35 rise=1 td=46.5000p",
        ".meas tran observed find v(qn) at=222.5000p",
    ]:
        assert line in lines, line
    assert "$" not in text
    assert "vse SE 0 pwl(0.000000p 0.7)" in render_probe(INVERTING_SETUP, None, 30.0, None).splitlines()


def test_hold_deck_text():
    text = render_probe(INVERTING_HOLD, 4.0, 30.0, settled_start(INVERTING_HOLD))
    lines = text.splitlines()
    assert lines[0] == "* SDFHx2_ASAP7_75t_R hold of SE rising against CLK rising at tt, offset +4.000 ps"
    for line in [
        "vclk CLK 0 pwl(0.000000p 0 47.500000p 0 72.500000p 0.7)",
        "vse SE 0 pwl(0.000000p 0 51.500000p 0 76.500000p 0.7)",
        "vd D 0 0.7",
        "vsi SI 0 0",
        ".ic v(xflop.n_m13_g)=0",
        ".ic v(xflop.n_m12_g)=0.7",
        ".meas tran before find v(qn) at=46.5000p",
        ".meas tran delay trig v(clk) val=0.35 rise=1 td=46.5000p targ v(qn) val=0.35 fall=1 td=46.5000p",
        ".meas tran observed find v(qn) at=196.5000p",
        ".meas tran select_cross when v(se)=0.35 rise=1 td=46.5000p",
    ]:
        assert line in lines, line

    # SE rising before CLK moves the start of the run's checks back with it
    early = render_probe(INVERTING_HOLD, -4.0, 30.0, None).splitlines()
    assert "vse SE 0 pwl(0.000000p 0 43.500000p 0 68.500000p 0.7)" in early
    assert ".meas tran before find v(qn) at=42.5000p" in early
    assert ".meas tran observed find v(qn) at=192.5000p" in early
    reference = render_probe(INVERTING_HOLD, None, 30.0, None).splitlines()
    assert "vse SE 0 pwl(0.000000p 0)" in reference and not any("select_cross" in line for line in reference)


def simulate(arc, folder, name, offset, window, held):
    deck = folder / f"{name}.sp"
    deck.write_text(render_probe(arc, offset, window, held))
    values, where = simulate_deck(folder, deck, REFERENCE_MEASURES if offset is None else MEASURES)

    if not near(values["before"], 1 - arc.stored):
        raise RunError(f"{where}: QN at {values['before']:.3f} V before the edges, so the start does not store "
                       f"{arc.stored}")
    expected = loop_levels(arc, arc.reference_select if offset is None else 0)
    loop = {node: values[node] for node in expected}
    if not all(near(volts, expected[node]) for node, volts in loop.items()):
        raise RunError(f"{where}: loop nodes {loop} before the edges where {expected} (in VDD) is expected")
    times = probe_times(arc, offset, window)
    clock_cross = values["clock_cross"] * 1e12
    if abs(clock_cross - times["clock_at"]) > 0.01:
        raise RunError(f"{where}: CLK crosses at {clock_cross:.3f} ps where {times['clock_at']:.3f} ps is set")
    if offset is not None:
        select_cross = values["select_cross"] * 1e12
        apart = clock_cross - select_cross if arc.constraint == "setup" else select_cross - clock_cross
        if abs(apart - offset) > 0.01:
            raise RunError(f"{where}: SE crosses at {select_cross:.3f} ps and CLK at {clock_cross:.3f} ps for a "
                           f"{arc.constraint} offset of {offset:.3f} ps")
    captured = all(near(values[name], 1 - arc.captured) for name in ("observed", "highest", "lowest"))
    delay = values["delay"] * 1e12 if "delay" in values else None
    return captured, delay


def render_history(arc, select, held=False):
    # 63 rising edges store the value that the probes capture, with SE selecting it, then SE turns with CLK low so
    # that the 64th edge stores the other input, the probes' start value. a run that ends with SE at its first level
    # takes SE back after the last falling edge, and every run then idles with CLK low.
    # a held history keeps SE low through all 64 edges, as the product's active start holds its data, and raises
    # it after the last falling edge for a setup's reference; with SE low a hold would store its captured value,
    # so only a setup takes it.
    # the clock gate's 2 ps step is kept, because a 1 ps step left every node within 0.11 mV of it
    edges = [(k * PERIOD + fraction * PERIOD, fraction == CLOCK_RISE) for k in range(CYCLES)
             for fraction in (CLOCK_RISE, CLOCK_FALL)]
    if held and arc.constraint != "setup":
        raise SweepError(f"a held history of SE stores the captured value of a {arc.constraint}")
    first = 0 if held else arc.reference_select
    if held:
        select_edges = [(CYCLES * PERIOD, True)] if select else []
    else:
        select_edges = [((CYCLES - 1) * PERIOD, first == 0)] + ([(CYCLES * PERIOD, first == 1)] if select == first else [])
    stop = CYCLES * PERIOD + STATE_RAMP / 2 + IDLE
    kind = "held history" if held else "active history"
    text = render(arc, f"{kind} of {CYCLES} cycles storing {arc.stored}, SE ending at {select}",
                  pwl(0, edges, STATE_RAMP), pwl(first, select_edges, STATE_RAMP), stop, STATE_STEP, stop - STATE_KEEP,
                  mode="uic")
    return text, stop


def history(arc, folder, select, held=False):
    text, stop = render_history(arc, select, held)
    deck = folder / f"history_select_{select}{'_held' if held else ''}.sp"
    deck.write_text(text)
    values, where = snapshot_deck(folder, deck, stop)

    expected = {"clk": 0, "se": select, "d": arc.data, "si": arc.scan, "qn": 1 - arc.stored}
    expected.update({f"xflop.{node}": level for node, level in loop_levels(arc, select).items()})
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


def test_history_deck_text():
    # SE selects the captured value for 63 edges and the start value for the last, then the hold's probes and
    # the setups' references take SE back
    decks = {(arc, select): render_history(arc, select)[0].splitlines()
             for arc, select in ((SETUP, 0), (SETUP, 1), (INVERTING_HOLD, 0))}
    assert "vse SE 0 pwl(0.000000p 0.7 19526.875000p 0.7 19533.125000p 0)" in decks[SETUP, 0]
    assert "vse SE 0 pwl(0.000000p 0.7 19526.875000p 0.7 19533.125000p 0 19836.875000p 0 19843.125000p 0.7)" \
        in decks[SETUP, 1]
    assert "vse SE 0 pwl(0.000000p 0 19526.875000p 0 19533.125000p 0.7 19836.875000p 0.7 19843.125000p 0)" \
        in decks[INVERTING_HOLD, 0]
    assert decks[INVERTING_HOLD, 0][0] == ("* SDFHx2_ASAP7_75t_R hold of SE rising against CLK rising at tt, active "
                                           "history of 64 cycles storing 0, SE ending at 0")
    assert "vd D 0 0.7" in decks[INVERTING_HOLD, 0] and "vsi SI 0 0" in decks[INVERTING_HOLD, 0]
    assert render_history(INVERTING_HOLD, 0)[1] == 64 * 310.0 + 3.125 + 300.0


def test_held_history_keeps_se_low_through_every_edge():
    probe = render_history(INVERTING_SETUP, 0, held=True)[0].splitlines()
    reference = render_history(INVERTING_SETUP, 1, held=True)[0].splitlines()
    assert "vse SE 0 pwl(0.000000p 0)" in probe
    assert "vse SE 0 pwl(0.000000p 0 19836.875000p 0 19843.125000p 0.7)" in reference
    assert probe[0].endswith("held history of 64 cycles storing 1, SE ending at 0")
    with pytest.raises(SweepError, match="held history"):
        render_history(INVERTING_HOLD, 0, held=True)


# search

def search(arc, folder, start, held, reference_held, brackets):
    started = cpu_seconds()
    captured, reference = simulate(arc, folder, f"{start}_reference", None, FAR_WINDOW, reference_held)
    if not captured or reference is None or reference > FAR_WINDOW:
        raise SweepError(f"the {start} reference run gives capture {captured} and delay {reference} ps within a "
                         f"{FAR_WINDOW:g} ps window")

    probes = {}

    def probe(offset):
        if offset not in probes:
            probes[offset] = simulate(arc, folder, f"{start}_{len(probes):02d}", offset, reference, held)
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


def measure(arc, folder, held=False):
    prepare(folder, CELL)
    started, wall = cpu_seconds(), time.monotonic()

    # the hold's probes and reference share one history, since SE stays low in both until the clock edge
    selects = sorted({0, arc.reference_select})
    with ThreadPoolExecutor(max_workers=2) as pool:
        histories = dict(zip(selects, pool.map(lambda select: history(arc, folder, select, held), selects)))
    history_cpu = cpu_seconds() - started

    held = settled_start(arc)
    settled = search(arc, folder, "settled", held, held, [bracket(arc)])

    # the active search starts in a narrow bracket around the settled value and widens to the full one on a miss
    narrow = (settled["limit"] - ACTIVE_MARGIN, settled["limit"] + ACTIVE_MARGIN)
    active = search(arc, folder, "active", histories[0], histories[arc.reference_select], [narrow, bracket(arc)])
    active["history_cpu"] = history_cpu
    active["histories"] = len(selects)
    return {"settled": settled, "active": active}, time.monotonic() - wall


def describe_start(start, result):
    text = describe(start, {name: value for name, value in result.items() if name != "history_cpu"})
    if "history_cpu" in result:
        histories = "the two histories" if result["histories"] == 2 else "its one history"
        text += f" after {result['history_cpu']:.1f} s in {histories}"
    return text


def test_start_description_counts_the_histories():
    result = {"limit": -8.7, "reference": 65.5, "probes": {-8.7: (True, 70.0), -8.8: (True, 73.0)}, "runs": 14,
              "cpu": 42.0}
    assert describe_start("settled", result).endswith("14 runs taking 42.0 s of CPU time")
    assert describe_start("active", dict(result, history_cpu=20.0, histories=1)).endswith(
        "42.0 s of CPU time after 20.0 s in its one history")
    assert describe_start("active", dict(result, history_cpu=37.0, histories=2)).endswith(
        "42.0 s of CPU time after 37.0 s in the two histories")


def compare_committed(arc, measured):
    _, results, wall = measured
    limits = {start: result["limit"] for start, result in results.items()}
    larger = larger_start(limits)
    cpu = sum(result["cpu"] + result.get("history_cpu", 0.0) for result in results.values())
    runs = sum(result["runs"] + result.get("histories", 0) for result in results.values())
    summary = "\n  ".join(
        [f"{arc.constraint} of SE rising against CLK rising at {SLEW:g}/{SLEW:g} ps, {arc.side}, {LOAD:g} fF on QN"]
        + [describe_start(start, result) for start, result in results.items()]
        + [f"{runs} runs taking {cpu:.1f} s of CPU time in {wall:.1f} s, the {larger} start's {limits[larger]:.3f} ps "
           f"is the larger"])
    print(summary)

    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY} does not exist, so the search has no table value to compare with\n  {summary}")
    committed = table_value(LIBERTY, timing_type=arc.timing_type, when=arc.when)
    summary += f"\n  table {committed:.3f} ps, {committed - limits[larger]:+.3f} ps from the search"
    print(summary)
    assert agrees(limits[larger], committed), summary


def probe_under_the_limit(arc, measured):
    folder, results, _ = measured
    limits = {start: result["limit"] for start, result in results.items()}
    larger = larger_start(limits)
    result = results[larger]
    offset = result["limit"] - UNDER
    captured, delay = simulate(arc, folder, "under_limit", offset, result["reference"], result["held"])
    assert not passes(captured, delay, result["reference"]), \
        (f"the {larger} start passes at {offset:.3f} ps, {UNDER:g} ps under its limit (capture {captured}, delay {delay} ps "
         f"against a {result['reference']:.3f} ps reference)")


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("scan_setup")
    return (folder, *measure(SETUP, folder))


@pytest.fixture(scope="module")
def measured_inverting_setup(tmp_path_factory):
    folder = tmp_path_factory.mktemp("scan_inverting_setup")
    return (folder, *measure(INVERTING_SETUP, folder))


@pytest.fixture(scope="module")
def measured_inverting_setup_held(tmp_path_factory):
    folder = tmp_path_factory.mktemp("scan_inverting_setup_held")
    return (folder, *measure(INVERTING_SETUP, folder, held=True))


@pytest.fixture(scope="module")
def measured_inverting_hold(tmp_path_factory):
    folder = tmp_path_factory.mktemp("scan_inverting_hold")
    return (folder, *measure(INVERTING_HOLD, folder))


# a listed miss while SDFHx2 is not characterised at tt (fresh:liberty:SDFHx2_ASAP7_75t_R/tt/present on
# signoff/pending); once the library is committed the comparisons gate as written. only the comparison's own
# failure is expected, so a search that breaks still fails
UNCHARACTERISED = pytest.mark.xfail(not LIBERTY.is_file(), reason="SDFHx2 is not characterised at tt yet",
                                    raises=pytest.fail.Exception, strict=True)


@UNCHARACTERISED
def test_committed_setup_matches_two_start_search(measured):
    compare_committed(SETUP, measured)


def test_probe_under_the_limit_fails(measured):
    probe_under_the_limit(SETUP, measured)


# a listed miss (miss:review:scan_inverting_setup_history): after 63 edges with SE high and one with SE low the
# active start reads 27.075 ps, 1.382 ps under the table's 28.457 ps, whose active start holds SE low throughout
@pytest.mark.xfail(raises=AssertionError, strict=True,
                   reason="a history with SE high for 63 cycles reads 1.382 ps under the table's active start")
def test_committed_inverting_setup_matches_two_start_search(measured_inverting_setup):
    compare_committed(INVERTING_SETUP, measured_inverting_setup)


@UNCHARACTERISED
def test_committed_inverting_setup_matches_held_history_search(measured_inverting_setup_held):
    compare_committed(INVERTING_SETUP, measured_inverting_setup_held)


def test_inverting_setup_probe_under_the_limit_fails(measured_inverting_setup):
    probe_under_the_limit(INVERTING_SETUP, measured_inverting_setup)


@UNCHARACTERISED
def test_committed_inverting_hold_matches_two_start_search(measured_inverting_hold):
    compare_committed(INVERTING_HOLD, measured_inverting_hold)


def test_inverting_hold_probe_under_the_limit_fails(measured_inverting_hold):
    probe_under_the_limit(INVERTING_HOLD, measured_inverting_hold)
