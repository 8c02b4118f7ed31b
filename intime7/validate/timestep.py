import math
import resource
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import jobs, simulation
from ..measure import characterise, flop, search
from ..progress import Progress

CELL = "DFFHQNx1"
CORNERS = ("tt", "ff", "ss")
SCALES = (1.0, 0.5)
FINE_SCALE = 0.25
DELAY_POINTS = ((5.0, 0.72), (20.0, 2.88), (80.0, 11.52), (320.0, 46.08), (80.0, 0.72), (320.0, 0.72))
CONSTRAINT_POINTS = (("setup", 5.0, 5.0), ("setup", 40.0, 40.0), ("setup", 320.0, 320.0), ("hold", 20.0, 20.0))
FINE_DELAY = (320.0, 46.08)
FINE_CONSTRAINT = ("setup", 320.0, 320.0)
DELAY_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CRITERIA = ("capture", "pushout")
DELAY_BOUND = 0.05
CONSTRAINT_BOUND = 0.1
WORKERS = 4

# the product search stops at a 0.1 ps bracket, as wide as the bound itself,
# so the study narrows the bracket to see a change smaller than the bound
WIDTH = 0.01


@dataclass
class Rule:
    fraction: float = simulation.STEP_FRACTION
    floor: float = simulation.STEP_FLOOR
    ceiling: float = simulation.STEP_CEILING
    edge_fraction: float = simulation.EDGE_FRACTION

    def check(self):
        for name in ("fraction", "floor", "ceiling", "edge_fraction"):
            value = getattr(self, name)
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"step {name.replace('_', ' ')} {value!r} is not a positive number")
        if self.ceiling < self.floor:
            raise ValueError(f"step ceiling {self.ceiling:g} ps is below the floor {self.floor:g} ps")

    def describe(self):
        return (f"fraction {self.fraction:g}, floor {self.floor:g} ps, ceiling {self.ceiling:g} ps, "
                f"edge fraction {self.edge_fraction:g}")


@dataclass
class Row:
    quantity: str
    point: str
    bound: float
    steps: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)

    def change(self, coarse, fine):
        if coarse in self.values and fine in self.values:
            return self.values[fine] - self.values[coarse]
        return None

    @property
    def passed(self):
        moved = self.change(*SCALES)
        return not self.errors and moved is not None and abs(moved) < self.bound


# worker side

def start_worker(root, rule, width, corner):
    simulation.STEP_FRACTION, simulation.STEP_FLOOR, simulation.STEP_CEILING = rule.fraction, rule.floor, rule.ceiling
    simulation.EDGE_FRACTION = rule.edge_fraction
    search.WIDTH = width
    jobs.start_worker(root, corner, CELL)


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# every probe of a search has the same edges, so the last deck written gives the step of them all
def deck_step(path):
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".tran":
            return float(words[4].removesuffix("p"))
    raise simulation.SimulationError(f"deck {path} has no .tran line")


def delay_run(slew, load, scale):
    state = jobs.worker()
    state.runner.step_scale = scale
    context = {"cell": state.cell.name, "corner": state.conventions.corner, "arc": "CLK to output", "slew": f"{slew:g} ps",
               "load": f"{load:g} fF", "step scale": f"{scale:g}"}
    before, started = state.runner.runs, child_seconds()
    values = flop.measure_delay(state.runner, state.setting, slew, load, context)
    return values, state.runner.runs - before, child_seconds() - started, deck_step(state.runner.folder / "delay_1.sp")


def constraint_run(kind, constrained, related, scale):
    state = jobs.worker()
    state.runner.step_scale = scale
    table = characterise.ConstraintTable(state.cell.data, state.cell.clock, kind, True)
    before, started = state.runner.runs, child_seconds()
    result = characterise.search(table, constrained, related)
    if result.pushout is None:
        raise search.SearchError(f"{kind} search at {constrained:g}/{related:g} ps gave no pushout result")
    values = {"capture": result.capture, "pushout": result.pushout}
    return values, state.runner.runs - before, child_seconds() - started, deck_step(state.runner.folder / "constraint.sp")


# study

@dataclass
class Job:
    point: str
    names: dict
    bound: float
    scale: float
    task: object
    arguments: tuple
    cost: tuple


def plan():
    planned = []
    for slew, load in DELAY_POINTS:
        names = {name: name for name in DELAY_NAMES}
        for scale in SCALES + ((FINE_SCALE,) if (slew, load) == FINE_DELAY else ()):
            planned.append(Job(f"{slew:g} / {load:g}", names, DELAY_BOUND, scale, delay_run, (slew, load, scale),
                               (0, slew / scale)))
    for kind, constrained, related in CONSTRAINT_POINTS:
        names = {f"{kind} {name}": name for name in CRITERIA}
        for scale in SCALES + ((FINE_SCALE,) if (kind, constrained, related) == FINE_CONSTRAINT else ()):
            planned.append(Job(f"{constrained:g} / {related:g}", names, CONSTRAINT_BOUND, scale, constraint_run,
                               (kind, constrained, related, scale), (1, max(constrained, related) / scale)))
    return planned


def scale_table(job):
    return f"step scale {job.scale:g}"


def study(rule=None, width=WIDTH, workers=WORKERS, build=Path("build") / "step_study", log=print, corner="tt", stream=None):
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    rule = rule or Rule()
    rule.check()
    if not math.isfinite(width) or width <= 0:
        raise ValueError(f"search width {width!r} is not a positive number")
    planned = plan()
    rows = {}
    for job in planned:
        for name in job.names:
            rows.setdefault((job.point, name), Row(name, job.point, job.bound))
    runs = {}
    started = time.time()

    # searches are the long jobs, so they go to the workers first
    sizes = {}
    for job in planned:
        sizes[scale_table(job)] = sizes.get(scale_table(job), 0) + 1
    with ProcessPoolExecutor(max_workers=workers, initializer=start_worker,
                             initargs=(str(Path(build) / corner / "runs"), rule, width, corner)) as pool, \
            Progress(f"step study {CELL} {corner}", sizes, stream=stream) as progress:
        submitted = [(job, pool.submit(job.task, *job.arguments)) for job in sorted(planned, key=lambda job: job.cost, reverse=True)]
        for job, future in submitted:
            try:
                values, count, seconds, step = future.result()
            except Exception as error:
                for name in job.names:
                    rows[job.point, name].errors.append(f"scale {job.scale:g}: {error}")
                progress.advance(scale_table(job), 1, 0)
                continue
            progress.advance(scale_table(job), 1, count)
            runs[job.scale] = runs.get(job.scale, 0) + count
            for name, key in job.names.items():
                row = rows[job.point, name]
                row.values[job.scale] = values[key]
                row.seconds[job.scale] = seconds / count
                row.steps[job.scale] = step

    counts = ", ".join(f"scale {scale:g} {count}" for scale, count in sorted(runs.items(), reverse=True))
    log(f"step study {CELL} {corner}: {rule.describe()}, search width {width:g} ps; "
        f"{sum(runs.values())} runs ({counts}) in {time.time() - started:.0f} s with {workers} workers")
    return list(rows.values())


def number(value, digits=3):
    return "" if value is None else f"{round(value, digits) + 0.0:.{digits}f}"


def render(rows):
    scales = SCALES + (FINE_SCALE,)
    heads = (["Quantity", "Point", "Step 1", *(f"At {scale:g}" for scale in scales), "Halving", "Next",
              *(f"CPU {scale:g}" for scale in scales), "Bound", "Result"])
    lines = []
    for row in rows:
        result = "ERROR" if row.errors else ("PASS" if row.passed else "FAIL")
        lines.append([row.quantity, row.point, number(row.steps.get(SCALES[0])), *(number(row.values.get(scale)) for scale in scales),
                      number(row.change(*SCALES)), number(row.change(SCALES[-1], FINE_SCALE)),
                      *(number(row.seconds.get(scale), 2) for scale in scales), f"{row.bound:g}", result])
    widths = [max(len(text) for text in column) for column in zip(heads, *lines)]
    border = "  ".join("=" * width for width in widths)
    table = [border, "  ".join(text.ljust(width) for text, width in zip(heads, widths)).rstrip(), border]
    table += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines]
    table.append(border)
    errors = [f"{row.quantity} at {row.point}, {error}" for row in rows for error in row.errors]
    return "\n".join(table + errors)


def failures(rows):
    return [row for row in rows if not row.passed]
