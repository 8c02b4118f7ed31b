import json
import resource
import statistics
import time
from pathlib import Path

from .. import cells, conventions, kit
from ..measure import flop
from ..measure.flop import Setting
from ..simulation import Runner

RAMPS = (5.0, 40.0, 320.0)
REPEATS = 3


def runs_per_value(results):
    capture, pushout = [], []
    for path in sorted(Path(results).glob("*_*_*/*_*.json")):
        data = json.loads(path.read_text())
        stages = [probe["stage"] for probe in data["probes"]]
        capture.append(stages.count("reference") + stages.count("capture"))
        pushout.append(stages.count("pushout"))
    if not capture:
        raise FileNotFoundError(f"no constraint results under {results}")
    both = [a + b for a, b in zip(capture, pushout)]
    return {name: {"median": statistics.median(values), "worst": max(values), "points": len(values)}
            for name, values in (("capture", capture), ("pushout", pushout), ("both", both))}


def cpu_per_run(folder, short="DFFHQNx1", corner="tt"):
    cell = cells.load(short)
    conv = conventions.corner(corner)
    load_index = conventions.load_index(cell.name, corner)
    runner = Runner(folder, conv, kit.rewrite(cell.name))
    setting = Setting(cell, conv.nom_voltage, load_index[-1])
    figures = {}
    for ramp in RAMPS:
        case = flop.ConstraintCase("setup", True, ramp, ramp, load_index[0])
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.time()
        for repeat in range(REPEATS):
            flop.probe_constraint(runner, setting, case, 10.0 + repeat, 50.0, {"bench": f"{ramp:g} ps"})
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / REPEATS
        figures[ramp] = {"cpu_s": cpu, "wall_s": (time.time() - start) / REPEATS}
    peak = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    return figures, peak


def report(results, folder):
    counts = runs_per_value(results)
    figures, peak = cpu_per_run(folder)
    lines = ["ngspice runs per constraint value (capture counts its reference runs):"]
    for name, entry in counts.items():
        lines.append(f"  {name:<8} median {entry['median']:g}, worst {entry['worst']}, over {entry['points']} values")
    lines.append("CPU seconds per setup probe at equal constrained and related ramps:")
    for ramp, entry in figures.items():
        lines.append(f"  {ramp:>5g} ps  {entry['cpu_s']:.2f} s CPU, {entry['wall_s']:.2f} s wall")
    lines.append(f"peak memory of one ngspice run: {peak:.0f} MB")
    return "\n".join(lines)
