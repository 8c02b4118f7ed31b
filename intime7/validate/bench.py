import json
import resource
import statistics
from pathlib import Path

from .. import cells, jobs
from ..measure import characterise
from ..measure.flop import ASSERTED_START, STARTS

SLEWS = (5.0, 40.0, 320.0)


def runs_per_value(results, start=None):
    # runs of one start, or of every start together when none is named
    capture, pushout = [], []
    for path in sorted(Path(results).glob("*_*_*/*_*.json")):
        if "_pulse_" in path.parent.name or path.parent.name.startswith("delay"):
            continue
        data = json.loads(path.read_text())
        starts = [start] if start else list(data)
        stages = [probe["stage"] for name in starts for probe in data[name]["probes"]]
        capture.append(stages.count("reference") + stages.count("capture"))
        pushout.append(stages.count("pushout"))
    if not capture:
        raise FileNotFoundError(f"no constraint results under {results}")
    both = [a + b for a, b in zip(capture, pushout)]
    return {name: {"median": statistics.median(values), "worst": max(values), "points": len(values)}
            for name, values in (("capture", capture), ("pushout", pushout), ("both", both))}


def table_kind(name):
    # D_setup_rise_SE0_SI1 is a D setup, CLK_pulse_high_D1_SE0_SI0 a CLK pulse_high, RESETN_pulse_CLK1_D0 a RESETN pulse
    pin, kind, *rest = name.split("_")
    if kind == "pulse" and rest and rest[0] in ("high", "low"):
        kind = f"pulse_{rest[0]}"
    return f"{pin} {kind}"


def runs_by_kind(results, start=None):
    # every probe of a search is one ngspice run, its reference runs included; pulse widths count here
    groups = {}
    for path in sorted(Path(results).glob("*_*/*_*.json")):
        if path.parent.name.startswith("delay"):
            continue
        data = json.loads(path.read_text())
        # only recovery and removal hold the third start
        if start is not None and start not in data:
            continue
        starts = [start] if start else sorted(data)
        groups.setdefault(table_kind(path.parent.name), []).append(sum(len(data[name]["probes"]) for name in starts))
    if not groups:
        raise FileNotFoundError(f"no constraint or pulse-width results under {results}")
    return {kind: {"median": statistics.median(values), "worst": max(values), "points": len(values)}
            for kind, values in sorted(groups.items())}


def counts_report(results):
    lines = []
    third = any(ASSERTED_START in json.loads(path.read_text()) for path in Path(results).glob("*_*/*_*.json")
                if not path.parent.name.startswith("delay"))
    for start in (*STARTS, *([ASSERTED_START] if third else []), None):
        lines.append(f"ngspice runs per value, {start or 'both starts'}, reference runs included:")
        for kind, entry in runs_by_kind(results, start).items():
            lines.append(f"  {kind:<18} median {entry['median']:g}, worst {entry['worst']}, over {entry['points']} values")
    return "\n".join(lines)


def timed_search(table, slew):
    state = jobs.worker()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runs = state.runner.runs
    characterise.both_starts(table, slew, slew, None, None, 0.10)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return slew, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, state.runner.runs - runs, after.ru_maxrss / 1024


def whole_searches(folder, short="DFFHQNx1", corner="tt", workers=None):
    # whole searches from both starts, so the reference probes and the state runs count at their real share
    table = next(table for table in characterise.constraint_tables(cells.load(short)) if table.name == "D_setup_rise")
    with jobs.pool(folder, corner, short, workers or len(SLEWS)) as pool:
        timed = [job.result() for job in [pool.submit(timed_search, table, slew) for slew in SLEWS]]
    return {slew: {"cpu_s": cpu, "runs": runs, "per_run_s": cpu / runs} for slew, cpu, runs, _ in timed}, max(peak for *_, peak in timed)


def ci_stages(path):
    path = Path(path)
    if not path.is_file():
        return [f"no CI stage times: {path} is written by .ci/run"]
    return [f"  {line}" for line in path.read_text().splitlines() if line.strip()]


def report(results, folder, workers=None, stages="build/ci_stages.txt"):
    figures, peak = whole_searches(folder, workers=workers)
    lines = []
    for start in (*STARTS, None):
        counts = runs_per_value(results, start)
        lines.append(f"ngspice runs per constraint value, {start or 'both starts'} (capture counts its reference runs):")
        for name, entry in counts.items():
            lines.append(f"  {name:<8} median {entry['median']:g}, worst {entry['worst']}, over {entry['points']} values")
    lines.append("whole setup searches of D rising at equal D and CLK slews, reference probes included:")
    for slew, entry in figures.items():
        lines.append(f"  {slew:>5g} ps  {entry['runs']} runs, {entry['cpu_s']:.1f} s CPU, {entry['per_run_s']:.2f} s CPU per run")
    lines.append(f"peak memory of one ngspice run: {peak:.0f} MB")
    lines.append("CI stages of the last .ci/run in this tree:")
    lines += ci_stages(stages)
    return "\n".join(lines)
