import math
from pathlib import Path

import pytest

from intime7 import cells, conventions, jobs, kit
from intime7.measure import characterise, flop, latch
from intime7.measure.flop import ConstraintCase, Setting
from intime7.measure.search import Probe, SearchError, reference
from intime7.simulation import RAMP_SPAN, Runner, SimulationError

ROOT = Path(__file__).parents[1]
DESCRIPTION = (ROOT / "cells" / "DHLx1.toml").read_text()
CASES = ROOT / "tests" / "cases"


def write_cell(folder, text, name="DHLx1"):
    (folder / f"{name}.toml").write_text(text)
    return cells.load(name, folder)


def setting_for(name="DHLx1", folder=cells.CELLS, corner="tt"):
    cell = cells.load(name, folder)
    loads = conventions.load_index(cell.name, corner)
    return Setting(cell, conventions.corner(corner).nom_voltage, loads[-1])


# description

def test_latch_is_timed_against_its_closing_edge():
    cell = cells.load("DHLx1")
    assert cell.kind == "latch" and cell.clock_edge == "rise" and cell.constraint_edge == "fall"
    assert [table.timing_type(cell) for table in characterise.constraint_tables(cell)] == ["setup_falling"] * 2 + ["hold_falling"] * 2
    assert [table.name for table in characterise.pulse_tables(cell)] == ["CLK_pulse_high_D1", "CLK_pulse_high_D0"]
    assert [characterise.delay_name(cell, arc) for arc in cell.delays] == ["delay", "delay_D"]
    assert setting_for().idle() == 0


def test_flops_keep_both_pulse_levels_and_their_capturing_edge():
    cell = cells.load("DFFLQx4")
    assert cell.constraint_edge == "fall"
    assert [table.name for table in characterise.pulse_tables(cell)] == [
        "CLK_pulse_high_D1", "CLK_pulse_low_D1", "CLK_pulse_high_D0", "CLK_pulse_low_D0"]


@pytest.mark.parametrize("old, new, message", [
    ('clock_edge = "rise"', 'clock_edge = "fall"', "needs enable '!CLK'"),
    ('enable = "CLK"', 'enable = "!CLK"', "needs enable 'CLK'"),
    ('data_in = "D"', 'data_in = "CLK"', "needs data_in 'D'"),
    ('levels = ["high"]', 'levels = ["middle"]', "pulse levels"),
    ('levels = ["high"]', 'levels = []', "pulse levels"),
    ('levels = ["high"]', 'levels = ["high", "high"]', "pulse levels"),
    ('timing_type = "combinational"', 'timing_type = "rising_edge"', "only a latch has an arc from D"),
    ('related = "D"', 'related = "VDD"', "timed from CLK or D"),
    ('kind = "latch"', 'kind = "flop"', "needs clocked_on"),
])
def test_garbled_latch_description_is_refused(tmp_path, old, new, message):
    assert old in DESCRIPTION
    with pytest.raises(cells.CellError, match=message):
        write_cell(tmp_path, DESCRIPTION.replace(old, new, 1))


def test_flop_with_an_arc_from_data_is_refused(tmp_path):
    text = (ROOT / "cells" / "DFFHQNx1.toml").read_text()
    text += '\n[[delay]]\nrelated = "D"\noutput = "QN"\ntiming_type = "combinational"\ntiming_sense = "negative_unate"\n'
    with pytest.raises(cells.CellError, match="only a latch has an arc from D"):
        write_cell(tmp_path, text, "DFFHQNx1")


# phases

def test_expected_phases_follow_the_described_level():
    assert latch.expected_phases(setting_for(), 0) == [0, 1, 0, 1, 1, 1]
    assert latch.expected_phases(setting_for(), 1) == [1, 0, 1, 0, 0, 0]

    # the swapped description drives the same events at its own levels, so it expects the same outputs
    swapped = setting_for("DHLx1_enable_low", CASES)
    assert swapped.idle() == 1
    assert latch.expected_phases(swapped, 0) == [0, 1, 0, 1, 1, 1]
    deck = latch.phase_deck(swapped, 0, 100.0, {}, {})
    assert deck.signals["CLK"].initial == 1 and [edge.rising for edge in deck.signals["CLK"].edges] == [False, True]


def test_latch_output_in_each_phase(tmp_path):
    setting = setting_for()
    runner = Runner(tmp_path, conventions.corner("tt"), kit.rewrite(setting.cell.name))
    latch.check_phases(runner, setting, {"cell": setting.cell.name})
    assert runner.runs == 4


def test_swapped_enable_level_fails(tmp_path):
    setting = setting_for("DHLx1_enable_low", CASES)
    runner = Runner(tmp_path, conventions.corner("tt"), kit.rewrite(setting.cell.name))
    with pytest.raises(SimulationError, match="does not act as a latch open while CLK is low: after phase 1"):
        latch.check_phases(runner, setting, {"cell": setting.cell.name})


# open phase

@pytest.mark.parametrize("constrained, related, delay, limit", [
    (320.0, 320.0, 50.0, 600.0),
    (320.0, 5.0, 50.0, 200.0 + 3.125 + 200.0),
    (5.0, 320.0, 50.0, 3.125 + 200.0 + 200.0),
    (5.0, 5.0, 33.0, 6.25 + 132.0),
])
def test_open_phase_limit(constrained, related, delay, limit):
    case = ConstraintCase("setup", True, constrained, related, 0.72)
    assert latch.open_phase(case, limit, delay)
    assert not latch.open_phase(case, limit - 0.01, delay)
    assert not latch.open_phase(case, limit, delay + 0.01)


def test_d_crossing_100_ps_ahead_at_320_ps_is_outside_the_open_phase():
    # the data ramp starts 300 ps and the clock ramp 200 ps before the clock's 50% point
    case = ConstraintCase("setup", True, 320.0, 320.0, 0.72)
    assert not latch.open_phase(case, 100.0, 50.0)
    deck, _, _ = latch.constraint_deck(setting_for(), case, 100.0, 50.0, {}, {})
    data, clock = deck.signals["D"].edges[0], deck.signals["CLK"].edges[0]
    assert data.start < clock.start < data.end


def constant_delay(delay):
    return lambda offset: Probe(offset, True, delay, "fake")


@pytest.mark.parametrize("least, settled_at", [(600.0, 1480.0), (1500.0, 2960.0), (5920.0, 5920.0)])
def test_reference_doubles_until_it_lies_in_the_open_phase(least, settled_at):
    offset, delay, probes = reference(constant_delay(50.0), 640.0, inside=lambda offset, delay: offset >= least)
    assert (offset, delay) == (settled_at, 50.0)
    assert [probe.offset for probe in probes] == [740.0 * 2 ** k for k in range(len(probes))]


def test_reference_that_never_reaches_the_open_phase_fails():
    with pytest.raises(SearchError, match="does not lie inside the open phase after 4 doublings"):
        reference(constant_delay(50.0), 640.0, inside=lambda offset, delay: offset >= 20000.0)


def test_reference_that_never_settles_still_says_so():
    with pytest.raises(SearchError, match="still moves"):
        reference(lambda offset: Probe(offset, True, offset / 10, "fake"), 640.0, inside=lambda offset, delay: True)


@pytest.fixture(scope="module")
def worker_tt(tmp_path_factory):
    jobs.start_worker(tmp_path_factory.mktemp("latch_worker"), "tt", "DHLx1")
    return jobs.worker()


def test_setup_reference_at_320_ps_lies_in_the_open_phase(worker_tt):
    state = worker_tt
    table = next(table for table in characterise.constraint_tables(state.cell) if table.name == "D_setup_rise")
    run, context, case, _ = characterise.probe_runner(state, table, 320.0, 320.0)
    open_delay = latch.data_edge_run(state.runner, state.setting, 320.0, case.load, 1, context)["delay"]

    # the reference that the search takes settles inside the open phase on the delay of an open latch
    offset, delay, _ = reference(run, 640.0, inside=lambda offset, delay: latch.open_phase(case, offset, delay))
    assert latch.open_phase(case, offset, delay)
    assert delay == pytest.approx(open_delay, abs=0.05)
    assert 50.0 < delay < 70.0

    # D crossing 100 ps ahead of the closing edge is refused as a reference although at tt it still captures with
    # a delay close to the open-phase one
    early = run(100.0)
    assert not latch.open_phase(case, 100.0, early.delay or delay)
    print(f"reference {delay:.3f} ps at {offset:g} ps; D 100 ps ahead: captured {early.captured}, delay {early.delay} ps")


# no change

class FakeRunner:
    folder = "fake"

    def __init__(self, values):
        self.values = values

    def run(self, deck, label, optional=()):
        return dict(self.values)


@pytest.mark.parametrize("name, volts, captured", [
    ("highest", 0.07 - 1e-4, True),
    ("highest", 0.07 + 1e-4, False),
    ("lowest", -0.07 + 1e-4, True),
    ("lowest", -0.07 - 1e-4, False),
])
def test_no_change_band_just_either_side(name, volts, captured):
    setting = setting_for()
    values = {"before": 0.0, "observed": 0.0, "highest": 0.0, "lowest": 0.0}
    values[name] = volts
    assert flop.judged_probe(FakeRunner(values), setting, None, "hold", 0, 0, {}) == (captured, None)


def test_hold_deck_judges_the_whole_run():
    case = ConstraintCase("hold", True, 5.0, 320.0, 0.72)
    deck, expected, before = latch.constraint_deck(setting_for(), case, -30.0, 25.0, {}, {})
    assert expected == before == 0
    names = [measure.split()[2] for measure in deck.measures]
    assert names == ["before", "observed", "highest", "lowest"]
    first = min(edge.start for signal in deck.signals.values() for edge in signal.edges)
    assert all(f"from={first - 1:.4f}p" in measure for measure in deck.measures if " max " in measure or " min " in measure)

    # the open latch passes D, so the deck starts with the clock active and moves D away from the captured value
    assert deck.signals["CLK"].initial == 1 and deck.signals["D"].initial == 0
    assert deck.signals["D"].edges[0].time - deck.signals["CLK"].edges[0].time == pytest.approx(-30.0)
    assert deck.signals["D"].edges[0].start >= flop.LEAD


def test_hold_window_is_measured_once_per_edge_and_slew(monkeypatch):
    calls = []

    def fake_run(runner, setting, slew, load, captured, context):
        calls.append((slew, captured))
        return {"delay": 20.0 + slew / 10 + captured}

    monkeypatch.setattr(latch, "data_edge_run", fake_run)
    state = type("State", (), {"windows": {}, "runner": None, "setting": None})()
    rise = ConstraintCase("hold", True, 40.0, 5.0, 0.72)
    fall = ConstraintCase("hold", False, 40.0, 5.0, 0.72)
    assert characterise.hold_window(state, rise, {}) == 25.0
    assert characterise.hold_window(state, ConstraintCase("hold", True, 40.0, 320.0, 0.72), {}) == 25.0
    assert characterise.hold_window(state, fall, {}) == 24.0
    assert calls == [(40.0, 1), (40.0, 0)]


# capacitance

@pytest.mark.parametrize("short", ["DHLx1", "DFFHQNx1", "DFFLQx4"])
@pytest.mark.parametrize("closed, opened", [
    ({"rise": 0.40, "fall": 0.52}, {"rise": 0.51, "fall": 0.49}),
    ({"rise": 0.51, "fall": 0.49}, {"rise": 0.40, "fall": 0.52}),
])
def test_data_capacitance_is_the_larger_phase(tmp_path, monkeypatch, closed, opened, short):
    def fake(runner, setting, pin, slew, context, clock_active=False, stored=0):
        return dict(opened if clock_active else closed)

    state = type("State", (), {"cell": cells.load(short), "runner": type("R", (), {"runs": 0})(), "runs": 0, "setting": None,
                               "conventions": conventions.corner("tt")})()
    monkeypatch.setattr(jobs, "worker", lambda: state)
    monkeypatch.setattr(flop, "measure_capacitance", fake)
    values, _ = characterise.capacitance_pin(tmp_path, "D")
    assert values == {"rise": 0.51, "fall": 0.52}
    values, _ = characterise.capacitance_pin(tmp_path / "clock", "CLK")
    assert values == closed


def test_open_latch_loads_data_more_than_a_closed_one(worker_tt):
    state = worker_tt
    closed = flop.measure_capacitance(state.runner, state.setting, "D", 20.0, {"case": "closed"})
    opened = flop.measure_capacitance(state.runner, state.setting, "D", 20.0, {"case": "open"}, True)
    assert all(opened[way] > 1.1 * closed[way] for way in ("rise", "fall")), (closed, opened)
    assert all(math.isfinite(value) and 0.2 < value < 1.0 for value in list(closed.values()) + list(opened.values()))


class PhaseRunner:
    folder = "fake"

    def __init__(self, vdd, shift):
        self.vdd, self.shift = vdd, shift

    def state(self, key, deck):
        return {}, {"v(q)": key[0] * self.vdd}

    def run(self, deck, label, optional=()):
        stored = int(label[-1])
        levels = latch.expected_phases(setting_for(), stored)
        values = {"before": stored * self.vdd}
        for number, level in enumerate(levels):
            values[f"phase{number}"] = level * self.vdd + (self.shift if number == 3 else 0.0)
        return values


@pytest.mark.parametrize("shift, passes", [(-0.07 + 1e-4, True), (-0.07 - 1e-4, False)])
def test_phase_band_just_either_side(shift, passes):
    # the shift moves Q after the fourth phase, where the run from 0 stored has Q high
    setting = setting_for()
    runner = PhaseRunner(setting.vdd, shift)
    if passes:
        latch.check_phases(runner, setting, {})
    else:
        with pytest.raises(SimulationError, match="after phase 4 \\(D step\\) Q is at 0.630 V, expected 0.70 V"):
            latch.check_phases(runner, setting, {})
