import math
import struct

import pytest

from intime7 import cells, conventions, kit
from intime7.measure import flop
from intime7.simulation import RAMP_SPAN, Deck, Edge, Runner, Signal, SimulationError, rail_nodes, read_raw

CELL = "DFFHQNx1"
VDD = 0.7


def setup_for(corner, folder):
    cell = cells.load(CELL)
    conv = conventions.corner(corner)
    runner = Runner(folder, conv, kit.rewrite(cell.name))
    return runner, flop.Setting(cell, conv.nom_voltage, conventions.load_index(cell.name, corner)[-1])


# raw files

def raw_bytes(names, rows, points=None, variables=None):
    header = ["Title: * case", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names) if variables is None else variables}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    return ("\n".join(header) + "\nBinary:\n").encode() + body


NAMES = ["time", "v(vdd)", "v(xcell.n_m16_d)", "v(xcell.n_m10_g)", "v(n.xcell.nm17#di)", "v(qn)"]


def test_raw_gives_the_last_point(tmp_path):
    path = tmp_path / "state.raw"
    path.write_bytes(raw_bytes(NAMES, [[1e-12, 0.7, 0.9, 0.1, 0.6, 0.1], [2e-12, 0.7, 0.72, 0.0004, 0.6, 0.0]]))
    voltages = read_raw(path, "case")
    assert voltages["v(xcell.n_m16_d)"] == 0.72
    assert voltages["v(xcell.n_m10_g)"] == 0.0004
    assert voltages["time"] == 2e-12


@pytest.mark.parametrize("change, message", [
    (lambda data: data[:-8], "bytes"),
    (lambda data: data.replace(b"Binary:\n", b"Values:\n"), "no binary section"),
    (lambda data: data.replace(b"No. Points", b"No. Lines"), "garbled header"),
    (lambda data: data.replace(b"\tv(qn)\tvoltage", b""), "names"),
])
def test_garbled_raw_fails(tmp_path, change, message):
    path = tmp_path / "state.raw"
    path.write_bytes(change(raw_bytes(NAMES, [[1e-12, 0.7, 0.7, 0.0, 0.6, 0.0]])))
    with pytest.raises(SimulationError, match=message):
        read_raw(path, "case")


def test_raw_without_points_fails(tmp_path):
    path = tmp_path / "state.raw"
    path.write_bytes(raw_bytes(NAMES, []))
    with pytest.raises(SimulationError, match="0 points"):
        read_raw(path, "case")


def test_raw_value_that_is_not_a_number_fails(tmp_path):
    path = tmp_path / "state.raw"
    path.write_bytes(raw_bytes(NAMES, [[1e-12, 0.7, math.nan, 0.0, 0.6, 0.0]]))
    with pytest.raises(SimulationError, match="not a number"):
        read_raw(path, "case")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(SimulationError, match="cannot be read"):
        read_raw(tmp_path / "none.raw", "case")


# nodes held through the operating point

@pytest.mark.parametrize("volts, held", [
    (0.0, True), (0.0069, True), (0.0071, False), (0.6931, True), (0.6929, False), (0.35, False), (0.72, False),
])
def test_rail_nodes_keep_only_nodes_at_a_rail(volts, held):
    voltages = {"v(xcell.n_m16_d)": volts, "v(xcell.n_m10_g)": 0.7}
    assert ("xcell.n_m16_d" in rail_nodes(voltages, VDD, "case")) == held


def test_rail_nodes_leave_out_supplies_ports_and_device_nodes():
    voltages = {"v(vdd)": 0.7, "v(qn)": 0.0, "v(n.xcell.nm17#di)": 0.7, "v(xcell.n_m10_g)": 0.7, "time": 0.0}
    assert rail_nodes(voltages, VDD, "case") == {"xcell.n_m10_g": 0.7}


def test_no_node_at_a_rail_fails():
    with pytest.raises(SimulationError, match="no cell node"):
        rail_nodes({"v(xcell.n_m16_d)": 0.35, "v(vdd)": 0.7}, VDD, "case")


# states on the extracted netlist

def test_every_state_holds_at_ff(tmp_path):
    # .nodeset alone landed the settled reference of the setup of D falling in the other state at ff; a settled
    # reference starts from the stored value with D at the other one, a far setup probe from both at one value
    runner, setting = setup_for("ff", tmp_path)
    for rising in (True, False):
        case = flop.ConstraintCase("setup", rising, 5.0, 5.0, 0.72)
        for offset in (None, 200.0):
            captured, delay = flop.probe_constraint(runner, setting, case, offset, 40.0, {"offset": offset})
            assert captured and 20 < delay < 60
    assert sorted(runner.states) == [(0, 0), (0, 1), (1, 0), (1, 1)]


def test_state_of_the_other_value_fails(tmp_path, monkeypatch):
    runner, setting = setup_for("tt", tmp_path)
    other = flop.start_state(runner, setting, 1, 1, {})
    monkeypatch.setattr(flop, "start_state", lambda *arguments, **options: other)
    case = flop.ConstraintCase("setup", True, 5.0, 5.0, 0.72)
    with pytest.raises(SimulationError, match="before the measured event"):
        flop.probe_constraint(runner, setting, case, None, 40.0, {"case": "swapped state"})


def test_settled_reference_equals_a_long_direct_run_at_ss(tmp_path):
    # at ss the delay after a D edge falls 0.68 ps from 110 ps to 56 ns as a keeper stack node leaks; the settled
    # reference must sit at the far end, and a run from uic with D moved 28 ns ahead of the clock lies 0.02 ps above it
    runner, setting = setup_for("ss", tmp_path)
    case = flop.ConstraintCase("setup", True, 5.0, 5.0, 0.72)
    captured, settled = flop.probe_constraint(runner, setting, case, None, 80.0, {"case": "settled"})
    assert captured

    vdd = setting.vdd
    hold = 28160.0
    clock = Signal(0, [Edge(20.0, True, 5.0), Edge(60.0, False, 5.0)])
    data = Signal(0, [Edge(100.0, True, 5.0)])
    edge = 100.0 + hold
    clock.edges.append(Edge(edge, True, 5.0))
    measures = [f".meas tran delay trig at={edge:.6f}p targ v(QN) val={vdd / 2:.6g} fall=1 td={edge - 5 / RAMP_SPAN:.4f}p"]
    deck = Deck(title="DFFHQNx1 long hold", cell=setting.cell.name, ports=setting.cell.ports,
                signals={"CLK": clock, "D": data}, loads={"QN": 0.72}, stop=edge + 200.0, measures=measures)
    direct = runner.run(deck, "long")["delay"] * 1e12

    assert direct == pytest.approx(settled, abs=0.05)
    assert direct > settled
