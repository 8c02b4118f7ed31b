import math
import re
import struct
import subprocess
from pathlib import Path

from intime7 import kit

ROOT = Path(__file__).parents[1]
TIMEOUT = 300
# every sweep runs at tt on the first load index and judges as the tables do
VDD = 0.70
TEMPERATURE = 25
LOAD = 0.72
BAND = 0.1
P = 0.10
TOLERANCE = 0.5
FATAL = re.compile(r"^\s*(fatal|error(?!: measure))|timestep too small|simulation\(s\) aborted|no such command|"
                   r"unable to open|could not find|undefined parameter|too (few|many) parameters|not a valid", re.I | re.M)


class RunError(Exception):
    pass


def read_measures(stdout, stderr, where, names):
    values = {}
    for line in stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if match and match[1] in names:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise RunError(f"{where}: unparsed measurement line {line.strip()!r}") from None
    failed = set(re.findall(r"^\s*\.meas\w*\s+tran\s+(\w+)\s.*failed!", stderr, re.M | re.I))
    for name in names:
        if name in values and name in failed:
            raise RunError(f"{where}: {name} is given and reported failed")
        if name not in values and name not in failed:
            raise RunError(f"{where}: {name} is missing from the ngspice output")
        if name in values and not math.isfinite(values[name]):
            raise RunError(f"{where}: {name} is {values[name]}")

    # only the delay may fail, because a probe that leaves QN at its old rail has no QN edge
    for name in failed:
        if name != "delay":
            raise RunError(f"{where}: measurement {name} failed")
    return values


def run_ngspice(folder, deck, options=()):
    where = f"run {deck}"
    try:
        done = subprocess.run(["ngspice", "-b", *options, deck.name], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"{where}: ngspice did not finish in {TIMEOUT} s") from None
    problems = FATAL.findall(done.stdout + "\n" + done.stderr)
    if done.returncode != 0 or problems:
        raise RunError(f"{where}: ngspice exit code {done.returncode}, {len(problems)} error lines\n{done.stderr[-2000:]}")
    return done, where


def simulate_deck(folder, deck, names):
    done, where = run_ngspice(folder, deck)
    return read_measures(done.stdout, done.stderr, where, names), where


def last_point(raw, where):
    # binary raw file of one real transient plot, of which only the final time point is wanted
    header, marker, body = raw.partition(b"\nBinary:\n")
    if not marker:
        raise RunError(f"{where}: raw file has no binary section")
    lines = header.decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        names = [line.split()[1] for line in lines[lines.index("Variables:") + 1:]]
    except (KeyError, ValueError, IndexError):
        raise RunError(f"{where}: raw file header is garbled") from None
    if "real" not in fields.get("Flags", "") or len(names) != count or points < 1 or len(body) != 8 * count * points:
        raise RunError(f"{where}: raw file holds {len(names)} of {count} names and {len(body)} bytes for {points} points")
    values = struct.unpack(f"<{count}d", body[-8 * count:])
    if not all(math.isfinite(value) for value in values):
        raise RunError(f"{where}: raw file ends on a value that is not a number")
    return dict(zip((name.lower() for name in names), values))


def snapshot_deck(folder, deck, stop):
    # ngspice evaluates no .meas in a batch run that writes a raw file, so such a deck carries none
    raw = deck.with_suffix(".raw")
    _, where = run_ngspice(folder, deck, ["-r", raw.name])
    try:
        data = (folder / raw).read_bytes()
    except OSError as error:
        raise RunError(f"{where}: raw file cannot be read ({error})") from None
    values = last_point(data, where)
    reached = values.get("time", math.nan) * 1e12
    if not reached >= stop - 0.01:
        raise RunError(f"{where}: run stopped at {reached:.4f} ps of {stop:.4f} ps")
    return values, where


def prepare(folder, cell):
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi_path()}\nset num_threads=1\n")
    (folder / "cell.sp").write_text(kit.rewrite(cell))
