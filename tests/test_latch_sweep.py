import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import pytest

from intime7 import kit
from intime7.validate.hold_sweep import capture_limit, compare, table_value
from sweep_runs import BAND, LOAD, P, ROOT, RunError, TEMPERATURE, TOLERANCE, VDD, prepare, simulate_deck

DECK = ROOT / "tests" / "cases" / "latch_setup_sweep.sp"
LIBERTY = ROOT / "liberty" / "tt" / "DHLx1_ASAP7_75t_R.lib"
CELL = "DHLx1_ASAP7_75t_R"
SETUP = ("D", "CLK", "setup_falling", "")

SLEW = 20.0
RAMP = SLEW / 0.8
STEP = 0.5

# the run starts from the operating point with the latch open and D low; a start from uic left a floating node
# unsettled and read the reference 0.5 ps fast
SETTLED = 300.0
DATA = 400.0
FAR = 1000.0
# the far run has no reference yet, so its observe time assumes a delay of up to 80 ps and checks it afterwards
FAR_WINDOW = 80.0
OFFSETS = [-4.0 + 0.25 * k for k in range(25)]
WORKERS = min(4, len(os.sched_getaffinity(0)))

MEASURES = ("settled", "before", "data_cross", "clock_cross", "delay", "observed", "highest", "lowest")


def ramp(initial, middle):
    start, end = middle - RAMP / 2, middle + RAMP / 2
    return f"0p {initial * VDD:g} {start:.6f}p {initial * VDD:g} {end:.6f}p {(1 - initial) * VDD:g}"


def probe(folder, name, offset, window):
    # D rises at a fixed time and CLK closes the latch offset picoseconds later
    closing = DATA + offset
    before = min(DATA, closing) - RAMP / 2 - 1
    observe = max(DATA, closing) + RAMP / 2 + 4 * window
    stop = observe + 2 * window
    text = Template(DECK.read_text()).substitute(
        name=f"D {offset:+.3f} ps ahead of the closing edge", models=kit.model_path("tt"), netlist="cell.sp",
        temperature=TEMPERATURE, vdd=f"{VDD:g}", half=f"{VDD / 2:g}", clock=ramp(1, closing), data=ramp(0, DATA),
        load=f"{LOAD:g}", step=f"{STEP:g}", stop=f"{stop:.4f}", settled=f"{SETTLED:.4f}", before=f"{before:.4f}",
        observe=f"{observe:.4f}")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    values, where = simulate_deck(folder, deck, MEASURES)

    found = (values["data_cross"] * 1e12, values["clock_cross"] * 1e12)
    if abs(found[0] - DATA) > 0.01 or abs(found[1] - closing) > 0.01:
        raise RunError(f"{where}: D and CLK cross half the supply at {found[0]:.3f} and {found[1]:.3f} ps, "
                       f"the deck places them at {DATA:.3f} and {closing:.3f} ps")
    for measure in ("settled", "before"):
        if abs(values[measure]) > BAND * VDD:
            raise RunError(f"{where}: Q at {values[measure]:.3f} V at the {measure} time, the open latch has not passed D low")
    captured = all(abs(values[measure] - VDD) <= BAND * VDD for measure in ("observed", "highest", "lowest"))
    delay = values["delay"] * 1e12 if "delay" in values else None
    return offset, captured, delay


def test_ramp_crosses_half_at_its_middle():
    assert ramp(1, 400.0) == "0p 0.7 387.500000p 0.7 412.500000p 0"
    assert ramp(0, 400.0) == "0p 0 387.500000p 0 412.500000p 0.7"


def test_committed_setup_matches_deck_sweep(tmp_path):
    committed = table_value(LIBERTY, CELL, SETUP, "rise_constraint", SLEW, SLEW)
    prepare(tmp_path, CELL)
    started = time.monotonic()

    # the reference is D's edge far ahead of the closing edge, with the latch open throughout
    _, far_captured, reference = probe(tmp_path, "reference", FAR, FAR_WINDOW)
    assert far_captured and reference is not None, "the far D edge does not reach Q"
    assert reference <= FAR_WINDOW, f"reference delay {reference:.3f} ps is over the {FAR_WINDOW:g} ps window of its own run"

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(probe, tmp_path, f"probe_{k:02d}", offset, reference) for k, offset in enumerate(OFFSETS)]
        points = [job.result() for job in jobs]
    wall = time.monotonic() - started

    capture = capture_limit(points)
    limit, faults = compare(points, reference, P, committed, TOLERANCE)
    summary = (f"setup of D rising at {SLEW:g}/{SLEW:g} ps: reference delay {reference:.3f} ps, sweep passes capture from "
               f"{capture:.2f} ps and capture with pushout from {limit:.2f} ps, table {committed:.3f} ps, difference "
               f"{committed - limit:+.3f} ps, {len(points) + 1} runs in {wall:.1f} s on {WORKERS} workers")
    print(summary)
    assert faults == [], summary + "\n" + "\n".join(faults)
