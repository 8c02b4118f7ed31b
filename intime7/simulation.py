import math
import re
import resource
import shutil
import struct
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import kit

DECKS = Path(__file__).parent / "decks"
# a 10 pA current tolerance in place of 1 pA: at 1 pA Newton stalled on a settled 46 fF output (ff, 5 ps clock,
# 12,927 steps in 161 s against 3,895 in 3.6 s) with delays equal to 0.001 ps
# a direct Newton operating point of up to 400 iterations in place of ngspice's 100: at ff (0 degrees) a probe that
# starts from a stored state of SDFHx2 needs about 200, and at 100 ngspice fell back to dynamic gmin stepping, 1,460
# iterations and 18 s a run against 3 s; of eight ff probes compared, five moved by under 0.002 ps in delay, one by
# 0.012 ps, one near its boundary by 0.24 ps, and one that converged directly not at all; 24 tt and 12 ss decks of
# SDFHx2 took 4 iterations each, so the limit changes nothing there
OPTIONS = "reltol=1e-3 abstol=1e-11 itl1=400"
# the maximum step follows the slowest ramp of the run (see doc/time_step.rst for the study behind it)
STEP_FRACTION = 0.02
STEP_FLOOR = 0.75
STEP_CEILING = 1.5625
# a step over a third of the fastest ramp stopped runs with "timestep too small" inside a 10 ps edge, so the
# fastest ramp of the run caps it too
EDGE_FRACTION = 0.25
RAMP_SPAN = 0.8
RAIL_FRACTION = 0.01
# a state run keeps only its last picoseconds in the raw file
STATE_KEEP = 2.0
# a run whose raw file ends earlier than this before its stop time has stopped early
STOP_SLACK = 0.01
# ngspice stops some runs with "timestep too small" at one maximum step and not at another: at ff a setup probe of
# SDFHx2 with a 5 ps SE edge against an 80 ps clock stopped at 1.5 and 1.5625 ps and ran at 1.6, 1, 0.75 and 0.5 ps;
# such a run is run once more at this fraction of its step, which the time-step study holds to within 0.04 ps of
# the full step, and a second stop fails
RETRY_STEP = 0.5


class SimulationError(Exception):
    pass


class StepError(SimulationError):
    # a run that ngspice stopped with "timestep too small", which the runner runs once more at a shorter step
    pass


STEP_STOP = re.compile(r"timestep too small", re.I)


def require_tool(name):
    if shutil.which(name) is None:
        raise SimulationError(f"{name} is not on PATH; intime7 needs it")


def max_step(slowest_slew, fastest_slew=None):
    for slew in (slowest_slew, fastest_slew):
        if slew is not None and not (math.isfinite(slew) and slew > 0):
            raise SimulationError(f"ramp of {slew} ps cannot set a time step")
    step = min(STEP_CEILING, max(STEP_FLOOR, STEP_FRACTION * slowest_slew / RAMP_SPAN))
    if fastest_slew is not None:
        step = min(step, EDGE_FRACTION * fastest_slew / RAMP_SPAN)
    return step


@dataclass
class Edge:
    time: float
    rising: bool
    slew: float

    @property
    def ramp(self):
        return self.slew / RAMP_SPAN

    @property
    def start(self):
        return self.time - self.ramp / 2

    @property
    def end(self):
        return self.time + self.ramp / 2


def ramp_level(edge, time):
    share = (time - edge.start) / edge.ramp
    return share if edge.rising else 1 - share


@dataclass
class Signal:
    initial: int
    edges: list = field(default_factory=list)

    def pwl(self, vdd):
        points = [(0.0, float(self.initial))]
        level = self.initial
        previous = None
        for edge in sorted(self.edges, key=lambda edge: edge.time):
            if edge.rising == bool(level):
                raise SimulationError(f"edge at {edge.time:.3f} ps does not change the level")
            if edge.start <= points[-1][0]:
                # a pulse narrower than its ramps turns where the two ramps cross, so it stays a straight-ramp
                # pulse of the stated 50% width that falls short of the rail
                if previous is None or edge.slew != previous.slew or edge.start <= previous.start:
                    raise SimulationError(f"edge at {edge.time:.3f} ps overlaps the one before it")
                points.pop()
                turn = (previous.start + edge.end) / 2
                points.append((turn, ramp_level(previous, turn)))
            else:
                points.append((edge.start, float(level)))
            level = int(edge.rising)
            points.append((edge.end, float(level)))
            previous = edge
        return " ".join(f"{time:.6f}p {volts * vdd:.6g}" for time, volts in points)

    def level_at(self, time):
        level = self.initial
        for edge in sorted(self.edges, key=lambda edge: edge.time):
            if edge.time <= time:
                level = int(edge.rising)
        return level

    def last_edge_end(self):
        return max((edge.end for edge in self.edges), default=0.0)


@dataclass
class Deck:
    title: str
    cell: str
    ports: list
    signals: dict
    loads: dict
    stop: float
    measures: list
    context: dict = field(default_factory=dict)
    state: dict = field(default_factory=dict)
    # a deck that measures an output transition steps at the floor, because at the first load index the output
    # edge lasts 13 to 20 ps whatever the input ramp, and a 1.56 ps step moved it 0.138 ps on halving at ff
    transition: bool = False
    # history runs set their own coarse step, and one that starts from given node voltages sets uic as well
    max_step: float | None = None
    uic: bool = False


def describe(context):
    return ", ".join(f"{key} {value}" for key, value in context.items())


class Runner:
    def __init__(self, folder, conventions, netlist_text, step_scale=1.0, states=None, held=None):
        self.step_scale = step_scale
        # pins that a deck leaves out sit at these levels, such as released asynchronous pins
        self.held = dict(held or {})
        self.states = {}
        self.folder = Path(folder)
        # full-node states of a history are shared by the workers of one cell and corner through this folder
        self.history_folder = Path(states) if states is not None else self.folder / "states"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.conventions = conventions
        (self.folder / ".spiceinit").write_text(f"osdi {kit.osdi_path()}\nset num_threads=1\n")
        self.netlist = self.folder / "cell.sp"
        self.netlist.write_text(netlist_text)
        self.runs = 0
        self.cpu = 0.0

    def render(self, deck, name, keep=None, scale=1.0):
        vdd = self.conventions.nom_voltage
        signals = dict(deck.signals)
        signals.update({pin: Signal(level) for pin, level in self.held.items() if pin not in signals})
        sources = [f"v{pin} {pin} 0 pwl({signal.pwl(vdd)})" for pin, signal in signals.items()]
        loads = [f"cload_{pin} {pin} 0 {value:.6g}f" for pin, value in deck.loads.items()]
        slews = [edge.slew for signal in deck.signals.values() for edge in signal.edges]
        if deck.max_step is not None:
            step = deck.max_step
        elif not slews:
            raise SimulationError(f"a deck with no input edge needs its own time step: {describe(deck.context)}")
        else:
            step = max_step(max(slews), min(slews))
        if deck.transition:
            step = min(step, STEP_FLOOR)
        step *= self.step_scale * scale
        # a deck with a state holds those nodes through the DC operating point and releases them at time zero,
        # any other starts from zero with uic; .nodeset alone lost the state in gmin stepping at ff
        initial = [f".ic v({node})={volts:.6g}" for node, volts in sorted(deck.state.items())]
        start = 0.0 if keep is None else deck.stop - keep
        text = Template((DECKS / "transient.sp").read_text()).substitute(
            title=deck.title, models=kit.model_path(self.conventions.corner), netlist=self.netlist.name,
            temperature=self.conventions.nom_temperature, options=OPTIONS, vdd=vdd, sources="\n".join(sources),
            instance=f"xcell {' '.join(deck.ports)} {deck.cell}", loads="\n".join(loads), initial="\n".join(initial),
            step=f"{step:.4g}p", stop=f"{deck.stop:.4f}p", start=f"{start:.4f}p", max_step=f"{step:.4g}p",
            uic="uic" if deck.uic or not deck.state else "", measures="\n".join(deck.measures))
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def run(self, deck, name="probe", optional=(), raw=None):
        try:
            return self.run_once(deck, name, optional, raw)
        except StepError:
            return self.run_once(deck, name, optional, raw, RETRY_STEP)

    def run_once(self, deck, name, optional, raw, scale=1.0):
        path = self.render(deck, name, None if raw is None else STATE_KEEP, scale)
        self.runs += 1
        command = ["ngspice", "-b", path.name] if raw is None else ["ngspice", "-b", "-r", raw, path.name]
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            done = subprocess.run(command, cwd=self.folder, capture_output=True, text=True, timeout=600)
        except FileNotFoundError:
            raise SimulationError("ngspice is not on PATH; intime7 needs it") from None
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice did not finish in 600 s: {describe(deck.context)}, run folder {self.folder}") from None
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.cpu += after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        values, failed = parse(done.stdout, done.stderr)
        problems = fatal_lines(done.stdout + "\n" + done.stderr)
        if done.returncode != 0 or problems:
            detail = "; ".join(problems[:3]) or f"exit code {done.returncode}"
            stepped = f" at {scale:g} of the step" if scale != 1.0 else ""
            error = StepError if scale == 1.0 and any(STEP_STOP.search(line) for line in problems) else SimulationError
            raise error(f"ngspice failed{stepped} ({detail}): {describe(deck.context)}, run folder {self.folder}")
        wanted = [measure.split()[2].lower() for measure in deck.measures if measure.lower().startswith(".meas")]
        missing = [name for name in wanted if name not in values and name not in optional]
        if missing:
            raise SimulationError(f"measurement {', '.join(missing)} missing: {describe(deck.context)}, run folder {self.folder}")
        return values

    def state(self, key, deck):
        if key in self.states:
            return self.states[key]
        name = f"state_{len(self.states)}"
        voltages, where = self.snapshot(deck, name)
        held = rail_nodes(voltages, self.conventions.nom_voltage, where)
        self.states[key] = (held, voltages)
        return held, voltages

    def snapshot(self, deck, name):
        # ngspice takes no .meas in a batch run that writes a raw file, so a state is read from the raw file alone
        if deck.measures:
            raise SimulationError(f"a state run reads its raw file and takes no measurement: {describe(deck.context)}")
        self.run(deck, name, raw=f"{name}.raw")
        where = f"{describe(deck.context)}, run folder {self.folder}"
        voltages = read_raw(self.folder / f"{name}.raw", where)
        check_stop(voltages, deck.stop, where)
        return voltages, where


def check_stop(voltages, stop, where):
    # a run cut short leaves a raw file whose last point is not the state that was asked for
    reached = voltages.get("time", math.nan) * 1e12
    if not reached >= stop - STOP_SLACK:
        raise SimulationError(f"state run stopped at {reached:.4f} ps of {stop:.4f} ps: {where}")


def cell_voltages(voltages, outputs):
    # every node of the cell instance and its outputs, which a history carries into the next run whole
    found = {}
    for name, volts in voltages.items():
        match = re.fullmatch(r"v\((xcell\.[^#()]+)\)", name)
        if match:
            found[match[1]] = volts
    for output in outputs:
        name = f"v({output.lower()})"
        if name in voltages:
            found[output.lower()] = voltages[name]
    return found


def check_nodes(nodes, expected, where):
    missing = sorted(expected - set(nodes))
    extra = sorted(set(nodes) - expected)
    if missing or extra:
        shown = ", ".join(missing[:4] + extra[:4])
        raise SimulationError(f"state {where} does not hold every node of the cell: {len(missing)} missing and "
                              f"{len(extra)} unknown of {len(expected)} ({shown})")
    for node, volts in nodes.items():
        if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts):
            raise SimulationError(f"state {where} holds {volts!r} at node {node}")


def read_raw(path, where):
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise SimulationError(f"raw file {path} cannot be read ({error}): {where}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"raw file {path} has no binary section: {where}")
    header = data[:marker].decode(errors="replace")
    counts = {key: re.search(rf"^No\. {key}:\s*(\d+)", header, re.M) for key in ("Variables", "Points")}
    if None in counts.values() or "\nVariables:" not in header:
        raise SimulationError(f"raw file {path} has a garbled header: {where}")
    variables, points = (int(counts[key][1]) for key in ("Variables", "Points"))
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", header.split("\nVariables:", 1)[1], re.M)
    body = data[marker + len(b"Binary:\n"):]
    if len(names) != variables or points < 1 or len(body) != 8 * variables * points:
        raise SimulationError(f"raw file {path} holds {len(names)} of {variables} names and {len(body)} bytes "
                              f"for {points} points: {where}")
    last = struct.unpack_from(f"<{variables}d", body, 8 * variables * (points - 1))
    if not all(math.isfinite(value) for value in last):
        raise SimulationError(f"raw file {path} holds a value that is not a number: {where}")
    return dict(zip(names, last))


def rail_nodes(voltages, vdd, where):
    # floating stack nodes are left out, so that the operating point finds their leakage balance; holding the
    # nodes at a rail is enough to pick the state of the storage loop
    found = {}
    for name, volts in voltages.items():
        match = re.fullmatch(r"v\((xcell\.[^#()]+)\)", name)
        if match and min(abs(volts), abs(volts - vdd)) <= RAIL_FRACTION * vdd:
            found[match[1]] = volts
    if not found:
        raise SimulationError(f"no cell node lies at a rail at the end of the state run: {where}")
    return found


_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(\s|$)")
_FAILED = re.compile(r"^\s*\.meas\w*\s+\w+\s+(\w+)\s.*failed!", re.I)
_FATAL = re.compile(r"^\s*(error(?!: measure)|fatal)|timestep too small|simulation\(s\) aborted|no such command|"
                    r"unable to open|undefined parameter|too (few|many) parameters|is not a valid .* line, ignored", re.I)


def parse(stdout, stderr):
    values, failed = {}, set()
    for line in stderr.splitlines():
        match = _FAILED.match(line)
        if match:
            failed.add(match[1].lower())
    for line in stdout.splitlines():
        match = _VALUE.match(line)
        if match and match[1].lower() not in failed:
            number = float(match[2])
            if not math.isfinite(number):
                raise SimulationError(f"measurement {match[1]} is not a number: {line.strip()}")
            values[match[1].lower()] = number
    return values, failed


def fatal_lines(text):
    return [line.strip() for line in text.splitlines() if _FATAL.search(line)]
