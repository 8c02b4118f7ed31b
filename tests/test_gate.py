import dataclasses
from pathlib import Path

import pytest

from intime7 import cells, conventions, kit
from intime7.measure import characterise, gate
from intime7.measure.flop import Setting
from intime7.measure.search import SearchError
from intime7.simulation import Runner, SimulationError
from intime7.views.liberty import read_library

ROOT = Path(__file__).parents[1]
SHORT = "ICGx2"
DESCRIPTION = (ROOT / "cells" / f"{SHORT}.toml").read_text()
LIBRARY = ROOT / "liberty" / "tt" / "ICGx2_ASAP7_75t_R.lib"
VDD = 0.7


def write_cell(folder, text, name=SHORT):
    (folder / f"{name}.toml").write_text(text)
    return cells.load(name, folder)


def view_of(folder, pin="ENA", other=0, corner="tt"):
    cell = cells.load(SHORT).view(pin, other)
    conv = conventions.corner(corner)
    setting = Setting(cell, conv.nom_voltage, conventions.load_index(cell.name, corner)[-1])
    runner = Runner(Path(folder) / f"{pin}{other}", conv, kit.rewrite(cell.name), states=Path(folder) / f"states_{pin}{other}",
                    held=cell.held)
    return setting, runner


# description

def test_gate_is_timed_through_each_enable_with_the_other_low():
    cell = cells.load(SHORT)
    assert cell.kind == "clock_gate" and cell.data == "ENA" and cell.held == {"SE": 0}
    assert cell.view("SE").held == {"ENA": 0} and cell.view("SE").data == "SE" and cell.view("ENA", 1).held == {"SE": 1}
    assert cell.constraint_edge == "rise" and cell.inputs == ["ENA", "SE", "CLK"]
    tables = {table.name: table for table in characterise.constraint_tables(cell)}
    assert sorted(tables) == sorted(f"{pin}_{kind}_{way}" for pin in ("ENA", "SE") for kind in ("setup", "hold")
                                    for way in ("rise", "fall"))
    assert tables["ENA_setup_rise"].when == "!SE" and tables["SE_hold_fall"].when == "!ENA"
    assert tables["SE_hold_fall"].sdf_cond == "~ENA" and tables["ENA_hold_rise"].timing_type(cell) == "hold_rising"
    pulses = {table.name: table for table in characterise.pulse_tables(cell)}
    assert sorted(pulses) == ["CLK_pulse_high_ENA1", "CLK_pulse_high_SE1", "CLK_pulse_low_ENA0", "CLK_pulse_low_ENA1",
                              "CLK_pulse_low_SE1"]
    assert pulses["CLK_pulse_low_ENA1"].when == "ENA & !SE" and pulses["CLK_pulse_low_ENA1"].sdf_cond == "ENA & ~SE"
    assert pulses["CLK_pulse_high_SE1"].when == "SE & !ENA" and pulses["CLK_pulse_low_ENA0"].when == "!ENA & !SE"


def test_output_is_the_clock_and_the_latch():
    cell = cells.load(SHORT)
    assert cell.output_level("GCLK", 0) == 0 and cell.output_level("GCLK", 0, 1) == 0
    assert cell.output_level("GCLK", 1, 1) == 1 and cell.output_level("GCLK", 1, 0) == 0
    with pytest.raises(cells.CellError, match="needs the clock"):
        cell.output_level("GCLK", 1)
    with pytest.raises(cells.CellError, match="not an enable"):
        cell.view("CLK")
    with pytest.raises(cells.CellError, match="0 or 1"):
        cell.view("SE", 2)


def test_four_expected_outputs():
    # a rising enable set up and a falling one held give a full pulse, the other two none
    assert [gate.GateCase(kind, rising, 5, 5, 1.44).pulse for kind in ("setup", "hold") for rising in (True, False)] == \
        [True, False, False, True]


def test_side_states_of_each_arc():
    cell = cells.load(SHORT)
    names = lambda found: [side.name(cell) for side in found]
    plain, dropped = cell.delays
    assert names(gate.sides(cell)) == ["ENA1_SE0", "ENA0_SE1", "ENA1_SE1", "ENA0_SE0"]
    assert names(gate.arc_sides(cell, plain, "rise")) == ["ENA1_SE0", "ENA0_SE1", "ENA1_SE1"]
    assert names(gate.arc_sides(cell, plain, "fall")) == ["ENA1_SE0", "ENA0_SE1", "ENA1_SE1", "ENA0_SE0"]
    assert names(gate.arc_sides(cell, dropped, "fall")) == ["ENA0_SE0"] and gate.arc_sides(cell, dropped, "rise") == []
    assert gate.arc_edges(plain) == ("rise", "fall") and gate.arc_edges(dropped) == ("fall",)
    with pytest.raises(cells.CellError, match="not an enable"):
        gate.holds("!ENA & !D", {"ENA": 0, "SE": 0})


def test_function_steps_follow_the_statetable():
    # worked by hand from the moves: GCLK is high only while CLK is high with the latch at 1
    assert gate.expected_outputs(cells.load(SHORT)) == [0, 1, 1, 0, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 0, 0, 0, 0, 0, 0, 1, 0]


@pytest.mark.parametrize("row, flipped", [
    ("L L L : - : L", "L L L : - : H"), ("L L H : - : H", "L L H : - : L"), ("L H L : - : H", "L H L : - : L"),
    ("L H H : - : H", "L H H : - : L"), ("H - - : - : N", "H - - : - : L"), ("H - - : - : N", "H - - : - : H")])
def test_every_statetable_row_shows_in_the_moves(row, flipped):
    # a netlist that differs from any one row would fail the function check
    cell = cells.load(SHORT)
    table = dict(cell.liberty["statetable"], table=cell.liberty["statetable"]["table"].replace(row, flipped))
    other = dataclasses.replace(cell, liberty=dict(cell.liberty, statetable=table))
    assert gate.expected_outputs(other) != gate.expected_outputs(cell)


@pytest.mark.parametrize("old, new, message", [
    ("L H L : - : H", "L H L : - : L", "a latch open while CLK is low"),
    ("H - - : - : N", "H - - : - : L", "a latch open while CLK is low"),
    ("H - - : - : N", "H - - : N", "is not inputs : state : next"),
    ("L L H : - : H", "L X H : - : H", "is not inputs : state : next"),
    ("H - - : - : N", "H - - : - : N, L H H : - : L", "rows give IQ both"),
    ('timing_type = "combinational"\ntiming_sense = "positive_unate"', 'timing_type = "combinational"\ntiming_sense = "positive_unate"\n'
     'when = "!ENA & !SE"', "has when None"),
    ('when = "!ENA & !SE"\n\n[[constraint]]', 'when = "!CLK & !SE"\n\n[[constraint]]', "has when '!ENA & !SE'"),
    ('when = "!ENA & !SE"\nlevels = ["low"]', 'when = "!ENA & !SE"\nlevels = ["high"]', "high and low with one enable high"),
    ('when = "SE"\nlevels = ["high", "low"]', 'when = "ENA"\nlevels = ["high", "low"]', "share the when"),
    (", H - - : - : N", "", "no statetable row covers"),
    ('functions = {GCLK = "CLK & IQ"}', 'functions = {GCLK = "CLK | IQ"}', "state_function"),
    ('ENA = "clock_gate_enable_pin", SE = "clock_gate_test_pin"', 'ENA = "clock_gate_test_pin", SE = "clock_gate_enable_pin"',
     "a clock gate's pins"),
    ('enables = ["ENA", "SE"]', 'enables = ["SE", "ENA"]', "the first as data"),
    ('enables = ["ENA", "SE"]', 'enables = ["ENA"]', "two enables"),
    ('clock_edge = "rise"', 'clock_edge = "fall"', "rising clock_edge"),
    ('timing_type = "combinational_fall"\ntiming_sense = "positive_unate"', 'timing_type = "combinational_fall"\ntiming_sense = "negative_unate"',
     "positive_unate"),
    ('timing_type = "combinational"\n', 'timing_type = "rising_edge"\n', "positive_unate"),
    ('pin = "SE"\nrelated = "CLK"', 'pin = "CLK"\nrelated = "CLK"', "setup and hold of an enable"),
    ('levels = ["high", "low"]', 'levels = ["high"]', "high and low with one enable high"),
    ('latch_posedge_precontrol', 'latch_negedge_precontrol', "latch_posedge_precontrol"),
])
def test_garbled_gate_description_is_refused(tmp_path, old, new, message):
    assert old in DESCRIPTION
    with pytest.raises(cells.CellError, match=message):
        write_cell(tmp_path, DESCRIPTION.replace(old, new, 1))


def test_enables_belong_to_a_clock_gate(tmp_path):
    text = (ROOT / "cells" / "DFFHQNx1.toml").read_text().replace('data = "D"', 'data = "D"\nenables = ["D", "CLK"]')
    with pytest.raises(cells.CellError, match="enables belong to a clock gate"):
        write_cell(tmp_path, text, "DFFHQNx1")


# judging

def pulse_values(observed=0.7, highest=0.7, lowest=0.7, after_highest=0.0, after_lowest=0.0, delay=15e-12):
    return {"observed": observed, "highest": highest, "lowest": lowest, "after_highest": after_highest,
            "after_lowest": after_lowest, "delay": delay}


class Rails:
    vdd = VDD


@pytest.mark.parametrize("values, passes", [
    (pulse_values(), True),
    (pulse_values(lowest=0.63 + 1e-4), True),
    (pulse_values(lowest=0.63 - 1e-4), False),
    (pulse_values(observed=0.63 - 1e-4), False),
    (pulse_values(highest=0.77 + 1e-4), False),
    (pulse_values(after_highest=0.07 - 1e-4), True),
    (pulse_values(after_highest=0.07 + 1e-4), False),
    (pulse_values(after_lowest=-0.07 - 1e-4), False),
])
def test_full_pulse_just_either_side_of_the_band(values, passes):
    captured, delay = gate.judge(values, Rails, True)
    assert captured is passes and delay == pytest.approx(15.0)


@pytest.mark.parametrize("highest, lowest, passes", [
    (0.07 - 1e-4, 0.0, True), (0.07 + 1e-4, 0.0, False), (0.0, -0.07 - 1e-4, False), (0.0, -0.07 + 1e-4, True)])
def test_no_change_just_either_side_of_the_band(highest, lowest, passes):
    assert gate.judge({"highest": highest, "lowest": lowest}, Rails, False) == (passes, None)


@pytest.mark.parametrize("extreme, passes", [(0.63 + 1e-4, True), (0.63 - 1e-4, False)])
def test_high_pulse_reaches_the_rail_just_either_side_of_the_band(extreme, passes):
    # a runt peak fails; the gated clock is back at the low rail
    values = {"peak": extreme, "observed": 0.0, "highest": 0.0, "lowest": 0.0, "delay": 14e-12}
    assert gate.judge_pulse(values, Rails, True)[0] is passes


@pytest.mark.parametrize("name, value, passes", [
    ("observed", 0.63 + 1e-4, True), ("observed", 0.63 - 1e-4, False), ("lowest", 0.63 - 1e-4, False),
    ("highest", 0.77 + 1e-4, False)])
def test_low_pulse_leaves_the_gated_clock_high_just_either_side_of_the_band(name, value, passes):
    # the latch loaded in the low phase gives GCLK with the rising clock, within the band to the end
    values = {"peak": VDD, "observed": VDD, "highest": VDD, "lowest": VDD, "delay": 14e-12}
    values[name] = value
    assert gate.judge_pulse(values, Rails, False)[0] is passes


def test_missing_measure_fails():
    with pytest.raises(KeyError):
        gate.judge({"observed": 0.7, "highest": 0.7}, Rails, True)


# slowest side state

def side_point(values):
    # every side state with both starts, the given cell_fall per side
    return {side: {start: {"cell_fall": value + (0.5 if start == "active" else 0.0)} for start in ("settled", "active")}
            for side, value in values.items()}


@pytest.mark.parametrize("first, second", [(10.0, 12.0), (12.0, 10.0)])
def test_slowest_side_state_in_both_orders(first, second):
    cell = cells.load(SHORT)
    values = side_point({"ENA1_SE0": first, "ENA0_SE1": second, "ENA1_SE1": 9.0, "ENA0_SE0": 8.0})
    plain, dropped = cell.delays
    assert characterise.gate_slowest(values, "cell_fall", "test", gate.arc_sides(cell, plain, "fall"), cell) == 12.5
    assert characterise.gate_slowest(values, "cell_fall", "test", gate.arc_sides(cell, dropped, "fall"), cell) == 8.5


def test_slowest_refuses_a_missing_side_or_value():
    cell = cells.load(SHORT)
    plain = cell.delays[0]
    sides = gate.arc_sides(cell, plain, "fall")
    values = side_point({"ENA1_SE0": 1.0, "ENA0_SE1": 1.0, "ENA1_SE1": 1.0})
    with pytest.raises(SearchError, match="exactly the side states"):
        characterise.gate_slowest(values, "cell_fall", "test", sides, cell)
    values = side_point({"ENA1_SE0": 1.0, "ENA0_SE1": 1.0, "ENA1_SE1": 1.0, "ENA0_SE0": 1.0})
    values["ENA0_SE1"]["active"]["cell_fall"] = None
    with pytest.raises(SearchError, match="no cell_fall"):
        characterise.gate_slowest(values, "cell_fall", "test", sides, cell)
    with pytest.raises(SearchError, match="no side state"):
        characterise.gate_slowest(side_point({"ENA1_SE0": 1.0, "ENA0_SE1": 1.0, "ENA1_SE1": 1.0, "ENA0_SE0": 1.0}),
                                  "cell_rise", "test", [], cell)


# ngspice at tt

def committed(pin, timing_type, group, when, i=2, j=2):
    # the committed table's value at (20, 20) ps; a missing library or table fails
    library = read_library(LIBRARY)
    from intime7.views.liberty import cell_tables
    tables = cell_tables(library, "ICGx2_ASAP7_75t_R")
    return tables[pin, "CLK", timing_type, when][group].values[i][j]


@pytest.mark.parametrize("kind, rising", [("setup", True), ("setup", False), ("hold", True), ("hold", False)])
def test_each_enable_table_shows_its_expected_output(tmp_path, kind, rising):
    # at the committed value of (20, 20) ps the probe shows the table's expected output, and judged against the other
    # output it fails
    setting, runner = view_of(tmp_path)
    group = "rise_constraint" if rising else "fall_constraint"
    offset = committed("ENA", f"{kind}_rising", group, "!SE")
    case = gate.GateCase(kind, rising, 20.0, 20.0, 1.44)
    context = {"test": f"{kind} {group}"}
    # the window of every probe is a lone CLK edge with the enable high, as a no-change probe's window is
    enabled = gate.GateCase("setup", True, 20.0, 20.0, 1.44)
    captured, reference = gate.probe_constraint(runner, setting, enabled, None, 30.0, context)
    assert captured and 10.0 < reference < 30.0
    assert gate.probe_constraint(runner, setting, case, offset, reference, context)[0]
    assert not gate.probe_constraint(runner, setting, case, offset, reference, context, pulse=not case.pulse)[0]


def test_runt_pulse_fails_capture(tmp_path):
    # a 14.0 ps high pulse of CLK at 5 ps takes GCLK past half the rail but not to 90% of it: a runt, which fails;
    # 14.5 ps reaches the rail
    setting, runner = view_of(tmp_path)
    context = {"test": "runt"}
    case = gate.GatePulseCase(True, 5.0, 1.44)
    captured, reference = gate.probe_pulse(runner, setting, case, None, 30.0, context)
    assert captured
    held = gate.start_state(runner, setting, 1, 1, context)
    deck, _ = gate.pulse_deck(setting, case, 14.0, reference, context, held)
    values = runner.run(deck, "runt", optional=("delay",))
    assert 0.5 * VDD < values["peak"] < 0.9 * VDD and "delay" in values
    assert gate.judge_pulse(values, setting, True)[0] is False
    assert gate.probe_pulse(runner, setting, case, 14.0, reference, context)[0] is False
    assert gate.probe_pulse(runner, setting, case, 14.5, reference, context)[0] is True


def test_function_check_fails_on_a_wrong_expectation(tmp_path, monkeypatch):
    setting, runner = view_of(tmp_path)
    gate.check_function(runner, setting, {"test": "function"})
    wrong = gate.expected_outputs(setting.cell)
    wrong[7] = 1 - wrong[7]
    monkeypatch.setattr(gate, "expected_outputs", lambda cell: wrong)
    with pytest.raises(SimulationError, match="does not follow its statetable: after move 8"):
        gate.check_function(runner, setting, {"test": "function"})


def test_runt_from_a_late_enable_fails_capture(tmp_path):
    # ENA rising 30.15 ps before CLK at 5/5 ps leaves the latch undecided at the edge: GCLK starts a pulse that
    # does not reach 90% of the rail, and the full-pulse judge fails it
    setting, runner = view_of(tmp_path)
    case = gate.GateCase("setup", True, 5.0, 5.0, 1.44)
    context = {"test": "enable runt"}
    captured, reference = gate.probe_constraint(runner, setting, case, None, 30.0, context)
    assert captured
    held = gate.start_state(runner, setting, 0, 0, context)
    deck = gate.constraint_deck(setting, case, 30.15, reference, context, held)
    deck.measures.append(f".meas tran peak max v(gclk) from=0 to={deck.stop:.4f}p")
    values = runner.run(deck, "enable_runt", optional=("delay",))
    assert 0.1 * VDD < values["peak"] < 0.9 * VDD
    assert gate.judge(values, setting, True)[0] is False


def test_clock_stays_high_half_a_period_in_an_enable_probe():
    # at 5/5 ps the observe time comes about 86 ps after the edge; the clock still stays high 155 ps after its ramp
    cell = cells.load(SHORT)
    setting = Setting(cell, VDD, 92.16)
    case = gate.GateCase("setup", False, 5.0, 5.0, 1.44)
    deck = gate.constraint_deck(setting, case, 33.0, 15.0, {}, {})
    rise, fall = deck.signals["CLK"].edges
    assert rise.rising and not fall.rising and fall.start - rise.end == pytest.approx(gate.HIGH_TIME)
    slow = gate.constraint_deck(setting, gate.GateCase("setup", False, 320.0, 320.0, 1.44), 75.0, 47.5, {}, {})
    rise, fall = slow.signals["CLK"].edges
    assert fall.start - rise.end > gate.HIGH_TIME


def test_history_cost_counts_the_views_folders(tmp_path):
    from intime7.measure import history
    (tmp_path / "SE").mkdir()
    (tmp_path / "a.json").write_text('{"cpu_s": 1.5}')
    (tmp_path / "SE" / "b.json").write_text('{"cpu_s": 2.0}')
    assert history.state_cost(tmp_path) == (3.5, 2)


# pulse groups as written

def gate_result(pulse_value):
    from intime7.measure.characterise import Characterisation
    from intime7.measure.search import PointResult

    cell = cells.load(SHORT)
    conv = conventions.corner("tt")
    index = [5.0, 20.0]

    def point(value):
        return PointResult(capture=value - 1.0, pushout=value, reference_delay=20.0, far_offset=300.0, p=0.1)

    constraints = {table.name: {(i, j): {"settled": point(10.0), "active": point(10.0)} for i in range(2) for j in range(2)}
                   for table in characterise.constraint_tables(cell)}
    pulses = {table.name: {(i, 0): {"settled": point(pulse_value(table.name) + i), "active": point(pulse_value(table.name) + i)}
                           for i in range(2)}
              for table in characterise.pulse_tables(cell)}
    names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    delays = {cell.clock: {(i, j): {side.name(cell): {start: {name: 15.0 for name in names} for start in ("settled", "active")}
                                    for side in gate.sides(cell)}
                           for i in range(2) for j in range(2)}}
    capacitance = {pin: {"rise": 0.5, "fall": 0.5} for pin in cell.inputs}
    return Characterisation(cell, conv, [1.44, 2.88], delays, capacitance, constraints, (index, index), {}, pulses, index)


@pytest.mark.parametrize("wide", ["CLK_pulse_low_ENA0", "CLK_pulse_low_SE1"])
def test_pulse_group_without_when_comes_last_with_the_widest(tmp_path, wide):
    # OpenSTA takes the last min_pulse_width group of a pin, whatever its when
    from intime7 import library as writer
    from intime7.library import cell_view
    from intime7.validate import unseen

    result = gate_result(lambda name: 40.0 if name == wide else 30.0)
    pin = next(entry for entry in cell_view(result)["pins"] if entry["name"] == "CLK")
    groups = [group for group in pin["timing"] if group["timing_type"] == "min_pulse_width"]
    assert [group.get("when") for group in groups] == ["ENA & !SE", "SE & !ENA", "!ENA & !SE", None]
    assert groups[-1]["tables"]["fall_constraint"].values == [40.0, 41.0]
    assert groups[-1]["tables"]["rise_constraint"].values == [30.0, 31.0]

    path = writer.write(result, tmp_path, "intime7 characterise --cell ICGx2 --corner tt")
    names = [table.name for table, _ in unseen.matched_tables(result.cell, "tt", path)]
    assert "CLK_pulse_low" in names and "CLK_pulse_high" in names and len(names) == 8 + 5 + 2 + 3
