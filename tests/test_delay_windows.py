import pytest

from intime7 import cells, conventions, kit
from intime7.measure import flop
from intime7.simulation import Runner, SimulationError

CELL = "DFFHQNx1"


def setup_for(corner, folder, short=CELL):
    cell = cells.load(short)
    conv = conventions.corner(corner)
    runner = Runner(folder, conv, kit.rewrite(cell.name))
    return runner, flop.Setting(cell, conv.nom_voltage, conventions.load_index(cell.name, corner)[-1])


# the heaviest load at tt read cell_fall 4.9 ps low when the output was still 2% short of its rail, and at ss
# cell_fall moved 0.067 ps with the windows while the deck started from uic and D moved inside it; at ss the
# x4 cell's window at 5 ps and 184.32 fF ends with Q at 98% of its rail
@pytest.mark.parametrize("short, corner, slew, load", [("DFFHQNx1", "tt", 5.0, 46.08), ("DFFHQNx1", "ss", 5.0, 0.72),
                                                       ("DFFLQx4", "ss", 5.0, 184.32), ("DFFLQx4", "tt", 320.0, 184.32)])
def test_longer_windows_move_no_delay(tmp_path, short, corner, slew, load):
    runner, setting = setup_for(corner, tmp_path, short)
    measured = flop.measure_delay(runner, setting, slew, load, {"corner": corner})
    longer, _ = flop.delay_run(runner, setting, slew, load, {"corner": corner}, 4)
    assert longer is not None
    for name, value in measured.items():
        assert value == pytest.approx(longer[name], abs=0.05), name


def test_delay_edges_are_not_swapped(tmp_path):
    runner, setting = setup_for("tt", tmp_path)
    values = flop.measure_delay(runner, setting, 20.0, 2.88, {})
    # QN falls when a 1 is captured: a falling output is faster here and its transition differs
    assert values["cell_rise"] != pytest.approx(values["cell_fall"], abs=0.01)
    assert 30 < values["cell_fall"] < 120 and 30 < values["cell_rise"] < 120
    assert 10 < values["rise_transition"] < 80 and 10 < values["fall_transition"] < 80


def test_window_retries_end_in_an_error(tmp_path, monkeypatch):
    runner, setting = setup_for("tt", tmp_path)
    monkeypatch.setattr(flop, "SETTLE_PER_FF", 0.0)
    monkeypatch.setattr(flop, "SETTLE_BASE", 40.0)
    monkeypatch.setattr(flop, "SETTLE_PER_SLEW", 0.0)
    with pytest.raises(SimulationError, match="not within 1% of its rail"):
        flop.measure_delay(runner, setting, 5.0, 46.08, {"case": "short windows"})

    # one state run, then one edge run a try, since the first edge already misses
    assert len(runner.states) == 1
    assert runner.runs == flop.WINDOW_RETRIES + 1 + len(runner.states)


def test_missing_level_before_the_edge_fails(tmp_path, monkeypatch):
    runner, setting = setup_for("tt", tmp_path)
    flop.start_state(runner, setting, 0, 1, {})
    real = runner.run

    def without_level(deck, name="probe", optional=(), raw=None):
        deck.measures = [measure for measure in deck.measures if measure.split()[2] != "before"]
        deck.measures.append(f".meas tran before find v(QN) at={deck.stop * 10:.4f}p")
        return real(deck, name, optional, raw)

    monkeypatch.setattr(runner, "run", without_level)
    with pytest.raises(SimulationError):
        flop.measure_delay(runner, setting, 5.0, 0.72, {"case": "no level"})
