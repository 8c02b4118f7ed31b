import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from scipy.optimize import brentq

from intime7 import cells, conventions, kit, simulation
from intime7.measure import flop
from intime7.simulation import Deck, Edge, Runner, Signal, SimulationError, fatal_lines, max_step, parse

CASES = Path(__file__).parent / "cases"
VDD = 0.7

RESISTANCE = 1e3
CAPACITANCE = 20e-15
RC_SLEW = 40.0
RC_EDGE = 100.0
RC_NETLIST = f".subckt rcnet in out\nr1 in out {RESISTANCE:g}\nc1 out 0 {CAPACITANCE * 1e15:g}f\n.ends rcnet\n"


def points(text):
    words = text.split()
    return [(float(time.rstrip("p")), float(volts)) for time, volts in zip(words[::2], words[1::2])]


def flat(pairs):
    return [value for pair in pairs for value in pair]


def crossing(pwl, level):
    for (t0, v0), (t1, v1) in zip(pwl, pwl[1:]):
        if min(v0, v1) <= level <= max(v0, v1) and v0 != v1:
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError(f"no crossing of {level} V in {pwl}")


def sample(name):
    return (CASES / f"ngspice_{name}_stdout.txt").read_text(), (CASES / f"ngspice_{name}_stderr.txt").read_text()


def rc_deck(measures, context=None):
    signals = {"in": Signal(0, [Edge(RC_EDGE, True, RC_SLEW)])}
    return Deck(title="rc low-pass", cell="rcnet", ports=["in", "out"], signals=signals, loads={}, stop=400.0,
                measures=measures, context=context or {"case": "rc low-pass"})


@pytest.fixture(scope="module")
def tt():
    return conventions.corner("tt")


# ramps
@pytest.mark.parametrize("slew", [5.0, 40.0, 320.0])
def test_rising_ramp_points(slew):
    pwl = points(Signal(0, [Edge(500.0, True, slew)]).pwl(VDD))
    ramp = slew / 0.8
    assert flat(pwl) == pytest.approx(flat([(0.0, 0.0), (500.0 - ramp / 2, 0.0), (500.0 + ramp / 2, VDD)]), abs=1e-6)
    assert crossing(pwl, 0.9 * VDD) - crossing(pwl, 0.1 * VDD) == pytest.approx(slew, abs=1e-5)
    assert crossing(pwl, 0.5 * VDD) == pytest.approx(500.0, abs=1e-5)


def test_falling_ramp_points():
    pwl = points(Signal(1, [Edge(300.0, False, 20.0)]).pwl(VDD))
    assert flat(pwl) == pytest.approx(flat([(0.0, VDD), (287.5, VDD), (312.5, 0.0)]), abs=1e-6)
    assert crossing(pwl, 0.1 * VDD) - crossing(pwl, 0.9 * VDD) == pytest.approx(20.0, abs=1e-5)
    assert crossing(pwl, 0.5 * VDD) == pytest.approx(300.0, abs=1e-5)


def test_edges_in_either_order_give_one_wave():
    rise, fall = Edge(100.0, True, 10.0), Edge(200.0, False, 30.0)
    assert Signal(0, [rise, fall]).pwl(VDD) == Signal(0, [fall, rise]).pwl(VDD)
    assert points(Signal(0, [fall, rise]).pwl(VDD))[-1] == pytest.approx((218.75, 0.0))


@pytest.mark.parametrize("initial, edges", [
    (1, [Edge(100.0, True, 10.0)]),
    (0, [Edge(100.0, False, 10.0)]),
    (0, [Edge(100.0, True, 10.0), Edge(200.0, True, 10.0)]),
])
def test_edge_that_keeps_the_level_fails(initial, edges):
    with pytest.raises(SimulationError, match="does not change the level"):
        Signal(initial, edges).pwl(VDD)


# the first ramp ends at 112.5 ps, so the second starts there when its centre is at 125 ps; a later one keeps the
# rail, an earlier one turns where the two ramps cross, at 0.5 + width / (2 * 25 ps) of the supply
@pytest.mark.parametrize("centre, turn, level", [(125.001, None, 1.0), (125.0, 112.5, 1.0), (110.0, 105.0, 0.7),
                                                 (100.5, 100.25, 0.51)])
def test_overlapping_edges_of_one_slew_clip_the_pulse(centre, turn, level):
    found = points(Signal(0, [Edge(100.0, True, 20.0), Edge(centre, False, 20.0)]).pwl(VDD))
    assert found[1] == pytest.approx((87.5, 0.0))
    if turn is None:
        assert found[2] == pytest.approx((112.5, VDD)) and len(found) == 5
    else:
        assert len(found) == 4
        assert found[2] == pytest.approx((turn, level * VDD), abs=1e-6)
    assert found[-1] == pytest.approx((centre + 12.5, 0.0))


def test_clipped_low_pulse_turns_at_its_crossing():
    found = points(Signal(1, [Edge(100.0, False, 8.0), Edge(104.0, True, 8.0)]).pwl(VDD))
    expected = [(0.0, VDD), (95.0, VDD), (102.0, 0.3 * VDD), (109.0, VDD)]
    assert len(found) == len(expected)
    for point, wanted in zip(found, expected):
        assert point == pytest.approx(wanted, abs=1e-6)


@pytest.mark.parametrize("edges", [
    [Edge(100.0, True, 20.0), Edge(110.0, False, 40.0)],
    [Edge(100.0, True, 20.0), Edge(100.0, False, 20.0)],
])
def test_overlapping_edges_of_unequal_slew_or_time_fail(edges):
    with pytest.raises(SimulationError, match="overlaps"):
        Signal(0, edges).pwl(VDD)


@pytest.mark.parametrize("time, fails", [(12.501, False), (12.5, True), (5.0, True)])
def test_edge_before_time_zero_fails(time, fails):
    signal = Signal(0, [Edge(time, True, 20.0)])
    if fails:
        with pytest.raises(SimulationError, match="overlaps"):
            signal.pwl(VDD)
    else:
        assert points(signal.pwl(VDD))[1][0] == pytest.approx(0.001)


# maximum step
def test_step_rule_constants():
    assert (simulation.STEP_FRACTION, simulation.STEP_FLOOR, simulation.STEP_CEILING) == (0.02, 0.75, 1.5625)
    assert simulation.EDGE_FRACTION == 0.25


# the rule leaves the floor at 30 ps and reaches the ceiling at 62.5 ps
@pytest.mark.parametrize("slew, step", [
    (5.0, 0.75), (29.6, 0.75), (30.0, 0.75), (30.4, 0.76),
    (40.0, 1.0), (50.0, 1.25),
    (62.1, 1.5525), (62.5, 1.5625), (62.9, 1.5625), (320.0, 1.5625),
])
def test_max_step(slew, step):
    assert max_step(slew) == pytest.approx(step, abs=1e-9)


# the fastest ramp caps the step at the ceiling when it is 5 ps, and at the floor when it is 2.4 ps
@pytest.mark.parametrize("slowest, fastest, step", [
    (320.0, 320.0, 1.5625), (320.0, 5.1, 1.5625), (320.0, 5.0, 1.5625), (320.0, 4.9, 1.53125),
    (80.0, 5.0, 1.5625), (80.0, 4.0, 1.25), (40.0, 5.0, 1.0), (40.0, 3.2, 1.0), (40.0, 3.1, 0.96875),
    (30.0, 2.5, 0.75), (30.0, 2.4, 0.75), (30.0, 2.3, 0.71875), (5.0, 320.0, 0.75),
])
def test_max_step_with_the_fastest_ramp(slowest, fastest, step):
    assert max_step(slowest, fastest) == pytest.approx(step, abs=1e-9)


@pytest.mark.parametrize("scale, step", [(1.0, "1.562p"), (0.5, "0.7812p")])
@pytest.mark.parametrize("slews", [(5.0, 320.0), (320.0, 5.0)])
def test_rendered_step_follows_both_ramps(tmp_path, tt, scale, step, slews):
    deck = rc_deck([])
    deck.signals["in"].edges = [Edge(300.0, True, slews[0]), Edge(800.0, False, slews[1])]
    text = Runner(tmp_path / "render", tt, RC_NETLIST, scale).render(deck, "render").read_text()
    tran = next(line.split() for line in text.splitlines() if line.startswith(".tran"))
    assert (tran[1], tran[4]) == (step, step)


@pytest.mark.parametrize("transition, step", [(False, "1.562p"), (True, "0.75p")])
def test_transition_deck_steps_at_the_floor(tmp_path, tt, transition, step):
    deck = rc_deck([])
    deck.signals["in"].edges = [Edge(300.0, True, 320.0)]
    deck.transition = transition
    text = Runner(tmp_path / "render", tt, RC_NETLIST).render(deck, "render").read_text()
    tran = next(line.split() for line in text.splitlines() if line.startswith(".tran"))
    assert tran[4] == step


@pytest.mark.parametrize("slew", [None, "40"])
def test_max_step_missing_or_text_fails(slew):
    with pytest.raises(TypeError):
        max_step(slew)


def test_max_step_not_a_number_fails():
    with pytest.raises((SimulationError, ValueError)):
        max_step(math.nan)


# ngspice output
def test_parse_good_output():
    values, failed = parse(*sample("good"))
    assert failed == set()
    assert values["first_cross"] == pytest.approx(1.14142e-09, rel=1e-12)
    assert values["second_cross"] == pytest.approx(2.72228e-09, rel=1e-12)
    assert values["first_slew"] == pytest.approx(3.264147e-10, rel=1e-12)
    assert values["second_slew"] == pytest.approx(4.130381e-10, rel=1e-12)
    assert values["before_first"] == pytest.approx(0.6859309, rel=1e-12)
    assert values["before_second"] == pytest.approx(1.222973e-05, rel=1e-12)
    assert fatal_lines("\n".join(sample("good"))) == []


def test_parse_failed_measure():
    stdout, stderr = sample("failed")
    values, failed = parse(stdout, stderr)
    assert failed == {"never"}
    assert "never" not in values
    assert values["out_cross"] == pytest.approx(1.17627e-10, rel=1e-12)
    assert fatal_lines(stdout + "\n" + stderr) == []


def test_parse_failed_measure_drops_a_printed_value():
    stdout, stderr = sample("failed")
    values, failed = parse(stdout + "never = 1.5e-10\n", stderr)
    assert "never" not in values


def test_parse_garbled_numbers_are_not_read():
    values, failed = parse((CASES / "ngspice_garbled_stdout.txt").read_text(), "")
    assert "first_cross" not in values
    assert "second_cross" not in values
    assert values["first_slew"] == pytest.approx(3.264147e-10, rel=1e-12)


def test_parse_overflowing_number_fails():
    with pytest.raises(SimulationError, match="not a number"):
        parse("first_cross = 1.0e+999\n", "")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xcell.xinner in out nosuch",
    'doAnalyses: TRAN:  Timestep too small; time = 1.0372e-10, timestep = 1.25e-22: trouble with node "xcell.mh"',
    "run simulation(s) aborted",
    "Error: incomplete or empty netlist",
])
def test_fatal_lines(line):
    assert fatal_lines(f"Circuit: * rc\n{line}\nNo. of Data Rows : 417\n") == [line.strip()]


@pytest.mark.parametrize("line", [
    "Error: measure  never  when(WHEN) : out of interval",
    "unrecognized parameter (version) - ignored",
    "Warning: Model issue on line 99 :",
])
def test_lines_that_are_not_fatal(line):
    assert fatal_lines(line) == []


# runner with a stand-in ngspice
@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()

    def install(stdout, stderr="", code=0):
        (tmp_path / "out.txt").write_text(stdout)
        (tmp_path / "err.txt").write_text(stderr)
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\ncat '{tmp_path / 'out.txt'}'\ncat '{tmp_path / 'err.txt'}' >&2\nexit {code}\n")
        script.chmod(0o755)

    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    return install


DELAY_MEASURES = [".meas tran first_cross when v(out)=0.35 rise=1", ".meas tran second_cross when v(out)=0.35 fall=1"]


def test_runner_reads_good_output(tmp_path, tt, stand_in):
    stand_in(*sample("good"))
    values = Runner(tmp_path / "run", tt, RC_NETLIST).run(rc_deck(DELAY_MEASURES))
    assert values["first_cross"] == pytest.approx(1.14142e-09, rel=1e-12)


def test_runner_garbled_output_fails(tmp_path, tt, stand_in):
    stand_in((CASES / "ngspice_garbled_stdout.txt").read_text())
    with pytest.raises(SimulationError, match=r"first_cross, second_cross missing: case rc low-pass, run folder .*run"):
        Runner(tmp_path / "run", tt, RC_NETLIST).run(rc_deck(DELAY_MEASURES))


def test_runner_failed_measure(tmp_path, tt, stand_in):
    stand_in(*sample("failed"))
    runner = Runner(tmp_path / "run", tt, RC_NETLIST)
    measures = [".meas tran out_cross when v(out)=0.35 rise=1", ".meas tran never when v(out)=2 rise=1"]
    with pytest.raises(SimulationError, match="never missing"):
        runner.run(rc_deck(measures))
    values = runner.run(rc_deck(measures), optional=("never",))
    assert "never" not in values
    assert values["out_cross"] == pytest.approx(1.17627e-10, rel=1e-12)


def test_runner_fatal_line_fails(tmp_path, tt, stand_in):
    # the stand-in stops every run, so the run at half the step stops too
    stdout, stderr = sample("good")
    stand_in(stdout, stderr + 'doAnalyses: TRAN:  Timestep too small; time = 1.0372e-10, timestep = 1.25e-22\n')
    runner = Runner(tmp_path / "run", tt, RC_NETLIST)
    with pytest.raises(SimulationError, match="Timestep too small"):
        runner.run(rc_deck(DELAY_MEASURES))
    assert runner.runs == 2


def stopping_stand_in(tmp_path, monkeypatch, stops):
    # a stand-in ngspice that stops the first `stops` runs with "timestep too small" and then prints good output,
    # keeping the .tran line of every deck that it is given
    folder = tmp_path / "bin"
    folder.mkdir()
    stdout, stderr = sample("good")
    (tmp_path / "out.txt").write_text(stdout)
    (tmp_path / "err.txt").write_text(stderr)
    (tmp_path / "stop.txt").write_text('doAnalyses: TRAN:  Timestep too small; time = 5.65144e-11, timestep = 1.9525e-24: '
                                       'trouble with node "xcell.n_m0_g"\nrun simulation(s) aborted\n')
    script = folder / "ngspice"
    script.write_text(f"""#!/bin/sh
grep '^.tran' "$2" >> '{tmp_path / "steps.txt"}'
count=$(wc -l < '{tmp_path / "steps.txt"}')
if [ "$count" -le {stops} ]; then cat '{tmp_path / "stop.txt"}' >&2; exit 1; fi
cat '{tmp_path / "out.txt"}'
cat '{tmp_path / "err.txt"}' >&2
""")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    return tmp_path / "steps.txt"


def test_runner_runs_a_stopped_deck_again_at_half_the_step(tmp_path, tt, monkeypatch):
    steps = stopping_stand_in(tmp_path, monkeypatch, 1)
    runner = Runner(tmp_path / "run", tt, RC_NETLIST)
    values = runner.run(rc_deck(DELAY_MEASURES))
    assert values["first_cross"] == pytest.approx(1.14142e-09, rel=1e-12)
    first, second = [line.split()[1] for line in steps.read_text().splitlines()]
    assert float(second.rstrip("p")) == pytest.approx(float(first.rstrip("p")) * simulation.RETRY_STEP, rel=1e-3)
    assert runner.runs == 2


def test_runner_stopped_twice_fails(tmp_path, tt, monkeypatch):
    steps = stopping_stand_in(tmp_path, monkeypatch, 2)
    runner = Runner(tmp_path / "run", tt, RC_NETLIST)
    with pytest.raises(SimulationError, match=r"failed at 0.5 of the step \(doAnalyses: TRAN:  Timestep too small"):
        runner.run(rc_deck(DELAY_MEASURES))
    assert runner.runs == 2 and len(steps.read_text().splitlines()) == 2


def test_runner_other_fatal_line_is_not_run_again(tmp_path, tt, stand_in):
    stdout, stderr = sample("good")
    stand_in(stdout, stderr + "Error: no such vector v(out)\n")
    runner = Runner(tmp_path / "run", tt, RC_NETLIST)
    with pytest.raises(SimulationError, match="no such vector") as error:
        runner.run(rc_deck(DELAY_MEASURES))
    assert runner.runs == 1 and "of the step" not in str(error.value)


def test_runner_exit_code_fails(tmp_path, tt, stand_in):
    stand_in(*sample("good"), code=1)
    with pytest.raises(SimulationError, match="exit code 1"):
        Runner(tmp_path / "run", tt, RC_NETLIST).run(rc_deck(DELAY_MEASURES))


def test_runner_without_ngspice_fails(tmp_path, tt, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        Runner(tmp_path / "run", tt, RC_NETLIST).run(rc_deck(DELAY_MEASURES))


# runs of ngspice
def test_ngspice_is_on_the_path():
    assert shutil.which("ngspice"), "ngspice is needed for the simulation tests"


def test_missing_measurement_names_the_run_folder(tmp_path, tt):
    folder = tmp_path / "missing"
    deck = rc_deck([".meas tran out_cross when v(out)=0.35 rise=1", ".meas tran never when v(out)=2 rise=1"])
    with pytest.raises(SimulationError) as caught:
        Runner(folder, tt, RC_NETLIST).run(deck)
    assert "measurement never missing" in str(caught.value)
    assert f"run folder {folder}" in str(caught.value)


@pytest.mark.parametrize("netlist", [
    ".subckt rcnet in out\nxinner in out nosuch\n.ends rcnet\n",
    ".subckt rcnet in out\nr1 in out 1k\nc1 out 0 20f\n",
    ".subckt rcnet in out\nr1 in out 1k\nr2 out\nc1 out 0 20f\n.ends rcnet\n",
])
def test_deck_with_a_syntax_error_fails(tmp_path, tt, netlist):
    with pytest.raises(SimulationError, match=rf"^ngspice failed .*run folder {re.escape(str(tmp_path / 'bad'))}$"):
        Runner(tmp_path / "bad", tt, netlist).run(rc_deck([".meas tran out_cross when v(out)=0.35 rise=1"]))


# an element line that ngspice drops with a warning leaves a circuit that still runs and measures
@pytest.mark.parametrize("line", ["r2 in out", "c2 out 0"])
def test_dropped_element_line_fails(tmp_path, tt, line):
    netlist = RC_NETLIST.replace(".ends", f"{line}\n.ends")
    with pytest.raises(SimulationError, match="not a valid"):
        Runner(tmp_path / "dropped", tt, netlist).run(rc_deck([".meas tran out_cross when v(out)=0.35 rise=1"]))


def ramp_response(time, ramp, tau):
    if time <= ramp:
        return (time - tau * (1 - math.exp(-time / tau))) / ramp
    return 1 - tau / ramp * math.exp(-time / tau) * (math.exp(ramp / tau) - 1)


def test_rc_ramp_delay_against_hand_calculation(tmp_path, tt):
    measures = [".meas tran in_cross when v(in)=0.35 rise=1", ".meas tran out_cross when v(out)=0.35 rise=1",
                ".meas tran in_slew trig v(in) val=0.07 rise=1 targ v(in) val=0.63 rise=1"]
    values = Runner(tmp_path / "rc", tt, RC_NETLIST).run(rc_deck(measures))

    tau = RESISTANCE * CAPACITANCE * 1e12
    ramp = RC_SLEW / 0.8
    half = brentq(lambda time: ramp_response(time, ramp, tau) - 0.5, 0.0, ramp + 20 * tau)
    expected = half - ramp / 2
    delay = (values["out_cross"] - values["in_cross"]) * 1e12
    assert values["in_cross"] * 1e12 == pytest.approx(RC_EDGE, abs=0.01)
    assert values["in_slew"] * 1e12 == pytest.approx(RC_SLEW, abs=0.01)
    assert delay == pytest.approx(expected, rel=0.005)


def own_capacitance(folder, cell, corner, pin, slew):
    folder.mkdir()
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi_path()}\nset num_threads=1\n")
    (folder / "cell.sp").write_text(kit.rewrite(cell.name))
    vdd = corner.nom_voltage
    ramp = slew / 0.8
    rise, fall = 300.0, 500.0

    # the clock stays low from time zero, with no conditioning cycle, and the windows reach 120 ps past each ramp
    windows = {"rise": (rise - ramp / 2 - 20, rise + ramp / 2 + 120), "fall": (fall - ramp / 2 - 20, fall + ramp / 2 + 120)}
    sources = {port: "0" for port in cell.inputs}
    sources[pin] = (f"pwl(0 0 {rise - ramp / 2}p 0 {rise + ramp / 2}p {vdd} {fall - ramp / 2}p {vdd} "
                    f"{fall + ramp / 2}p 0)")
    lines = [f"* own {pin} capacitance", f'.include "{kit.model_path(corner.corner)}"', '.include "cell.sp"',
             f".temp {corner.nom_temperature}", ".option reltol=1e-4", f"vvdd VDD 0 {vdd}", "vvss VSS 0 0"]
    lines += [f"v{port} {port} 0 {source}" for port, source in sources.items()]
    lines += [f"xcell {' '.join(cell.ports)} {cell.name}", f"cload {next(iter(cell.outputs))} 0 0.72f",
              ".tran 0.2p 700p 0 0.2p uic"]
    lines += [f".meas tran charge_{way} integ i(v{pin}) from={low}p to={high}p" for way, (low, high) in windows.items()]
    lines.append(".end")
    (folder / "own.sp").write_text("\n".join(lines) + "\n")

    done = subprocess.run(["ngspice", "-b", "own.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    values, failed = parse(done.stdout, done.stderr)
    assert not failed and not fatal_lines(done.stdout + done.stderr), done.stderr
    return {way: abs(values[f"charge_{way}"]) / vdd * 1e15 for way in windows}


def test_pin_capacitance_against_own_charge_integration(tmp_path, tt):
    cell = cells.load("DFFHQNx1")
    setting = flop.Setting(cell, tt.nom_voltage, conventions.load_index(cell.name, "tt")[-1])
    runner = Runner(tmp_path / "product", tt, kit.rewrite(cell.name))
    product = flop.measure_capacitance(runner, setting, cell.data, 20.0, {"case": "D capacitance"})
    own = own_capacitance(tmp_path / "own", cell, tt, cell.data, 10.0)
    for way in ("rise", "fall"):
        assert 0.1 < own[way] < 5.0
        assert product[way] == pytest.approx(own[way], rel=0.15), way


def test_operating_point_of_a_stored_ff_state_needs_no_gmin_stepping(tmp_path):
    # at ff (0 degrees) the direct Newton operating point of this SDFHx2 state takes about 200 iterations; with
    # ngspice's limit of 100 it fell back to dynamic gmin stepping and took six times as long
    folder = tmp_path / "ff"
    folder.mkdir()
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi_path()}\nset num_threads=1\n")
    (folder / "cell.sp").write_text(kit.rewrite("SDFHx2_ASAP7_75t_R"))
    text = (CASES / "ff_operating_point.sp").read_text()
    deck = text.replace("${models}", str(kit.model_path("ff"))).replace("${netlist}", "cell.sp")
    (folder / "op.sp").write_text(deck.replace("${options}", simulation.OPTIONS))
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0 and not fatal_lines(done.stdout + done.stderr), done.stderr[-2000:]
    values, failed = parse(done.stdout, done.stderr)
    # the stored state holds QN low
    assert not failed and 0 <= values["before"] < 0.01
    assert "gmin stepping" not in (done.stdout + done.stderr).lower()
