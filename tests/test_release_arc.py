from string import Template

import pytest

from intime7 import kit
from intime7.views.liberty import cell_tables, read_library
from sweep_runs import BAND, ROOT, TEMPERATURE, VDD, prepare, simulate_deck

DECK = ROOT / "tests" / "cases" / "release_arc.sp"
LIBERTY = ROOT / "liberty" / "tt" / "DFFASRHQNx1_ASAP7_75t_R.lib"
CELL = "DFFASRHQNx1_ASAP7_75t_R"
RELEASE = ("QN", "SETN", "preset", "!RESETN")

SLEW = 20.0
LOAD = 2.88
START = 50.0
STOP = 400.0
# signoff's arcs bound, 5% of the delay or 2 ps
PCT, PS = 5.0, 2.0


def release_delay(folder, clock, data):
    # both pins held low from the operating point, where they force QN low, then SETN rises alone
    ramp = SLEW / 0.8
    text = Template(DECK.read_text()).substitute(
        models=kit.model_path("tt"), netlist="cell.sp", temperature=TEMPERATURE, vdd=f"{VDD:g}", clock=clock, data=data,
        clock_volts=f"{clock * VDD:g}", data_volts=f"{data * VDD:g}", start=f"{START:g}", end=f"{START + ramp:g}",
        load=f"{LOAD:g}", stop=f"{STOP:g}", before=f"{START - 1:g}", half=f"{VDD / 2:g}", stop_less=f"{STOP - 1:g}")
    deck = folder / f"release_{clock}{data}.sp"
    deck.write_text(text)
    values, where = simulate_deck(folder, deck, ("before", "delay", "after"))
    assert values["before"] <= BAND * VDD, f"{where}: QN at {values['before']:.3f} V with both pins low"
    assert values["after"] >= (1 - BAND) * VDD, f"{where}: QN at {values['after']:.3f} V after SETN rose"
    return values["delay"] * 1e12


def judge(table, slowest):
    bound = max(PS, PCT / 100 * slowest)
    return abs(table - slowest) <= bound


@pytest.mark.parametrize("table, slowest, passes", [
    (100.0, 100.0, True), (104.99, 100.0, True), (105.01, 100.0, False), (94.99, 100.0, False),
    (21.99, 20.0, True), (22.01, 20.0, False), (200.0, 100.0, False), (50.0, 100.0, False),
])
def test_release_bound_just_either_side(table, slowest, passes):
    assert judge(table, slowest) is passes


def test_release_arc_table_matches_an_own_deck(tmp_path):
    # the table holds the slowest of the clock and data levels, and signoff does not simulate this arc
    prepare(tmp_path, CELL)
    delays = {(clock, data): release_delay(tmp_path, clock, data) for clock in (0, 1) for data in (0, 1)}
    slowest = max(delays.values())
    table = cell_tables(read_library(LIBERTY), CELL)[RELEASE]["cell_rise"]
    value = table.values[table.index_1.index(SLEW)][table.index_2.index(LOAD)]
    print(f"SETN release to QN at {SLEW:g} ps and {LOAD:g} fF: own deck {delays}, table {value:.3f} ps")
    assert judge(value, slowest), (value, delays)
