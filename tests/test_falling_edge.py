import shutil
from dataclasses import replace

import pytest

from intime7 import cells, conventions, kit
from intime7.measure import flop
from intime7.measure import characterise
from intime7.measure.characterise import PulseTable, pulse_tables
from intime7.simulation import Runner, SimulationError

X4_LOADS = [2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32]


def description(tmp_path, old, new, short="DFFLQx4"):
    text = (cells.CELLS / f"{short}.toml").read_text()
    assert old in text, old
    (tmp_path / f"{short}.toml").write_text(text.replace(old, new, 1))
    return tmp_path


def setting(short, corner="tt"):
    cell = cells.load(short)
    conv = conventions.corner(corner)
    return cell, conv, flop.Setting(cell, conv.nom_voltage, conventions.load_index(cell.name, corner)[-1])


# cell description
def test_falling_edge_flop_reads():
    cell = cells.load("DFFLQx4")
    assert (cell.clock_edge, cell.liberty["clocked_on"], cell.outputs) == ("fall", "!CLK", {"Q": "state"})
    assert cell.delays[0]["timing_type"] == "falling_edge"
    assert [table.name for table in pulse_tables(cell)] == ["CLK_pulse_high_D1", "CLK_pulse_low_D1",
                                                            "CLK_pulse_high_D0", "CLK_pulse_low_D0"]


@pytest.mark.parametrize("old, new, message", [
    ('clock_edge = "fall"', 'clock_edge = "rise"', "needs clocked_on 'CLK'"),
    ('clocked_on = "!CLK"', 'clocked_on = "CLK"', "needs clocked_on '!CLK'"),
    ('timing_type = "falling_edge"', 'timing_type = "rising_edge"', "needs timing_type falling_edge"),
    ('clock_edge = "fall"', 'clock_edge = "falling"', "clock_edge 'falling' is not one of rise, fall"),
    ('pin = "CLK"\nwhen = "D"', 'pin = "D"\nwhen = "D"', "pulse width is measured on CLK"),
])
def test_description_that_disagrees_with_its_edge_fails(tmp_path, old, new, message):
    with pytest.raises(cells.CellError, match=message):
        cells.load("DFFLQx4", description(tmp_path, old, new))


@pytest.mark.parametrize("corner", ["tt", "ff", "ss"])
def test_x4_load_index_at_every_corner(corner):
    assert conventions.load_index("DFFLQx4_ASAP7_75t_R", corner) == pytest.approx(X4_LOADS, rel=1e-12)


# decks
def clock_of(deck, cell):
    signal = deck.signals[cell.clock]
    return signal.initial, [(edge.time, edge.rising) for edge in sorted(signal.edges, key=lambda edge: edge.time)]


def test_falling_edge_decks_drive_the_falling_edge():
    cell, _, flop_setting = setting("DFFLQx4")
    assert flop_setting.idle() == 1

    deck, level = flop.edge_deck(flop_setting, 20.0, 2.88, 1, {}, {})
    initial, edges = clock_of(deck, cell)
    assert (initial, [rising for _, rising in edges], level) == (1, [False], 1)

    case = flop.ConstraintCase("setup", True, 20.0, 40.0, 2.88)
    deck, edge, expected, before = flop.constraint_deck(flop_setting, case, 30.0, 80.0, {}, {})
    initial, edges = clock_of(deck, cell)
    assert (initial, edges, expected, before) == (1, [(edge, False)], 1, 0)
    data = deck.signals[cell.data]
    assert (data.initial, data.edges[0].rising, data.edges[0].time) == (0, True, pytest.approx(edge - 30.0))

    state = flop.state_deck(flop_setting, 0, 1, {})
    initial, edges = clock_of(state, cell)
    assert (initial, [rising for _, rising in edges]) == (1, [False, True])
    state = flop.state_deck(flop_setting, 0, 1, {}, clock_active=True)
    assert clock_of(state, cell)[0] == 1 and [rising for _, rising in clock_of(state, cell)[1]] == [False]


# a pulse at the active level starts with the capturing edge, the other pulse ends with it
@pytest.mark.parametrize("short, high, initial, rising, measured", [
    ("DFFLQx4", False, 1, [False, True], 0),
    ("DFFLQx4", True, 0, [True, False], 1),
    ("DFFHQNx1", True, 0, [True, False], 0),
    ("DFFHQNx1", False, 1, [False, True], 1),
])
def test_pulse_deck_edges(short, high, initial, rising, measured):
    cell, _, flop_setting = setting(short)
    case = flop.PulseCase(high, 1, 20.0, 2.88)
    deck, expected, before = flop.pulse_deck(flop_setting, case, 30.0, 50.0, {}, {})
    found, edges = clock_of(deck, cell)
    assert (found, [edge[1] for edge in edges]) == (initial, rising)
    assert edges[1][0] - edges[0][0] == pytest.approx(30.0)
    assert f"trig at={edges[measured][0]:.6f}p" in deck.measures[-1]
    assert (expected, before) == (cell.output_level(next(iter(cell.outputs)), 1), cell.output_level(next(iter(cell.outputs)), 0))

    reference, _, _ = flop.pulse_deck(flop_setting, case, None, 50.0, {}, {})
    found, edges = clock_of(reference, cell)
    assert (found, [edge[1] for edge in edges]) == (flop_setting.idle(), [flop_setting.idle() == 0])


def test_pulse_table_names_and_groups():
    table = PulseTable("CLK", "D", False, 0)
    assert (table.name, table.group, table.when, table.sdf_cond) == ("CLK_pulse_low_D0", "fall_constraint", "!D", "~D")


# simulation
@pytest.fixture(scope="module")
def x4_runner(tmp_path_factory):
    folder = tmp_path_factory.mktemp("falling")
    cell, conv, flop_setting = setting("DFFLQx4")
    yield Runner(folder, conv, kit.rewrite(cell.name)), flop_setting, cell
    shutil.rmtree(folder, ignore_errors=True)


def test_falling_edge_delay_is_measured(x4_runner):
    runner, flop_setting, _ = x4_runner
    values = flop.measure_delay(runner, flop_setting, 20.0, 2.88, {})
    # a rising Q is the slower edge of this cell at 2.88 fF
    assert 60 < values["cell_fall"] < values["cell_rise"] < 110
    assert 8 < values["fall_transition"] < values["rise_transition"] < 25


def test_swapped_clock_edge_fails(tmp_path):
    cell, conv, flop_setting = setting("DFFLQx4")
    swapped = flop.Setting(replace(cell, clock_edge="rise"), flop_setting.vdd, flop_setting.load_span)
    with pytest.raises(SimulationError, match="an edge missing"):
        flop.measure_delay(Runner(tmp_path, conv, kit.rewrite(cell.name)), swapped, 20.0, 2.88, {})


# kit file
def kit_copy(tmp_path, old, new, start=0):
    text = conventions.library_path("tt").read_text()
    where = text.index(old, start)
    path = tmp_path / "kit_variant.lib"
    path.write_text(text[:where] + new + text[where + len(old):])
    return path


def test_garbled_x4_load_index_fails(tmp_path):
    text = conventions.library_path("tt").read_text()
    start = text.index("cell (DFFLQx4_ASAP7_75t_R)")
    path = kit_copy(tmp_path, 'index_2 ("2.88, 5.76,', 'index_2 ("2.88, 5.76x,', start)
    with pytest.raises(conventions.ConventionsError, match="index_2 of cell DFFLQx4_ASAP7_75t_R is '5.76x', not a number"):
        conventions.cell_load_index(conventions.read_header(path, "tt"), "DFFLQx4_ASAP7_75t_R")


def test_garbled_pulse_template_fails(tmp_path):
    text = conventions.library_path("tt").read_text()
    start = text.index("lu_table_template (mpw_constraint_template_7x7)")
    path = kit_copy(tmp_path, 'index_1 ("5, 10, 20, 40, 80, 160, 320")', 'index_1 ("5, 10, 20, 40, 80, 320, 160")', start)
    with pytest.raises(conventions.ConventionsError, match="index_1 of lu_table_template mpw_constraint_template_7x7 is not in ascending"):
        conventions.read_header(path, "tt")


def test_missing_pulse_template_fails(tmp_path):
    text = conventions.library_path("tt").read_text()
    start = text.index("lu_table_template (mpw_constraint_template_7x7)")
    end = text.index("}", start) + 1
    path = tmp_path / "kit_variant.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(conventions.ConventionsError, match="header lacks lu_table_template mpw_constraint_template_7x7"):
        conventions.read_header(path, "tt")


# reference windows
class Slow:
    def __init__(self, needs, delay=124.0):
        self.needs = needs
        self.delay = delay
        self.windows = []

    def __call__(self, window):
        self.windows.append(window)
        captured = window >= self.needs
        return captured, self.delay if captured else None


@pytest.mark.parametrize("needs, windows, captured", [
    (32.5, [32.5], True),
    (32.6, [32.5, 65.0], True),
    (130.0, [32.5, 65.0, 130.0], True),
    (130.1, [32.5, 65.0, 130.0], False),
])
def test_reference_window_doubles_at_most_twice(needs, windows, captured):
    reference, probe = {}, Slow(needs)
    assert characterise.reference_window(reference, 32.5, probe)[0] is captured
    assert probe.windows == windows
    assert reference == ({"delay": 124.0} if captured else {})


def test_known_reference_sets_the_window_once():
    reference, probe = {"delay": 80.0}, Slow(500.0)
    assert characterise.reference_window(reference, 32.5, probe) == (False, None)
    assert probe.windows == [80.0]


# the guessed window of 30 ps plus half the clock transition ended before Q of DFFLQx4 switched at ss
def test_slow_reference_at_ss_is_found_with_a_doubled_window(tmp_path):
    cell, conv, flop_setting = setting("DFFLQx4", "ss")
    runner = Runner(tmp_path, conv, kit.rewrite(cell.name))
    case = flop.ConstraintCase("setup", True, 5.0, 5.0, X4_LOADS[0])
    assert flop.probe_constraint(runner, flop_setting, case, None, 32.5, {})[0] is False

    reference = {}
    captured, delay = characterise.reference_window(
        reference, 32.5, lambda window: flop.probe_constraint(runner, flop_setting, case, None, window, {}))
    assert captured and 100 < delay < 150 and reference == {"delay": delay}
