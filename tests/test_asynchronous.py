import math
from pathlib import Path

import pytest

from intime7 import cells, conventions, kit
from intime7.measure import asynchronous, characterise, flop, history
from intime7.measure.flop import Setting
from intime7.measure.search import SearchError
from intime7.simulation import Runner, SimulationError

ROOT = Path(__file__).parents[1]
DESCRIPTION = (ROOT / "cells" / "DFFASRHQNx1.toml").read_text()
CASES = ROOT / "tests" / "cases"
SHORT = "DFFASRHQNx1"


def write_cell(folder, text, name=SHORT):
    (folder / f"{name}.toml").write_text(text)
    return cells.load(name, folder)


def setting_for(folder=cells.CELLS, corner="tt", name=SHORT):
    cell = cells.load(name, folder)
    return Setting(cell, conventions.corner(corner).nom_voltage, conventions.load_index(cell.name, corner)[-1])


def runner_for(folder, cell, corner="tt"):
    return Runner(folder, conventions.corner(corner), kit.rewrite(cell.name), states=Path(folder) / "states", held=cell.released)


# description

def test_pins_force_their_values_and_both_asserted_is_the_set_state():
    cell = cells.load(SHORT)
    assert cell.released == {"RESETN": 1, "SETN": 1}
    assert cell.forced({"RESETN": 0}, 1) == 0 and cell.forced({"SETN": 0}, 0) == 1
    assert cell.forced({"RESETN": 0, "SETN": 0}, 0) == 1 and cell.forced({}, 0) == 0
    assert [characterise.delay_name(cell, arc) for arc in cell.delays] == [
        "delay", "delay_RESETN_assert", "delay_SETN_assert", "delay_SETN_release"]
    assert [asynchronous.arc_after(cell, arc) for arc in cell.delays[1:]] == [0, 1, 0]


def test_tables_name_their_side_states():
    cell = cells.load(SHORT)
    tables = {table.name: table for table in characterise.constraint_tables(cell)}
    assert tables["D_setup_rise"].when == "RESETN & SETN"
    assert tables["RESETN_recovery_rise"].when == "D & SETN" and tables["RESETN_recovery_rise"].group == "rise_constraint"
    assert tables["SETN_removal_rise"].sdf_cond == "~D & RESETN"
    assert tables["SETN_removal_rise"].timing_type(cell) == "removal_rising"
    pulses = {table.name: table for table in characterise.pulse_tables(cell)}
    assert pulses["CLK_pulse_low_D0"].when == "!D & RESETN & SETN"
    assert pulses["RESETN_pulse_CLK1_D0"].when == "CLK & !D & SETN" and pulses["RESETN_pulse_CLK1_D0"].group == "fall_constraint"
    assert len([name for name in pulses if name.startswith("SETN_pulse")]) == len(asynchronous.SIDES) == 4


def test_cells_without_asynchronous_pins_keep_their_tables():
    cell = cells.load("DFFHQNx1")
    assert cell.released == {} and cell.released_when == ""
    assert all(table.when is None for table in characterise.constraint_tables(cell))
    assert [table.when for table in characterise.pulse_tables(cell)] == ["D", "D", "!D", "!D"]


@pytest.mark.parametrize("old, new, message", [
    ('clear = "!RESETN"', 'clear = "!SETN"', "needs clear '!RESETN'"),
    ('clear_preset_var2 = "L"', 'clear_preset_var2 = "H"', "clear_preset_var1 and clear_preset_var2"),
    ('clear_preset_var1 = "H"', 'clear_preset_var1 = "N"', "clear_preset_var1 and clear_preset_var2"),
    ('edge = "assert"\ntiming_type = "preset"', 'edge = "assert"\ntiming_type = "clear"', "is preset"),
    ('timing_sense = "negative_unate"', 'timing_sense = "positive_unate"', "is negative_unate"),
    ('edge = "release"', 'edge = "fall"', "needs edge assert or release"),
    ('forces = 1', 'forces = 0', "SETN forcing 0 needs clear"),
    ('pin = "RESETN"\nlevels = ["low"]', 'pin = "RESETN"\nlevels = ["high"]', "asserts it"),
    ('pin = "SETN"\nrelated = "CLK"\nkinds', 'pin = "D"\nrelated = "CLK"\nkinds', "against the rising"),
])
def test_garbled_asynchronous_description_is_refused(tmp_path, old, new, message):
    assert old in DESCRIPTION
    with pytest.raises(cells.CellError, match=message):
        write_cell(tmp_path, DESCRIPTION.replace(old, new, 1))


def test_sequential_keys_need_an_asynchronous_pin(tmp_path):
    text = (ROOT / "cells" / "DFFHQNx1.toml").read_text().replace('functions = {QN = "IQN"}', 'functions = {QN = "IQN"}\nclear = "!D"')
    with pytest.raises(cells.CellError, match="clear needs an asynchronous pin"):
        write_cell(tmp_path, text, "DFFHQNx1")


def test_a_release_that_moves_nothing_is_refused(tmp_path):
    text = DESCRIPTION.replace('related = "SETN"\noutput = "QN"\nedge = "release"', 'related = "RESETN"\noutput = "QN"\nedge = "release"')
    with pytest.raises(cells.CellError, match="release of RESETN moves no output"):
        write_cell(tmp_path, text)


# function check

class FunctionRunner:
    folder = "fake"

    def __init__(self, setting, both):
        self.setting, self.both = setting, both

    def state(self, key, deck):
        return {}, {"v(qn)": (1 - key[0]) * self.setting.vdd}

    def run(self, deck, label, optional=()):
        cell = self.setting.cell
        stored = int(label[-1])
        levels, values = dict(cell.released), {"before": (1 - stored) * self.setting.vdd}
        for number, (pin, level) in enumerate(asynchronous.function_events(cell)):
            levels[pin] = level
            asserted = [pin for pin, level in levels.items() if level == 0]
            stored = self.both if len(asserted) == 2 else cell.forced(levels, stored)
            values[f"event{number}"] = (1 - stored) * self.setting.vdd
        return values


def test_function_check_follows_the_description():
    setting = setting_for()
    asynchronous.check_function(FunctionRunner(setting, 1), setting, {})
    with pytest.raises(SimulationError, match="after SETN moved to 0 \\(event 2\\) QN is at 0.700 V, expected 0.00 V"):
        asynchronous.check_function(FunctionRunner(setting, 0), setting, {})


def test_kit_cell_refuses_a_description_with_qn_high_when_both_are_asserted(tmp_path):
    wrong = setting_for(CASES, name="DFFASRHQNx1_both_high")
    with pytest.raises(SimulationError, match="does not act as its description says: after SETN moved to 0"):
        asynchronous.check_function(runner_for(tmp_path, wrong.cell), wrong, {"case": "both high"})
    right = setting_for()
    asynchronous.check_function(runner_for(tmp_path / "right", right.cell), right, {"case": "kit"})


# side states and the slowest of them

def side_points(values):
    return {side.name: {"settled": {"delay": value, "transition": 10.0}, "active": {"delay": value - 1.0, "transition": 11.0}}
            for side, value in zip(asynchronous.SIDES, values)}


@pytest.mark.parametrize("values, expected", [
    ([30.0, 31.0, 42.5, 42.0], 42.5),
    ([42.0, 42.5, 31.0, 30.0], 42.5),
    ([30.0, 44.0, 31.0, 30.0], 44.0),
])
def test_slowest_side_state_in_any_order(values, expected):
    assert characterise.slowest(side_points(values), "cell_rise", "case") == expected
    assert characterise.slowest(side_points(values), "rise_transition", "case") == 11.0


def test_active_start_can_be_the_slowest():
    points = side_points([30.0, 31.0, 32.0, 33.0])
    points["CLK0_D0"]["active"]["delay"] = 40.0
    assert characterise.slowest(points, "cell_fall", "case") == 40.0


def test_missing_side_state_or_start_fails():
    points = side_points([30.0, 31.0, 32.0, 33.0])
    del points["CLK1_D1"]
    with pytest.raises(SearchError, match="side states"):
        characterise.slowest(points, "cell_rise", "case")
    points = side_points([30.0, 31.0, 32.0, 33.0])
    del points["CLK1_D1"]["active"]
    with pytest.raises(SearchError, match="starts"):
        characterise.slowest(points, "cell_rise", "case")
    points = side_points([30.0, 31.0, 32.0, 33.0])
    points["CLK0_D1"]["settled"]["delay"] = None
    with pytest.raises(SearchError, match="no delay result"):
        characterise.slowest(points, "cell_rise", "case")


# decks

def test_recovery_deck_releases_before_the_clock_and_expects_capture():
    setting = setting_for()
    case = asynchronous.RecoveryCase("recovery", "RESETN", 20.0, 40.0, 0.72)
    deck, expected, before = asynchronous.recovery_deck(setting, case, 12.0, 50.0, {}, {})
    release, clock = deck.signals["RESETN"].edges[0], deck.signals["CLK"].edges[0]
    assert release.rising and clock.rising and math.isclose(clock.time - release.time, 12.0)
    assert deck.signals["D"].initial == 1 and deck.signals["SETN"].initial == 1 and deck.signals["RESETN"].initial == 0
    assert (before, expected) == (1, 0)


def test_removal_deck_releases_after_the_clock_and_expects_no_change():
    setting = setting_for()
    case = asynchronous.RecoveryCase("removal", "SETN", 320.0, 5.0, 0.72)
    deck, expected, before = asynchronous.recovery_deck(setting, case, 30.0, 50.0, {}, {})
    release, clock = deck.signals["SETN"].edges[0], deck.signals["CLK"].edges[0]
    assert math.isclose(release.time - clock.time, 30.0) and release.start >= flop.LEAD - 1e-9
    assert deck.signals["D"].initial == 0 and expected == before == 0
    names = [measure.split()[2] for measure in deck.measures]
    assert names == ["before", "observed", "highest", "lowest"]


def test_reference_is_a_lone_clock_edge_from_the_released_pin():
    setting = setting_for()
    case = asynchronous.RecoveryCase("recovery", "RESETN", 20.0, 20.0, 0.72)
    deck, expected, before = asynchronous.recovery_deck(setting, case, None, 50.0, {}, {})
    assert deck.signals["RESETN"].edges == [] and deck.signals["RESETN"].initial == 1
    assert len(deck.signals["CLK"].edges) == 1 and expected == 0
    assert asynchronous.recovery_start(setting.cell, case, released=True) == (0, 1, (("RESETN", 0), ("RESETN", 1)))
    assert asynchronous.recovery_start(setting.cell, case) == (0, 1, (("RESETN", 0),))


def test_pulse_deck_asserts_and_releases_the_pin():
    setting = setting_for()
    case = asynchronous.AsynchronousPulseCase("SETN", asynchronous.Side(1, 0), 40.0, 0.72)
    deck, expected, before = asynchronous.asynchronous_pulse_deck(setting, case, 30.0, 50.0, {}, {})
    first, second = deck.signals["SETN"].edges
    assert not first.rising and second.rising and math.isclose(second.time - first.time, 30.0)
    assert deck.signals["CLK"].initial == 1 and deck.signals["D"].initial == 0 and (before, expected) == (1, 0)
    reference, _, _ = asynchronous.asynchronous_pulse_deck(setting, case, None, 50.0, {}, {})
    assert len(reference.signals["SETN"].edges) == 1


def test_asynchronous_edge_deck_starts_from_both_asserted_for_the_release():
    setting = setting_for()
    arc = setting.cell.delays[3]
    deck, level = asynchronous.asynchronous_edge_deck(setting, arc, 20.0, 2.88, asynchronous.Side(0, 1), {}, {})
    assert deck.signals["RESETN"].initial == 0 and deck.signals["RESETN"].edges == []
    assert deck.signals["SETN"].initial == 0 and deck.signals["SETN"].edges[0].rising and level == 1


def test_side_moves_must_change_a_pin():
    cell = cells.load(SHORT)
    assert history.side_moves(cell, (("RESETN", 0), ("RESETN", 1)), 100.0, 20.0) == [(100.0, "RESETN", 0), (120.0, "RESETN", 1)]
    with pytest.raises(SimulationError, match="not a change"):
        history.side_moves(cell, (("RESETN", 1),), 100.0, 20.0)
    with pytest.raises(SimulationError, match="not a change"):
        history.side_moves(cell, (("D", 0),), 100.0, 20.0)


def test_capacitance_pulses_a_released_pin_low_first():
    setting = setting_for()
    deck = flop.capacitance_deck(setting, "SETN", 20.0, {}, {}, stored=1)
    fall, rise = sorted(deck.signals["SETN"].edges, key=lambda edge: edge.time)
    assert not fall.rising and rise.rising and fall.time < rise.time


def test_runner_holds_released_pins_that_a_deck_leaves_out(tmp_path):
    setting = setting_for()
    runner = runner_for(tmp_path, setting.cell)
    deck = flop.state_deck(setting, 1, 1, {})
    text = runner.render(deck, "held").read_text()
    assert "vRESETN RESETN 0 pwl(0.000000p 0.7)" in text and "vSETN SETN 0 pwl(0.000000p 0.7)" in text
    side = flop.state_deck(setting, 0, 1, {}, side=(("RESETN", 0),))
    text = runner.render(side, "side").read_text()
    assert text.count("vRESETN") == 1 and "vSETN SETN 0 pwl(0.000000p 0.7)" in text


# ngspice

def test_removal_probe_that_releases_before_the_clock_captures_and_fails(tmp_path):
    setting = setting_for()
    runner = runner_for(tmp_path, setting.cell)
    case = asynchronous.RecoveryCase("removal", "RESETN", 20.0, 20.0, 0.72)
    assert asynchronous.probe_recovery(runner, setting, case, 60.0, 60.0, {}) == (True, None)
    assert asynchronous.probe_recovery(runner, setting, case, -60.0, 60.0, {}) == (False, None)


def test_recovery_probe_judged_against_the_forced_value_fails(tmp_path):
    setting = setting_for()
    runner = runner_for(tmp_path, setting.cell)
    case = asynchronous.RecoveryCase("recovery", "RESETN", 20.0, 20.0, 0.72)
    stored, data, moves = asynchronous.recovery_start(setting.cell, case)
    held = flop.start_state(runner, setting, stored, data, {}, side=moves)
    deck, expected, before = asynchronous.recovery_deck(setting, case, 60.0, 60.0, {}, held)
    captured, delay = flop.judged_probe(runner, setting, deck, "recovery", expected, before, {})
    assert captured and 40.0 < delay < 80.0
    assert flop.judged_probe(runner, setting, deck, "recovery", before, before, {})[0] is False


def test_recovery_reference_is_a_lone_edge_where_doubling_never_settles(tmp_path):
    # RESETN at ss, 20 ps on both pins: the far offset doubled from 140 ps moves by 0.116, 0.163 and 0.201 ps, so
    # the reference is the lone clock edge after RESETN was asserted, released and held, from each start
    setting = setting_for(corner="ss")
    runner = runner_for(tmp_path, setting.cell, "ss")
    case = asynchronous.RecoveryCase("recovery", "RESETN", 20.0, 20.0, 0.72)
    settled = asynchronous.probe_recovery(runner, setting, case, None, 120.0, {})
    active = asynchronous.probe_recovery(runner, setting, case, None, 120.0, {}, "active")
    assert settled[0] and active[0]
    assert settled[1] == pytest.approx(91.469, abs=0.01) and active[1] == pytest.approx(92.702, abs=0.01)
    far = [asynchronous.probe_recovery(runner, setting, case, offset, 120.0, {})[1] for offset in (140.0, 280.0, 560.0, 1120.0)]
    moves = [before - after for before, after in zip(far, far[1:])]
    assert all(move > 0.1 for move in moves), far


def test_setn_asserts_over_a_low_resetn_as_well():
    # RESETN alone stores 0 (QN high) and both asserted store 1, so SETN falling moves QN in that state too
    cell = cells.load(SHORT)
    sides = asynchronous.arc_sides(cell, cell.delays[2])
    assert [side.name for side in sides[4:]] == ["CLK0_D0_RESETN0", "CLK0_D1_RESETN0", "CLK1_D0_RESETN0", "CLK1_D1_RESETN0"]
    assert asynchronous.arc_start(cell, cell.delays[2], sides[5]) == (0, (("RESETN", 0),))
    assert asynchronous.arc_after(cell, cell.delays[2], sides[5]) == 1
    # RESETN falling over a low SETN leaves QN low, so its arc keeps four side states
    assert len(asynchronous.arc_sides(cell, cell.delays[1])) == 4 and len(asynchronous.arc_sides(cell, cell.delays[3])) == 4


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_takes_a_held_side_state_in_either_order(order):
    cell = cells.load(SHORT)
    sides = asynchronous.arc_sides(cell, cell.delays[2])
    values = [30.0 + k for k in range(8)][::order]
    points = {side.name: {"settled": {"delay": value, "transition": 5.0}, "active": {"delay": value, "transition": 5.0}}
              for side, value in zip(sides, values)}
    assert characterise.slowest(points, "cell_fall", "case", sides) == 37.0
    with pytest.raises(SearchError, match="side states"):
        characterise.slowest(points, "cell_fall", "case")


@pytest.mark.parametrize("corner", ["tt", "ff", "ss"])
@pytest.mark.parametrize("pin, when", [("RESETN", "D & SETN"), ("SETN", "!D & RESETN")])
def test_recovery_and_removal_of_the_written_library_leave_no_negative_window(corner, pin, when):
    # the capture limit of recovery and the no-change limit of removal are two sides of one boundary, so their
    # sum can fall below zero by the two searches' 0.1 ps brackets at most
    from intime7.views.liberty import cell_tables, read_library

    path = ROOT / "liberty" / corner / "DFFASRHQNx1_ASAP7_75t_R.lib"
    tables = cell_tables(read_library(path), "DFFASRHQNx1_ASAP7_75t_R")
    recovery = tables[(pin, "CLK", "recovery_rising", when)]["rise_constraint"]
    removal = tables[(pin, "CLK", "removal_rising", when)]["rise_constraint"]
    assert recovery.index_1 == removal.index_1 and recovery.index_2 == removal.index_2
    sums = [a + b for row_a, row_b in zip(recovery.values, removal.values) for a, b in zip(row_a, row_b)]
    assert len(sums) == 49 and min(sums) >= -0.2, min(sums)


class ShiftedRunner(FunctionRunner):
    # moves QN after the third event, where SETN alone holds it low
    def __init__(self, setting, shift):
        super().__init__(setting, 1)
        self.shift = shift

    def run(self, deck, label, optional=()):
        values = super().run(deck, label, optional)
        values["event2"] += self.shift
        return values


@pytest.mark.parametrize("shift, passes", [(0.07 - 1e-4, True), (0.07 + 1e-4, False)])
def test_function_band_just_either_side(shift, passes):
    setting = setting_for()
    if passes:
        asynchronous.check_function(ShiftedRunner(setting, shift), setting, {})
    else:
        with pytest.raises(SimulationError, match="after RESETN moved to 1 \\(event 3\\) QN is at 0.070 V, expected 0.00 V"):
            asynchronous.check_function(ShiftedRunner(setting, shift), setting, {})


# the side states that start with a pin asserted take a third start: SETN asserting over RESETN low, and the release
@pytest.mark.parametrize("number, count, runs", [(1, 4, 8), (2, 8, 20), (3, 4, 12)])
def test_direct_asynchronous_delay_runs_every_side_state_of_its_arc(monkeypatch, number, count, runs):
    from intime7 import jobs
    from intime7.validate import unseen

    cell = cells.load(SHORT)
    state = type("State", (), {"cell": cell, "setting": None, "conventions": conventions.corner("tt"),
                               "runner": type("R", (), {"runs": 0})(), "runs": 0})()
    seen = []

    def fake(runner, setting, arc, slew, load, side, context, start):
        seen.append((side.name, start))
        return {"delay": 30.0 + len(seen), "transition": 10.0}

    monkeypatch.setattr(jobs, "worker", lambda: state)
    monkeypatch.setattr(asynchronous, "measure_asynchronous_delay", fake)
    values, _ = unseen.direct_asynchronous_delay(56.0, 17.28, number)
    sides = asynchronous.arc_sides(cell, cell.delays[number])
    assert len(seen) == runs and sorted(values) == sorted(side.name for side in sides)
    assert characterise.slowest(values, "cell_rise", "case", sides,
                                lambda side: characterise.side_starts(cell, cell.delays[number], side)) == 30.0 + runs


def test_each_omitted_table_stands_on_the_pending_list():
    from intime7 import pending

    keys = {row.key for row in pending.read(ROOT / "signoff" / "pending") if row.key.startswith("miss:omitted:")}
    described = set()
    for path in sorted((ROOT / "cells").glob("*.toml")):
        cell = cells.load(path.stem)
        described |= {f"miss:omitted:{cell.name}/{corner}/{name}" for corner, names in cell.omitted.items() for name in names}
    assert keys == described


@pytest.mark.parametrize("omitted, message", [
    ('[omitted]\nxx = ["SETN_pulse_CLK1_D0"]', "omitted tables at xx"),
    ('[omitted]\nss = []', "omitted tables at ss"),
    ('[omitted]\nss = ["SETN_pulse_CLK1_D0", "SETN_pulse_CLK1_D0"]', "omitted tables at ss"),
])
def test_garbled_omitted_list_is_refused(tmp_path, omitted, message):
    text = DESCRIPTION.split("\n[omitted]")[0] + "\n" + omitted + "\n"
    with pytest.raises(cells.CellError, match=message):
        write_cell(tmp_path, text)


def test_library_leaves_out_the_omitted_tables_and_refuses_unknown_names(monkeypatch):
    from dataclasses import replace

    from intime7 import library
    from test_unseen import written_result

    monkeypatch.setattr(library.kit, "cell_area", lambda name: 0.37908)
    result = written_result()
    result.cell = replace(result.cell, omitted={"tt": ["SETN_pulse_CLK1_D0", "RESETN_removal_rise"]})
    view = library.cell_view(result)
    timings = [(pin["name"], timing["related_pin"], timing["timing_type"], timing.get("when"))
               for pin in view["pins"] for timing in pin["timing"]]
    assert ("RESETN", "CLK", "removal_rising", "D & SETN") not in timings
    # SETN's one pulse edge is left out of its widest group, so no group of SETN may stand in for it
    assert not [timing for timing in timings if timing[0] == "SETN" and timing[2] == "min_pulse_width"]
    resetn = [timing[3] for timing in timings if timing[0] == "RESETN" and timing[2] == "min_pulse_width"]
    assert len(resetn) == 5 and resetn[-1] is None
    result.cell = replace(result.cell, omitted={"tt": ["SETN_pulse_CLK2_D0"]})
    with pytest.raises(ValueError, match="SETN_pulse_CLK2_D0"):
        library.cell_view(result)
