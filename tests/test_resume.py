import json
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

from intime7.measure.search import PointResult

CELL = "DFFHQNx1_ASAP7_75t_R"
TABLES = ("D_setup_rise", "D_setup_fall", "D_hold_rise", "D_hold_fall")
PULSES = ("CLK_pulse_high_D1", "CLK_pulse_low_D1", "CLK_pulse_high_D0", "CLK_pulse_low_D0")
POLL = 0.2
POLLS = 3000
# one index value on each axis keeps both runs short, since every point is searched from two starts
SIZE = 1
RUN_COUNT = re.compile(r"(\d+) ngspice runs \(phase (\d+), states (\d+), delay (\d+), capacitance (\d+), constraint (\d+), "
                       r"pulse (\d+)\)")
GARBLED = '{"capture": 1.5, "pushout'


def command(build):
    return [sys.executable, "-m", "intime7.cli", "characterise", "--cell", "DFFHQNx1", "--corner", "tt", "--size", str(SIZE),
            "--build", str(build), "--out", str(build / "liberty"), "--workers", "2"]


def group_members(group):
    members = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            text = stat.read_text()
        except OSError:
            continue
        fields = text[text.rindex(")") + 2:].split()
        if int(fields[2]) == group and fields[0] != "Z":
            members.append(int(stat.parent.name))
    return members


def stop_group(process):
    try:
        os.killpg(process.pid, signal.SIGTERM)
    except ProcessLookupError:
        pass
    try:
        process.wait(timeout=10)
    except subprocess.TimeoutExpired:
        pass
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.wait(timeout=10)


def stored(results):
    return {path.relative_to(results): path for path in sorted(results.rglob("*.json"))}


def runs_of(relative, path):
    if relative.parts[0] in TABLES + PULSES:
        return sum(len(result["probes"]) for result in json.loads(path.read_text()).values())
    # a delay point is one run for each value captured and start, D's capacitance one for each clock phase, and a
    # history state one run
    if relative.parts[0] == "delay":
        return 4
    return 2 if relative.parts == ("capacitance", "D.json") else 1


def state_runs(folders):
    return sum(len(list(folder.glob("state_*.raw"))) for folder in folders)


def test_interrupted_run_resumes_from_stored_points(tmp_path):
    build = tmp_path / "build"
    results = build / "results" / CELL / "tt"
    with open(tmp_path / "first.log", "w") as log:
        first = subprocess.Popen(command(build), cwd=tmp_path, start_new_session=True, stdout=log, stderr=subprocess.STDOUT)
    try:
        for _ in range(POLLS):
            if any(results.glob("D_*/*.json")) or first.poll() is not None:
                break
            time.sleep(POLL)
    finally:
        stop_group(first)

    # nothing of the killed run may be left running
    for _ in range(50):
        left = group_members(first.pid)
        if not left:
            break
        time.sleep(POLL)
    assert not left, f"processes {left} of the killed run are still alive"
    assert first.returncode != 0, "the first run ended before it was killed: " + (tmp_path / "first.log").read_text()

    before = stored(results)
    constraint_points = [relative for relative in before if relative.parts[0] in TABLES]
    assert constraint_points, "no constraint point was stored before the kill"
    snapshot = {relative: (path.read_bytes(), path.stat().st_ino, path.stat().st_mtime_ns) for relative, path in before.items()}

    # a half-written file beside a stored point and one in place of a missing point
    kept_part = results / constraint_points[0].with_suffix(".part")
    kept_part.write_text(GARBLED)
    missing = next(results / table / f"{i}_{j}.json" for table in TABLES for i in range(SIZE) for j in range(SIZE)
                   if not (results / table / f"{i}_{j}.json").exists())
    missing_part = missing.with_suffix(".part")
    missing_part.parent.mkdir(parents=True, exist_ok=True)
    missing_part.write_text(GARBLED)

    # each worker makes its own state runs, which belong to no stored point
    workers_before = set((build / "runs" / CELL / "tt").glob("worker-*"))
    second = subprocess.Popen(command(build), cwd=tmp_path, start_new_session=True, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
    try:
        output, _ = second.communicate(timeout=900)
    finally:
        stop_group(second)
    assert second.returncode == 0, output
    assert (build / "liberty" / "tt" / f"{CELL}.lib").is_file(), output

    # stored points are untouched and the half-written ones were never read
    after = stored(results)
    for relative, (text, inode, modified) in snapshot.items():
        path = results / relative
        assert path.read_bytes() == text, f"{relative} changed on resume"
        assert (path.stat().st_ino, path.stat().st_mtime_ns) == (inode, modified), f"{relative} was written again"
    assert kept_part.read_text() == GARBLED
    assert not missing_part.exists()
    assert PointResult.from_dict(json.loads(missing.read_text())["active"]).capture is not None

    # every point is stored and only the missing ones were simulated
    assert len([relative for relative in after if relative.parts[0] in TABLES]) == len(TABLES) * SIZE * SIZE
    assert len([relative for relative in after if relative.parts[0] == "delay"]) == SIZE * SIZE
    assert len([relative for relative in after if relative.parts[0] == "capacitance"]) == 2
    assert len([relative for relative in after if relative.parts[0] in PULSES]) == len(PULSES) * SIZE
    counts = RUN_COUNT.search(output)
    assert counts, f"no run count in the output: {output}"
    total, phase, states, delay, capacitance, constraint, pulse = (int(value) for value in counts.groups())
    assert phase == 0 and total == states + delay + capacitance + constraint + pulse
    clean = sum(runs_of(relative, path) for relative, path in after.items())
    saved = sum(runs_of(relative, results / relative) for relative in snapshot)
    assert saved > 0
    states = state_runs(set((build / "runs" / CELL / "tt").glob("worker-*")) - workers_before)
    # a worker makes at most seven settled states: four of data and stored value, three with the clock active
    assert 0 < states <= 2 * 7
    assert total - states == clean - saved < clean, (f"{total} runs on resume with {states} state runs, {clean} in all, "
                                                     f"{saved} stored before the kill")
