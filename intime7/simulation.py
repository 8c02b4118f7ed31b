import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import kit

DECKS = Path(__file__).parent / "decks"
# a 10 pA current tolerance in place of 1 pA: at 1 pA Newton stalled on a settled 46 fF output (ff, 5 ps clock,
# 12,927 steps in 161 s against 3,895 in 3.6 s) with delays equal to 0.001 ps
OPTIONS = "reltol=1e-3 abstol=1e-11"
# the maximum step follows the slowest ramp of the run (see doc/time_step.rst for the study behind it)
STEP_FRACTION = 0.02
STEP_FLOOR = 1.0
STEP_CEILING = 5.0
# a step over a third of the fastest ramp stopped runs with "timestep too small" inside a 10 ps edge, so the
# fastest ramp of the run caps it too
EDGE_FRACTION = 0.25
RAMP_SPAN = 0.8


class SimulationError(Exception):
    pass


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


@dataclass
class Signal:
    initial: int
    edges: list = field(default_factory=list)

    def pwl(self, vdd):
        points = [(0.0, self.initial * vdd)]
        level = self.initial
        for edge in sorted(self.edges, key=lambda edge: edge.time):
            if edge.rising == bool(level):
                raise SimulationError(f"edge at {edge.time:.3f} ps does not change the level")
            if edge.start <= points[-1][0]:
                raise SimulationError(f"edge at {edge.time:.3f} ps overlaps the one before it")
            points.append((edge.start, level * vdd))
            level = int(edge.rising)
            points.append((edge.end, level * vdd))
        return " ".join(f"{time:.6f}p {volts:.6g}" for time, volts in points)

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


def describe(context):
    return ", ".join(f"{key} {value}" for key, value in context.items())


class Runner:
    def __init__(self, folder, conventions, netlist_text, step_scale=1.0):
        self.step_scale = step_scale
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.conventions = conventions
        (self.folder / ".spiceinit").write_text(f"osdi {kit.osdi_path()}\nset num_threads=1\n")
        self.netlist = self.folder / "cell.sp"
        self.netlist.write_text(netlist_text)
        self.runs = 0

    def render(self, deck, name):
        vdd = self.conventions.nom_voltage
        sources = [f"v{pin} {pin} 0 pwl({signal.pwl(vdd)})" for pin, signal in deck.signals.items()]
        loads = [f"cload_{pin} {pin} 0 {value:.6g}f" for pin, value in deck.loads.items()]
        slews = [edge.slew for signal in deck.signals.values() for edge in signal.edges]
        step = max_step(max(slews), min(slews)) * self.step_scale
        text = Template((DECKS / "transient.sp").read_text()).substitute(
            title=deck.title, models=kit.model_path(self.conventions.corner), netlist=self.netlist.name,
            temperature=self.conventions.nom_temperature, options=OPTIONS, vdd=vdd, sources="\n".join(sources),
            instance=f"xcell {' '.join(deck.ports)} {deck.cell}", loads="\n".join(loads),
            step=f"{step:.4g}p", stop=f"{deck.stop:.4f}p", max_step=f"{step:.4g}p", measures="\n".join(deck.measures))
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def run(self, deck, name="probe", optional=()):
        path = self.render(deck, name)
        self.runs += 1
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True, timeout=600)
        except FileNotFoundError:
            raise SimulationError("ngspice is not on PATH; intime7 needs it") from None
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice did not finish in 600 s: {describe(deck.context)}, run folder {self.folder}") from None
        values, failed = parse(done.stdout, done.stderr)
        problems = fatal_lines(done.stdout + "\n" + done.stderr)
        if done.returncode != 0 or problems:
            detail = "; ".join(problems[:3]) or f"exit code {done.returncode}"
            raise SimulationError(f"ngspice failed ({detail}): {describe(deck.context)}, run folder {self.folder}")
        wanted = [measure.split()[2].lower() for measure in deck.measures if measure.lower().startswith(".meas")]
        missing = [name for name in wanted if name not in values and name not in optional]
        if missing:
            raise SimulationError(f"measurement {', '.join(missing)} missing: {describe(deck.context)}, run folder {self.folder}")
        return values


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
