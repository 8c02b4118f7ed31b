import json
import math
import struct
from concurrent.futures import ProcessPoolExecutor

import pytest

from intime7 import cells, conventions, jobs, kit
from intime7.measure import characterise, history
from intime7.measure.flop import SETTLED, STARTS, Setting
from intime7.measure.search import PointResult, SearchError
from intime7.simulation import Runner, SimulationError, check_nodes, check_stop, read_raw

ACTIVE = STARTS[1]


def setting_for(short="DFFHQNx1", corner="tt"):
    cell = cells.load(short)
    return Setting(cell, conventions.corner(corner).nom_voltage, conventions.load_index(cell.name, corner)[-1])


def result(capture, pushout):
    return PointResult(capture, pushout, 50.0, 110.0, 0.10, [])


# the larger of the two starts

@pytest.mark.parametrize("settled, active, expected", [
    (result(1.0, 2.0), result(1.5, 1.9), (1.5, 2.0)),
    (result(1.5, 1.9), result(1.0, 2.0), (1.5, 2.0)),
    (result(-3.0, -2.0), result(-2.9, -2.1), (-2.9, -2.0)),
])
def test_larger_start_is_written_in_both_orders(settled, active, expected):
    point = {SETTLED: settled, ACTIVE: active}
    assert characterise.chosen(point, "case", "capture") == expected[0]
    assert characterise.chosen(point, "case", "pushout") == expected[1]


@pytest.mark.parametrize("first, second", [(48.1, 48.6), (48.6, 48.1)])
def test_larger_delay_in_both_orders(first, second):
    point = {SETTLED: {"cell_rise": first}, ACTIVE: {"cell_rise": second}}
    assert characterise.larger(point, "cell_rise", "case") == 48.6


@pytest.mark.parametrize("point, message", [
    ({SETTLED: result(1.0, 2.0)}, "exactly the starts"),
    ({SETTLED: result(1.0, 2.0), ACTIVE: result(1.0, 2.0), "other": result(1.0, 2.0)}, "exactly the starts"),
    ({SETTLED: result(1.0, None), ACTIVE: result(1.0, 2.0)}, "no pushout result"),
    ([result(1.0, 2.0), result(1.0, 2.0)], "exactly the starts"),
])
def test_missing_or_garbled_start_fails(point, message):
    with pytest.raises(SearchError, match=message):
        characterise.chosen(point, "case", "pushout")


def test_stored_point_needs_both_starts():
    stored = {SETTLED: result(1.0, 2.0).to_dict(), ACTIVE: result(1.5, 2.5).to_dict()}
    read = characterise.starts_from_dict(json.loads(json.dumps(stored)), "case")
    assert read[ACTIVE].pushout == 2.5
    with pytest.raises(SearchError, match="exactly the starts"):
        characterise.starts_from_dict({SETTLED: stored[SETTLED]}, "case")
    with pytest.raises(SearchError):
        characterise.starts_from_dict({SETTLED: stored[SETTLED], ACTIVE: {"capture": 1.0}}, "case")


def test_second_start_is_seeded_from_the_first(monkeypatch):
    seen = []

    def fake(table, constrained, related, start=None, neighbour_pushout=None, p=0.10, origin=SETTLED):
        seen.append((origin, start, neighbour_pushout))
        return result(4.0, 5.0) if origin == SETTLED else result(4.5, 5.5)

    monkeypatch.setattr(characterise, "search", fake)
    table = characterise.constraint_tables(cells.load("DFFHQNx1"))[0]
    found = characterise.both_starts(table, 10.0, 20.0, 3.0, 6.0, 0.10)
    assert seen == [(SETTLED, 3.0, 6.0), (ACTIVE, 4.0, 5.0)]
    assert characterise.chosen(found, "case", "pushout") == 5.5


# states that each kind needs

def test_start_states_follow_the_clock_level():
    assert characterise.start_states(cells.load("DFFHQNx1")) == {0: [(0, 0, 0, ()), (0, 1, 0, ()), (0, 1, 1, ())],
                                                                 1: [(1, 1, 0, ()), (1, 0, 0, ()), (1, 0, 1, ())]}
    assert characterise.start_states(cells.load("DFFLQx4")) == {0: [(0, 0, 1, ()), (0, 1, 1, ()), (0, 1, 0, ())],
                                                                1: [(1, 1, 1, ()), (1, 0, 1, ()), (1, 0, 0, ())]}
    assert characterise.start_states(cells.load("DHLx1")) == {0: [(0, 0, 1, ()), (0, 1, 0, ())], 1: [(1, 1, 1, ()), (1, 0, 0, ())]}


# history decks

@pytest.mark.parametrize("stored", [0, 1])
def test_toggling_data_stores_the_value_on_the_last_cycle(stored):
    levels = history.data_levels(stored, "toggling", 7)
    assert levels[-1] == stored and all(a != b for a, b in zip(levels, levels[1:]))
    assert history.data_levels(stored, "held", 3) == [stored] * 3


@pytest.mark.parametrize("cycles", history.COUNTS)
def test_segments_end_at_every_shorter_count_and_keep_toggling_even(cycles):
    held, toggling = history.segment_ends("held", cycles), history.segment_ends("toggling", cycles)
    assert held[-1] == toggling[-1] == cycles
    assert {count for count in history.COUNTS if count <= cycles} <= set(held)
    for ends in (held, toggling):
        lengths = [second - first for first, second in zip([0] + ends, ends)]
        assert max(lengths) <= history.SEGMENT
    assert all((second - first) % 2 == 0 for first, second in zip(toggling, toggling[1:]))


@pytest.mark.parametrize("short", ["DFFHQNx1", "DFFLQx4"])
def test_running_deck_clocks_every_cycle_and_ends_idle(short):
    setting = setting_for(short)
    deck = history.running_deck(setting, 1, "toggling", 4, None, "zero", {})
    clock = deck.signals["CLK"]
    assert len(clock.edges) == 8 and clock.initial == setting.idle()
    assert clock.level_at(deck.stop) == setting.idle() and deck.signals["D"].level_at(deck.stop) == 1
    active = [edge.time for edge in clock.edges if edge.rising == (setting.idle() == 0)]
    assert active == [history.PERIOD * (k + history.ACTIVE_AT) for k in range(4)]
    # each data edge lies in the idle phase, a quarter period ahead of its active edge
    assert all(edge.time % history.PERIOD == pytest.approx(history.DATA_AT * history.PERIOD) for edge in deck.signals["D"].edges)
    assert deck.uic and deck.state == {} and deck.stop == 4 * history.PERIOD and deck.max_step == history.STEP


def test_running_deck_from_vdd_holds_every_node_at_vdd():
    setting = setting_for()
    deck = history.running_deck(setting, 0, "held", 1, None, "vdd", {})
    assert deck.uic and set(deck.state) == history.setting_nodes(setting) and set(deck.state.values()) == {setting.vdd}


def test_finish_moves_the_clock_then_the_data_and_holds():
    setting = setting_for()
    deck = history.finish_deck(setting, {"qn": 0.7}, 1, 0, 1, history.HOLD, {})
    clock, data = deck.signals["CLK"].edges, deck.signals["D"].edges
    assert [edge.time for edge in clock] == [history.LEAD] and [edge.time for edge in data] == [history.LEAD + history.DATA_AFTER]
    assert deck.stop == pytest.approx(data[0].end + history.HOLD)
    assert not deck.uic and deck.state == {"qn": 0.7}
    still = history.finish_deck(setting, {"qn": 0.7}, 1, 1, 0, history.HOLD, {})
    assert still.signals["CLK"].edges == [] and still.signals["D"].edges == [] and still.stop == history.HOLD


@pytest.mark.parametrize("fields", [{"cycles": 63}, {"data": "random"}, {"idle": 5e5}, {"initial": "half"}])
def test_unknown_history_fails(fields):
    with pytest.raises(SimulationError, match="is not one of"):
        history.History(**fields)


def test_history_names_are_distinct():
    names = [item.name for item in [history.History(cycles=count, data=mode) for count in history.COUNTS for mode in history.MODES]
             + [history.History(cycles=1, idle=idle) for idle in history.IDLES[1:]] + [history.History(initial="vdd")]]
    assert len(set(names)) == len(names) and history.ACTIVE.name == "cycles64_held"


# every node, and runs that stop early

def test_state_missing_a_node_fails_with_its_name(tmp_path):
    setting = setting_for()
    nodes = {node: 0.0 for node in history.setting_nodes(setting)}
    check_nodes(nodes, history.setting_nodes(setting), "case")
    del nodes["xcell.n_m16_d"]
    path = tmp_path / "finish_held_zero_64_010.json"
    path.write_text(json.dumps({"nodes": nodes}))
    with pytest.raises(SimulationError, match="1 missing and 0 unknown of 397 \\(xcell.n_m16_d"):
        history.read_state(path, setting, "case")


@pytest.mark.parametrize("change, message", [
    (lambda nodes: nodes.update({"xcell.nowhere": 0.1}), "0 missing and 1 unknown"),
    (lambda nodes: nodes.update({"qn": math.nan}), "holds nan at node qn"),
    (lambda nodes: nodes.update({"qn": "0.7"}), "holds '0.7' at node qn"),
])
def test_garbled_state_fails(change, message):
    setting = setting_for()
    nodes = {node: 0.0 for node in history.setting_nodes(setting)}
    change(nodes)
    with pytest.raises(SimulationError, match=message):
        check_nodes(nodes, history.setting_nodes(setting), "case")


def test_state_of_another_deck_is_not_reused(tmp_path):
    setting = setting_for()
    nodes = {node: 0.0 for node in history.setting_nodes(setting)}
    path = tmp_path / "finish_held_zero_64_010.json"
    history.write_state(path, nodes, 1.0, 300.0, "a" * 64)
    assert history.read_state(path, setting, "case", "a" * 64) == nodes
    with pytest.raises(SimulationError, match="made by another deck"):
        history.read_state(path, setting, "case", "b" * 64)


def test_unreadable_state_fails(tmp_path):
    path = tmp_path / "state.json"
    path.write_text("{\"nodes\": ")
    with pytest.raises(SimulationError, match="cannot be read"):
        history.read_state(path, setting_for(), "case")
    path.write_text("{\"nodes\": [1, 2]}")
    with pytest.raises(SimulationError, match="no node mapping"):
        history.read_state(path, setting_for(), "case")


def raw_bytes(names, rows):
    header = ["Title: * case", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)


@pytest.mark.parametrize("reached, fails", [(19840.0 - 0.011, True), (19840.0 - 0.009, False), (19840.0, False)])
def test_history_run_that_stops_early_fails(tmp_path, reached, fails):
    path = tmp_path / "history.raw"
    path.write_bytes(raw_bytes(["time", "v(qn)"], [[1e-12, 0.0], [reached * 1e-12, 0.7]]))
    voltages = read_raw(path, "case")
    if fails:
        with pytest.raises(SimulationError, match="stopped at 19839.9890 ps of 19840.0000 ps"):
            check_stop(voltages, 19840.0, "case")
    else:
        check_stop(voltages, 19840.0, "case")


def test_runner_refuses_a_cut_history(tmp_path, monkeypatch):
    # a run that ngspice ends short of its stop time, as a killed run would leave it
    runner = Runner(tmp_path, conventions.corner("tt"), kit.rewrite("DFFHQNx1_ASAP7_75t_R"))
    setting = setting_for()
    deck = history.running_deck(setting, 0, "held", 1, None, "zero", {"case": "cut"})

    def cut(deck, name, optional=(), raw=None):
        (tmp_path / raw).write_bytes(raw_bytes(["time", "v(qn)"], [[1e-12, 0.7], [200e-12, 0.7]]))
        return {}

    monkeypatch.setattr(runner, "run", cut)
    with pytest.raises(SimulationError, match="stopped at 200.0000 ps of 310.0000 ps"):
        runner.snapshot(deck, "cut")


def test_cell_nodes_are_the_nodes_that_ngspice_names(tmp_path):
    runner = Runner(tmp_path, conventions.corner("tt"), kit.rewrite("DFFHQNx1_ASAP7_75t_R"))
    setting = setting_for()
    deck = history.idle_deck(setting, {}, 0, 0, 20.0, {"case": "nodes"})
    deck.uic = True
    voltages, _ = runner.snapshot(deck, "nodes")
    named = {name[2:-1] for name in voltages if name.startswith("v(xcell.")}
    assert named == kit.cell_nodes("DFFHQNx1_ASAP7_75t_R") and len(named) == 396


# a 64-cycle history from every node at 0 V and at VDD

def started_search(root, origin):
    jobs.start_worker(root, "tt", "DFFHQNx1")
    state = jobs.worker()
    table = next(table for table in characterise.constraint_tables(state.cell) if table.name == "D_setup_fall")
    found = characterise.search(table, 250.0, 100.0, p=0.10, origin=origin)
    return found.capture, found.pushout


@pytest.mark.xfail(strict=True, reason=(
    "listed miss miss:history:uic_start_vdd: after 64 cycles the setup of D falling at (250, 100) ps at tt reads "
    "11.926 ps from 0 V and 12.030 ps from VDD, 0.104 ps apart against 0.05 ps"))
def test_history_from_vdd_against_zero(tmp_path):
    origins = [history.ACTIVE, history.History(initial="vdd")]
    with ProcessPoolExecutor(max_workers=2) as pool:
        found = [pool.submit(started_search, str(tmp_path / origin.name), origin) for origin in origins]
        (zero_capture, zero), (vdd_capture, vdd) = [job.result() for job in found]
    print(f"setup of D falling at (250, 100) ps, tt, after 64 cycles: pushout {zero:.3f} ps from 0 V and {vdd:.3f} ps from VDD, "
          f"capture {zero_capture:.3f} and {vdd_capture:.3f} ps")
    assert abs(vdd - zero) <= 0.05, f"{vdd - zero:+.3f} ps between uic at 0 V and at VDD"


# the third start, with the check's pins asserted through the cycles

ASR = "DFFASRHQNx1"
RESET = "reset"


@pytest.mark.parametrize("values, expected", [
    ((1.0, 2.0, 3.0), 3.0), ((3.0, 2.0, 1.0), 3.0), ((2.0, 3.0, 1.0), 3.0), ((-4.0, -2.5, -3.0), -2.5),
])
def test_largest_of_three_starts_in_each_order(values, expected):
    point = dict(zip(characterise.ASSERTED_STARTS, (result(value, value) for value in values)))
    assert characterise.chosen(point, "case", "pushout", characterise.ASSERTED_STARTS) == expected
    # a table with the third start refuses a point with two, and the others refuse three
    with pytest.raises(SearchError, match="exactly the starts settled, active, reset"):
        characterise.chosen({start: point[start] for start in STARTS}, "case", "pushout", characterise.ASSERTED_STARTS)
    with pytest.raises(SearchError, match="exactly the starts settled, active"):
        characterise.chosen(point, "case", "pushout")


def test_checks_that_start_with_a_pin_asserted_take_the_third_start():
    cell = cells.load(ASR)
    starts = {table.name: characterise.table_starts(table) for table in characterise.constraint_tables(cell)}
    assert {name for name, found in starts.items() if RESET in found} == {
        "RESETN_recovery_rise", "RESETN_removal_rise", "SETN_recovery_rise", "SETN_removal_rise"}
    assert all(characterise.table_starts(table) == STARTS for table in characterise.pulse_tables(cell))
    asserted = {(arc["related"], arc["edge"], side.name) for arc in cell.delays if "edge" in arc
                for side in characterise.asynchronous.arc_sides(cell, arc) if RESET in characterise.side_starts(cell, arc, side)}
    assert asserted == {("SETN", "assert", f"{side.name}_RESETN0") for side in characterise.asynchronous.SIDES} | \
        {("SETN", "release", side.name) for side in characterise.asynchronous.SIDES}


def test_stored_recovery_point_needs_three_starts(tmp_path):
    table = next(table for table in characterise.constraint_tables(cells.load(ASR)) if table.name == "RESETN_recovery_rise")
    path = tmp_path / "0_0.json"
    path.write_text(json.dumps({start: result(1.0, 2.0).to_dict() for start in STARTS}))
    with pytest.raises(SearchError, match="does not hold exactly the starts settled, active, reset"):
        characterise.constraint_point(tmp_path, table, 0, 0, 5.0, 5.0, None, None, 0.10)


def test_third_start_is_seeded_from_the_first(monkeypatch):
    seen = []

    def fake(table, constrained, related, start=None, neighbour_pushout=None, p=0.10, origin=SETTLED):
        seen.append((origin, start, neighbour_pushout))
        return result(-40.0, -39.0) if origin == SETTLED else result(-37.0, -36.5)

    monkeypatch.setattr(characterise, "search", fake)
    table = next(table for table in characterise.constraint_tables(cells.load(ASR)) if table.name == "RESETN_recovery_rise")
    found = characterise.both_starts(table, 250.0, 100.0, -45.0, -44.0, 0.10)
    assert seen == [(SETTLED, -45.0, -44.0), (ACTIVE, -40.0, -39.0), (RESET, -40.0, -39.0)]
    assert characterise.chosen(found, "case", "pushout", characterise.table_starts(table)) == -36.5


def test_reset_sequence_holds_the_pin_through_the_cycles_and_releases_it_after():
    setting = setting_for(ASR)
    cell = setting.cell
    # the recovery reference asserts RESETN, then releases it before its lone clock edge
    asserted, rest = history.split_side(cell, (("RESETN", 0), ("RESETN", 1)))
    assert asserted == (("RESETN", 0),) and rest == (("RESETN", 1),)
    deck = history.running_deck(setting, 1, "held", 4, None, "zero", {}, asserted)
    assert deck.signals["RESETN"].initial == 0 and deck.signals["RESETN"].edges == []
    assert deck.signals["D"].initial == 1 and deck.signals["D"].edges == [] and len(deck.signals["CLK"].edges) == 8
    # the history clock keeps its 5 ps edges whatever the table's transitions
    assert {edge.slew for edge in deck.signals["CLK"].edges} == {history.EDGE}
    finish = history.finish_deck(setting, {"qn": 0.7}, 1, 1, 0, history.HOLD, {}, rest, asserted)
    assert finish.signals["RESETN"].initial == 0 and [edge.rising for edge in finish.signals["RESETN"].edges] == [True]
    # SETN's release with RESETN low holds both, and nothing moves after the cycles
    assert history.split_side(cell, (("SETN", 0), ("RESETN", 0))) == ((("SETN", 0), ("RESETN", 0)), ())


@pytest.mark.parametrize("asserted", [(("RESETN", 1),), (("SETN", 1),), (("RESETN", 0), ("RESETN", 0)), (("D", 0),)])
def test_reset_sequence_with_a_pin_released_during_the_cycles_is_refused(asserted):
    with pytest.raises(history.ReleasedHistoryError, match="cannot hold"):
        history.running_deck(setting_for(ASR), 1, "held", 4, None, "zero", {}, asserted)


def test_reset_sequence_for_a_check_that_asserts_no_pin_is_refused(tmp_path):
    setting = setting_for(ASR)
    runner = Runner(tmp_path, conventions.corner("tt"), kit.rewrite(setting.cell.name))
    with pytest.raises(history.ReleasedHistoryError, match="needs a check that starts with an asynchronous pin asserted"):
        history.history_state(runner, setting, history.RESET, 0, 0, 0, {}, ())


def test_reset_sequence_history_is_held_data_only_and_named_apart():
    assert history.RESET.name == "cycles64_held_asserted" and history.RESET.name != history.ACTIVE.name
    with pytest.raises(SimulationError, match="holds its data"):
        history.History(data="toggling", asserted=True)
    with pytest.raises(SimulationError, match="true or false"):
        history.History(asserted="yes")
