import dataclasses
import itertools
from pathlib import Path

import pytest

from intime7 import boolean, cells, conventions, kit
from intime7.library import cell_view
from intime7.measure import characterise, scan
from intime7.measure.characterise import Characterisation
from intime7.measure.flop import Setting
from intime7.measure.search import PointResult, SearchError
from intime7.simulation import Runner, SimulationError
from intime7.tables import Table, Vector, greater
from intime7.validate import unseen

ROOT = Path(__file__).parents[1]
SHORT = "SDFHx2"
DESCRIPTION = (ROOT / "cells" / f"{SHORT}.toml").read_text()
INPUTS = ("D", "SE", "SI")


def plain_cell():
    # the description without the tables that it leaves out at a corner, so that every group is written
    return dataclasses.replace(cells.load(SHORT), omitted={})


def write_cell(folder, text, name=SHORT):
    (folder / f"{name}.toml").write_text(text)
    return cells.load(name, folder)


# expressions

@pytest.mark.parametrize("text", ["(SE & SI) | (!SE & D)", "(D * SE * SI) + (D * !SE) + (!D * SE * SI)", "SE SI + SE' D",
                                  "!((SE & !SI) | (!SE & !D))", "(SE & SI) ^ (!SE & D)"])
def test_written_forms_of_the_mux_agree(text):
    for levels in itertools.product((0, 1), repeat=3):
        given = dict(zip(INPUTS, levels))
        wanted = given["SI"] if given["SE"] else given["D"]
        assert boolean.evaluate(text, given) == wanted


@pytest.mark.parametrize("text, message", [("(SE & SI", "unbalanced"), ("SE &", "ends where"), ("SE & Q", "names Q"),
                                           ("", "empty"), ("SE ) SI", "unexpected"), ("SE # SI", "unexpected")])
def test_garbled_expression_fails(text, message):
    with pytest.raises(boolean.ExpressionError, match=message):
        boolean.evaluate(text, {"D": 1, "SE": 0, "SI": 1})


def test_expression_level_must_be_a_bit():
    with pytest.raises(boolean.ExpressionError, match="not 0 or 1"):
        boolean.evaluate("D", {"D": 2})


# description

def test_each_pin_is_timed_in_two_side_states():
    cell = cells.load(SHORT)
    assert cell.scan and cell.data == "D" and cell.held == {"SE": 0, "SI": 0}
    tables = {table.name: table for table in characterise.constraint_tables(cell)}
    assert len(tables) == 24
    assert tables["D_setup_rise_SE0_SI1"].when == "!SE & SI" and tables["D_setup_rise_SE0_SI1"].sdf_cond == "~SE & SI"
    assert tables["SI_hold_fall_SE1_D0"].when == "SE & !D" and tables["SE_setup_rise_D1_SI0"].when == "D & !SI"
    assert tables["SE_hold_fall_D0_SI1"].timing_type(cell) == "hold_rising"
    pairs = characterise.side_pairs(list(tables.values()))
    assert len(pairs) == 12 and all(len(group) == 2 for group in pairs.values())
    assert [table.name for table in pairs["SE_setup_rise"]] == ["SE_setup_rise_D0_SI1", "SE_setup_rise_D1_SI0"]


def test_view_of_an_inverting_side_state_reads_the_pin():
    cell = cells.load(SHORT)
    inverted = cell.side_view("SE", {"D": 1, "SI": 0})
    assert inverted.data == "SE" and inverted.held == {"D": 1, "SI": 0} and inverted.outputs == {"QN": "state"}
    assert cell.side_view("SE", {"D": 0, "SI": 1}).outputs == {"QN": "!state"}
    # SE high with D high and SI low stores 0, so QN rises, which the view reads as SE's level
    assert cell.stores("SE", {"D": 1, "SI": 0}) == [1, 0] and inverted.output_level("QN", 1) == 1
    assert cell.side_view("D", {"SE": 0, "SI": 1}).outputs == {"QN": "!state"}
    with pytest.raises(cells.CellError, match="selects no change"):
        cell.side_view("D", {"SE": 1, "SI": 0})


def test_pulse_whens_are_the_next_state_and_its_complement():
    cell = cells.load(SHORT)
    pulses = characterise.pulse_tables(cell)
    assert len(pulses) == 16
    for table in pulses:
        levels = {**table.side, table.data: table.value}
        assert boolean.evaluate(cell.liberty["next_state"], levels) == table.value
        assert boolean.evaluate(table.when, levels) == 1
        assert boolean.same(table.when, f"{'' if table.value else '!'}({cell.liberty['next_state']})", list(INPUTS))
    names = {table.name for table in pulses}
    assert "CLK_pulse_low_SI0_SE1_D1" in names and "CLK_pulse_high_D1_SE0_SI0" in names


@pytest.mark.parametrize("old, new, message", [
    ("sides = [{D = 0, SI = 1}, {D = 1, SI = 0}]", "sides = [{D = 0, SI = 1}, {D = 1, SI = 1}]", "selects no change"),
    ("sides = [{D = 0, SI = 1}, {D = 1, SI = 0}]", "sides = [{D = 0, SI = 0}, {D = 1, SI = 0}]", "selects no change"),
    ("sides = [{SE = 0, SI = 1}, {SE = 0, SI = 0}]", "sides = [{SE = 1, SI = 1}, {SE = 0, SI = 0}]", "selects no change"),
    ("sides = [{SE = 0, SI = 1}, {SE = 0, SI = 0}]", "sides = [{SE = 0}, {SE = 0, SI = 0}]", "every input but CLK"),
    ("sides = [{SE = 0, SI = 1}, {SE = 0, SI = 0}]", "sides = [{SE = 0, SI = 1, D = 1}]", "every input but CLK"),
    ("sides = [{SE = 0, SI = 1}, {SE = 0, SI = 0}]", "sides = [{SE = 0, SI = 1}, {SE = 0, SI = 2}]", "every input but CLK"),
    ("sides = [{SE = 0, SI = 1}, {SE = 0, SI = 0}]", "sides = [{SE = 0, SI = 1}, {SE = 0, SI = 1}]", "repeat"),
    ("sides = [{SE = 0, SI = 1}, {SE = 0, SI = 0}]", "sides = []", "lists its side states"),
    ('next_state = "(SE & SI) | (!SE & D)"', 'next_state = "(SE & SI) | (!SE & Q)"', "every input but CLK"),
    ('next_state = "(SE & SI) | (!SE & D)"', 'next_state = "(SE & SI | (!SE & D)"', "next_state"),
    ('{pin = "SI", SE = 1, D = 1}]', '{pin = "SI", SE = 1, D = 1}, {pin = "SE", D = 1, SI = 0}]', "complement"),
    ('clock_sides = [{pin = "D", SE = 0, SI = 0}, {pin = "D", SE = 0, SI = 1}, {pin = "SI", SE = 1, D = 0}, ',
     'clock_sides = [{pin = "SI", SE = 1, D = 0}, {pin = "D", SE = 0, SI = 1}, {pin = "D", SE = 0, SI = 0}, ', "data pin"),
    ('{pin = "SI", SE = 1, D = 1}]', '{pin = "SI", SE = 1, D = 0}]', "repeat"),
    ('when = "next_state"', 'when = "D"', "pulse width"),
])
def test_garbled_scan_description_is_refused(tmp_path, old, new, message):
    assert old in DESCRIPTION
    with pytest.raises(cells.CellError, match=message):
        write_cell(tmp_path, DESCRIPTION.replace(old, new, 1))


@pytest.mark.parametrize("old, new", [
    ("sides = [{D = 0, SI = 1}, {D = 1, SI = 0}]", "sides = [{D = 0, SI = 1}]"),
    ("sides = [{D = 0, SI = 1}, {D = 1, SI = 0}]", "sides = [{D = 1, SI = 0}]"),
    ("sides = [{SE = 0, SI = 1}, {SE = 0, SI = 0}]", "sides = [{SE = 0, SI = 0}]"),
])
def test_side_state_left_out_is_refused(tmp_path, old, new):
    # with D high and SI low left out, the setup of SE falling without when would read the other side state only
    assert old in DESCRIPTION
    with pytest.raises(cells.CellError, match="selects a change in the side states"):
        write_cell(tmp_path, DESCRIPTION.replace(old, new, 1))


def test_side_states_in_another_order_are_read(tmp_path):
    text = DESCRIPTION.replace("sides = [{D = 0, SI = 1}, {D = 1, SI = 0}]", "sides = [{SI = 0, D = 1}, {SI = 1, D = 0}]", 1)
    cell = write_cell(tmp_path, text)
    assert {table.when for table in characterise.constraint_tables(cell) if table.pin == "SE"} == {"!SI & D", "SI & !D"}


@pytest.mark.parametrize("new", [
    'clock_sides = [{pin = "D", SE = 0, SI = 0}, {pin = "D", SE = 0, SI = 1}, {pin = "SI", SE = 1, D = 0}]',
    'clock_sides = [{pin = "D", SE = 0, SI = 0}, {pin = "D", SE = 0, SI = 1}, {pin = "SI", SE = 1, D = 0}, '
    '{pin = "SE", D = 0, SI = 1}]',
])
def test_clock_sides_must_capture_every_level_once(tmp_path, new):
    old = next(line for line in DESCRIPTION.splitlines() if line.startswith("clock_sides"))
    with pytest.raises(cells.CellError, match="every level of SE, D, SI exactly once"):
        write_cell(tmp_path, DESCRIPTION.replace(old, new, 1))


def test_pin_timed_twice_is_refused(tmp_path):
    old = 'pin = "SI"\nrelated = "CLK"\nkinds = ["setup", "hold"]\nsides = [{SE = 1, D = 1}, {SE = 1, D = 0}]'
    assert old in DESCRIPTION
    text = DESCRIPTION.replace(old, 'pin = "D"\nrelated = "CLK"\nkinds = ["setup", "hold"]\nsides = [{SE = 0, SI = 1}, {SE = 0, SI = 0}]', 1)
    with pytest.raises(cells.CellError, match="each input but CLK once"):
        write_cell(tmp_path, text)


# worst side state

def grid(corner, step=1.0):
    # a table whose corners all differ
    return Table([5.0, 20.0], [5.0, 20.0], [[corner, corner + step], [corner + 2 * step, corner + 3 * step]])


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0), (-3.0, -4.0), (-4.0, -3.0)])
def test_greater_takes_the_worse_side_state_in_either_order(first, second):
    one, other = grid(first), grid(second)
    for a, b in ((one, other), (other, one)):
        assert greater(a, b).values == grid(max(first, second)).values
    assert greater(Vector([5.0, 20.0], [first, 7.0]), Vector([5.0, 20.0], [second, 6.0])).values == [max(first, second), 7.0]


def test_greater_refuses_tables_on_other_indices():
    with pytest.raises(ValueError, match="different indices"):
        greater(grid(1.0), Table([5.0, 40.0], [5.0, 20.0], [[1.0, 2.0], [3.0, 4.0]]))
    with pytest.raises(ValueError, match="different indices"):
        greater(grid(1.0), Vector([5.0, 20.0], [1.0, 2.0]))


def point(value):
    return PointResult(capture=value - 1.0, pushout=value, reference_delay=50.0, far_offset=300.0, p=0.1)


def fake_result(cell, constraint_value, delay_value=lambda side, name: 70.0, pulse_value=lambda name: 30.0):
    conv = conventions.corner("tt")
    index = [5.0, 20.0]
    loads = [1.44, 2.88]
    constraints = {table.name: {(i, j): {"settled": point(constraint_value(table.name, i, j)),
                                         "active": point(constraint_value(table.name, i, j) - 0.5)}
                                for i in range(2) for j in range(2)}
                   for table in characterise.constraint_tables(cell)}
    pulses = {table.name: {(i, 0): {"settled": point(pulse_value(table.name) + i), "active": point(pulse_value(table.name) + i)}
                           for i in range(2)}
              for table in characterise.pulse_tables(cell)}
    sides = [f"{pin}_{cells.side_name(side)}" for pin, side in characterise.clock_sides(cell)]
    names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    delays = {cell.clock: {(i, j): {side: {start: {name: delay_value(side, name) + i + j for name in names}
                                           for start in ("settled", "active")}
                                    for side in sides}
                           for i in range(2) for j in range(2)}}
    capacitance = {pin: {"rise": 0.5, "fall": 0.5} for pin in cell.inputs}
    return Characterisation(cell, conv, loads, delays, capacitance, constraints, (index, index), {}, pulses, index)


def timing_groups(view, pin):
    return next(entry for entry in view["pins"] if entry["name"] == pin)["timing"]


@pytest.mark.parametrize("high_side", ["D0_SI1", "D1_SI0"])
def test_group_without_when_takes_the_worse_side_state(high_side):
    cell = plain_cell()

    def value(name, i, j):
        return 12.0 + i + 2 * j if name.endswith(high_side) else 10.0 + i + 2 * j

    view = cell_view(fake_result(cell, value))
    groups = [group for group in timing_groups(view, "SE") if group["timing_type"] == "setup_rising"]
    assert sorted(group.get("when", "") for group in groups) == ["", "!D & SI", "D & !SI"]
    worst = next(group for group in groups if "when" not in group)
    assert worst["tables"]["rise_constraint"].values == [[12.0, 14.0], [13.0, 15.0]]
    assert worst["tables"]["fall_constraint"].values == [[12.0, 14.0], [13.0, 15.0]]
    side = next(group for group in groups if group.get("when") == "D & !SI")
    assert side["sdf_cond"] == "D & ~SI"


def test_left_out_side_state_drops_the_edge_of_the_worse_group():
    cell = plain_cell()
    cell.omitted = {"tt": ["SE_setup_rise_D1_SI0"]}
    view = cell_view(fake_result(cell, lambda name, i, j: 10.0))
    groups = [group for group in timing_groups(view, "SE") if group["timing_type"] == "setup_rising"]
    worst = next(group for group in groups if "when" not in group)
    assert sorted(worst["tables"]) == ["fall_constraint"]
    side = next(group for group in groups if group.get("when") == "D & !SI")
    assert sorted(side["tables"]) == ["fall_constraint"]


def test_left_out_group_without_when_keeps_its_side_states():
    cell = plain_cell()
    cell.omitted = {"tt": ["SE_hold_rise"]}
    view = cell_view(fake_result(cell, lambda name, i, j: 10.0))
    groups = [group for group in timing_groups(view, "SE") if group["timing_type"] == "hold_rising"]
    assert sorted(group.get("when", "") for group in groups) == ["", "!D & SI", "D & !SI"]
    worst = next(group for group in groups if "when" not in group)
    assert sorted(worst["tables"]) == ["fall_constraint"]
    assert all(sorted(group["tables"]) == ["fall_constraint", "rise_constraint"] for group in groups if "when" in group)


@pytest.mark.parametrize("name", ["CLK_pulse_low_next1", "CLK_pulse_low", "CLK_pulse_low_D1_SE0_SI1"])
def test_left_out_pulse_group_goes_with_every_group_of_its_edge(name):
    # OpenSTA would take the low pulse from a group with when where the last group lacks it
    cell = plain_cell()
    cell.omitted = {"tt": [name]}
    view = cell_view(fake_result(cell, lambda name, i, j: 10.0))
    groups = [group for group in timing_groups(view, "CLK") if group["timing_type"] == "min_pulse_width"]
    assert len(groups) == 3 and "when" not in groups[-1]
    assert all(sorted(group["tables"]) == ["rise_constraint"] for group in groups)


def test_omitted_name_that_is_no_table_or_group_fails():
    cell = plain_cell()
    cell.omitted = {"tt": ["SE_hold_rise_next1"]}
    with pytest.raises(ValueError, match="SE_hold_rise_next1"):
        cell_view(fake_result(cell, lambda name, i, j: 10.0))


def test_left_out_asks_for_a_group_that_the_table_feeds():
    cell = cells.load(SHORT)
    table = next(table for table in characterise.pulse_tables(cell) if table.name == "CLK_pulse_low_D1_SE0_SI1")
    assert characterise.feeds(cell, table) == ["CLK_pulse_low_next1", "CLK_pulse_low"]
    assert characterise.left_out(cell, {"CLK_pulse_low_next1"}, table, "CLK_pulse_low")
    assert not characterise.left_out(cell, {"CLK_pulse_low"}, table, "CLK_pulse_low_next1")
    assert not characterise.left_out(cell, {"CLK_pulse_low_next1"}, table)
    with pytest.raises(ValueError, match="feeds no group"):
        characterise.left_out(cell, set(), table, "CLK_pulse_high")


@pytest.mark.parametrize("slow", ["D_SE0_SI1", "SI_SE1_D0"])
def test_clock_arc_takes_the_slowest_clock_side(slow):
    cell = plain_cell()
    view = cell_view(fake_result(cell, lambda name, i, j: 10.0, delay_value=lambda side, name: 75.0 if side == slow else 70.0))
    arc = timing_groups(view, "QN")[0]
    assert arc["timing_type"] == "rising_edge" and "when" not in arc
    assert arc["tables"]["cell_rise"].values == [[75.0, 76.0], [76.0, 77.0]]


def test_clock_arc_missing_a_side_fails():
    cell = plain_cell()
    result = fake_result(cell, lambda name, i, j: 10.0)
    del result.delays[cell.clock][0, 0]["SI_SE1_D1"]
    with pytest.raises(SearchError, match="clock sides"):
        cell_view(result)


@pytest.mark.parametrize("wide", ["CLK_pulse_high_D1_SE0_SI1", "CLK_pulse_high_SI1_SE1_D0"])
def test_pulse_width_takes_the_widest_clock_side(wide):
    cell = plain_cell()
    view = cell_view(fake_result(cell, lambda name, i, j: 10.0, pulse_value=lambda name: 33.0 if name == wide else 30.0))
    groups = [group for group in timing_groups(view, "CLK") if group["timing_type"] == "min_pulse_width"]
    assert len(groups) == 3
    one = next(group for group in groups if group.get("when") == cell.liberty["next_state"])
    zero = next(group for group in groups if group.get("when") == f"!({cell.liberty['next_state']})")
    assert one["tables"]["rise_constraint"].values == [33.0, 34.0] and one["tables"]["fall_constraint"].values == [30.0, 31.0]
    assert zero["tables"]["rise_constraint"].values == [30.0, 31.0]
    # OpenSTA takes the last group, so the one without when comes last and holds the wider value
    assert "when" not in groups[-1] and groups[-1]["tables"]["rise_constraint"].values == [33.0, 34.0]


@pytest.mark.parametrize("wide", ["CLK_pulse_low_D1_SE0_SI0", "CLK_pulse_low_SI0_SE1_D1"])
def test_pulse_group_without_when_takes_the_wider_value_in_either_order(wide):
    cell = plain_cell()
    view = cell_view(fake_result(cell, lambda name, i, j: 10.0, pulse_value=lambda name: 33.0 if name == wide else 30.0))
    last = [group for group in timing_groups(view, "CLK") if group["timing_type"] == "min_pulse_width"][-1]
    assert "when" not in last and last["tables"]["fall_constraint"].values == [33.0, 34.0]
    assert last["tables"]["rise_constraint"].values == [30.0, 31.0]


# function

def test_function_steps_capture_every_level_from_both_stored_values():
    cell = cells.load(SHORT)
    steps = scan.function_steps(cell)
    selected = [boolean.evaluate(cell.liberty["next_state"], levels) for levels in steps]
    captured = {(tuple(sorted(levels.items())), before) for levels, before in zip(steps, [0] + selected[:-1])}
    assert len(captured) == 16 and len(steps) == 24
    assert scan.expected_levels(cell, steps) == [1 - value for value in selected]


def test_function_check_fails_on_a_wrong_next_state(tmp_path):
    # a description with the select swapped is refused when read, so the wrong expectation is set on a loaded copy
    right = cells.load(SHORT)
    wrong = dataclasses.replace(right, liberty={**right.liberty, "next_state": "(!SE & SI) | (SE & D)"})
    conv = conventions.corner("tt")
    for cell, name in ((wrong, "wrong"), (right, "right")):
        setting = Setting(cell, conv.nom_voltage, conventions.load_index(cell.name, "tt")[-1])
        runner = Runner(tmp_path / name, conv, kit.rewrite(cell.name), states=tmp_path / f"{name}_states", held=cell.held)
        if cell is wrong:
            with pytest.raises(SimulationError, match="does not follow its next_state"):
                scan.check_function(runner, setting, {"cell": cell.name})
        else:
            scan.check_function(runner, setting, {"cell": cell.name})


def test_function_check_passes_at_ss(tmp_path):
    # a clock phase of one settling allowance closed the slave there before QN switched
    cell = cells.load(SHORT)
    corner = "ss"
    conv = conventions.corner(corner)
    setting = Setting(cell, conv.nom_voltage, conventions.load_index(cell.name, corner)[-1])
    runner = Runner(tmp_path, conv, kit.rewrite(cell.name), states=tmp_path / "states", held=cell.held)
    scan.check_function(runner, setting, {"cell": cell.name, "corner": corner})


# unseen points

def written_library(folder, result):
    from intime7 import library as writer
    return writer.write(result, folder, "intime7 characterise --cell SDFHx2 --corner tt")


def test_every_written_group_matches_a_described_table(tmp_path):
    cell = plain_cell()
    path = written_library(tmp_path, fake_result(cell, lambda name, i, j: 10.0 + i + j))
    pairs = unseen.matched_tables(cell, "tt", path)
    names = [table.name for table, _ in pairs]
    assert len(pairs) == 24 + 12 + 4 + 2 and len(set(names)) == len(names)
    assert {"SE_setup_rise", "SE_setup_rise_D1_SI0", "CLK_pulse_high_next1", "CLK_pulse_low_next0", "CLK_pulse_low"} <= set(names)
    group = next(table for table, _ in pairs if table.name == "CLK_pulse_low_next0")
    assert sorted(member.name for member in group.tables) == ["CLK_pulse_low_D0_SE0_SI0", "CLK_pulse_low_D0_SE0_SI1",
                                                              "CLK_pulse_low_SI0_SE1_D0", "CLK_pulse_low_SI0_SE1_D1"]


@pytest.mark.parametrize("omitted, gone, kept", [
    # a side-state table takes its group without when, and its pulse group of one next state, with it; a pulse
    # edge left out of the widest group leaves that edge of every pulse group
    (["SE_setup_rise_D1_SI0", "CLK_pulse_high_D1_SE0_SI1"],
     {"SE_setup_rise_D1_SI0", "SE_setup_rise", "CLK_pulse_high_next1", "CLK_pulse_high", "CLK_pulse_high_next0"},
     {"SE_setup_rise_D0_SI1", "CLK_pulse_low_next0", "CLK_pulse_low"}),
    # a derived group leaves out the groups that take its worst, and its side-state tables stay
    (["SE_hold_rise", "CLK_pulse_low_next1"],
     {"SE_hold_rise", "CLK_pulse_low_next1", "CLK_pulse_low", "CLK_pulse_low_next0"},
     {"SE_hold_rise_D0_SI1", "SE_hold_rise_D1_SI0", "SE_hold_fall", "CLK_pulse_high_next0", "CLK_pulse_high"}),
])
def test_left_out_tables_are_not_expected_by_the_unseen_check(tmp_path, omitted, gone, kept):
    cell = plain_cell()
    cell.omitted = {"tt": omitted}
    path = written_library(tmp_path, fake_result(cell, lambda name, i, j: 10.0 + i + j))
    names = [table.name for table, _ in unseen.matched_tables(cell, "tt", path)]
    assert len(names) == 42 - len(gone)
    assert not gone & set(names)
    assert kept <= set(names)


@pytest.mark.parametrize("text, message", [("(SE & SI) | (!SE & Q)", "nor an expression"), ("(SE & SI | (!SE & D)", "unbalanced")])
def test_garbled_next_state_when_fails(text, message):
    class Timing:
        attributes = {"when": text}

    with pytest.raises(unseen.UnseenError, match=message):
        unseen.condition(Timing(), "case", ["CLK", "D", "SE", "SI", "QN"])
    Timing.attributes = {"when": "(SE & SI) | (!SE & D)"}
    assert unseen.condition(Timing(), "case", ["CLK", "D", "SE", "SI", "QN"]) == "(SE & SI) | (!SE & D)"


@pytest.mark.parametrize("first, second", [(12.0, 10.0), (10.0, 12.0)])
def test_side_group_takes_the_worse_direct_search_in_either_order(first, second):
    view = unseen.ConstraintView("SDFHx2_ASAP7_75t_R", "tt", "SE_setup_rise", "SE", "CLK", "setup_rising", "rise_constraint",
                                 grid(10.0))
    results = [{"settled": point(first), "active": point(first - 0.5)}, {"settled": point(second - 0.5), "active": point(second)}]
    found = unseen.judged_group(view, 7.5, 7.5, results, 30, "pushout")
    assert found.direct == 12.0 and found.runs == 30
    assert found.interpolated == pytest.approx(10.0 + 2.5 / 15 * 2 + 2.5 / 15 * 1 + 0.0)


@pytest.mark.parametrize("largest", [("D0_SI1", False), ("D1_SI0", True)])
def test_capacitance_takes_the_largest_side_state_and_phase(monkeypatch, largest):
    cell = cells.load(SHORT)

    class State:
        def view(self, pin, side):
            return cells.side_name(side), None

    State.cell = cell

    def fake(runner, setting, pin, slew, context, clock_active=False, stored=0):
        big = (setting, clock_active) == largest
        return {"rise": 1.2 if big else 1.0, "fall": 0.9 if big else 1.1}

    monkeypatch.setattr(characterise.flop, "measure_capacitance", fake)
    assert characterise.scan_capacitance(State(), "SE", {}) == {"rise": 1.2, "fall": 1.1}


# seeds of the second side state

def seeds(value, gap_at=None):
    first = {(1, 1): {"settled": point(value)}}
    own = {}
    if gap_at is not None:
        first[gap_at] = {"settled": point(10.0)}
        own[gap_at] = {"settled": point(40.0)}
    return own, first


@pytest.mark.parametrize("gap_at", [(1, 0), (0, 1)])
def test_second_side_state_is_seeded_across_the_gap_at_a_neighbour(gap_at):
    own, first = seeds(12.0, gap_at)
    assert characterise.side_seed(own, first, 1, 1, "pushout") == 42.0
    assert characterise.side_seed(own, first, 1, 1, "capture") == pytest.approx(41.0)


def test_second_side_state_without_a_shared_neighbour_takes_the_first_result():
    own, first = seeds(12.0)
    assert characterise.side_seed(own, first, 1, 1, "pushout") == 12.0
    own, first = seeds(12.0, (0, 0))
    assert characterise.side_seed(own, first, 1, 1, "pushout") == 12.0
