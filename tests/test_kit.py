import os
import re
import subprocess
import time
from collections import Counter
from pathlib import Path

import pytest

from intime7 import kit

CELL = "DFFHQNx1_ASAP7_75t_R"
NETLIST = "asap7/netlist/asap7sc7p5t_28_R.sp"
MODELS = "asap7/models/ngspice/7nm_TT.pm"
OSDI = "asap7/models/osdi/bsimcmg.osdi"
LEF = "platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef"
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

# clock port, output port, and the internal net that holds the drain of M1
NETS = ("CLK", "QN", "N_M1_d")

DECK = """* {cell} capture of D=1 after a cycle that stores 0
.include {models}
.include cell.sp
vdd vdd 0 0.7
vss vss 0 0
vclk clk 0 pwl(0 0 100p 0 120p 0.7 200p 0.7 220p 0 400p 0 420p 0.7)
vd d 0 pwl(0 0 250p 0 270p 0.7)
xdut vss vdd clk d qn {cell}
cload qn 0 1f
.tran 1p 600p 0 5p uic
.meas tran stored find v(qn) at=390p
.meas tran final find v(qn) at=600p
.meas tran delay trig v(clk) val=0.35 rise=2 targ v(qn) val=0.35 fall=last
.end
"""


def kit_file(variable, relative):
    path = Path(os.environ[variable]) / relative
    assert path.is_file(), f"{path} is missing"
    return path


# independent reading of the source netlist
def source_subcircuits(cell):
    text = kit_file("PDK_ROOT", NETLIST).read_text().replace("\n+", " ")
    pattern = rf"^\.subckt (PM_{re.escape(cell)}%\S+|{re.escape(cell)})[ \t]([^\n]*)\n(.*?)^\.ends"
    found = {}
    for match in re.finditer(pattern, text, re.M | re.S):
        lines = [line for line in match[3].splitlines() if line.strip() and not line.startswith("*")]
        found[match[1]] = (match[2].split(), lines)
    assert cell in found and len(found) > 1, f"{cell} or its PM_ subcircuits are not in the source netlist"
    return found


def calls(lines):
    return [line.split()[-1] for line in lines if line[0] in "xX"]


def element_counts(lines, device):
    counts = Counter(line[0].lower() for line in lines)
    return {"devices": counts[device], "resistors": counts["r"], "capacitors": counts["c"]}


def body_lines(text):
    return [line for line in text.splitlines() if line.strip() and line[0] not in "*."]


def farads(value):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[afpnumk]?)", value.lower())
    assert match, f"capacitance {value} does not parse"
    return float(match[1]) * SCALE[match[2]]


def source_elements(cell):
    subcircuits = source_subcircuits(cell)
    elements = []

    def add(words, rename):
        elements.append((words[0][0].lower(), rename(words[1]).lower(), rename(words[2]).lower(), words[3]))

    for line in subcircuits[cell][1]:
        words = line.split()
        if words[0][0] in "xX":
            ports, inner = subcircuits[words[-1]]
            assert len(ports) == len(words) - 2, f"{words[0]} has {len(words) - 2} nodes for {len(ports)} ports"
            mapping = dict(zip(ports, words[1:-1]))
            for inner_line in inner:
                add(inner_line.split(), lambda node: mapping.get(node, f"{words[0]}/{node}"))
        elif words[0][0] in "rRcC":
            add(words, lambda node: node)
    return elements


def flat_elements(text):
    return [(words[0][0].lower(), words[1].lower(), words[2].lower(), words[3])
            for words in map(str.split, body_lines(text)) if words[0][0] in "rRcC"]


def net_of(elements, anchor):
    net, pending = set(), [anchor.lower()]
    neighbours = {}
    for kind, first, second, _ in elements:
        if kind == "r":
            neighbours.setdefault(first, []).append(second)
            neighbours.setdefault(second, []).append(first)
    while pending:
        node = pending.pop()
        if node not in net:
            net.add(node)
            pending += neighbours.get(node, [])
    assert not net & {"vss", "vdd"}, f"net of {anchor} reaches a supply through resistors"
    return net


def net_capacitance(elements, anchor):
    net = net_of(elements, anchor)
    touching = [element for element in elements if element[0] == "c" and (element[1] in net or element[2] in net)]
    return sum(farads(element[3]) for element in touching), touching


# element counts
def test_rewrite_keeps_every_element():
    subcircuits = source_subcircuits(CELL)
    source = element_counts([line for _, lines in subcircuits.values() for line in lines], "m")
    assert source["devices"] == 24 and source["resistors"] > 100 and source["capacitors"] > 100
    assert element_counts(body_lines(kit.rewrite(CELL)), "n") == source


def test_flatten_keeps_every_element():
    subcircuits = source_subcircuits(CELL)
    top = subcircuits[CELL][1]
    called = calls(top)
    assert sorted(called) == sorted(name for name in subcircuits if name != CELL)
    expected = Counter(element_counts(top, "m"))
    for name in called:
        expected.update(element_counts(subcircuits[name][1], "m"))
    assert element_counts(body_lines(kit.flatten(CELL)), "n") == dict(expected)


# summed capacitance per net
@pytest.mark.parametrize("anchor", NETS)
def test_flatten_keeps_net_capacitance(anchor):
    source, source_caps = net_capacitance(source_elements(CELL), anchor)
    flat, flat_caps = net_capacitance(flat_elements(kit.flatten(CELL)), anchor)
    assert len(source_caps) >= 10 and any(cap[1] == "vss" or cap[2] == "vss" for cap in source_caps)
    assert len(flat_caps) == len(source_caps)
    assert flat == pytest.approx(source, rel=1e-9, abs=0)


@pytest.mark.parametrize("anchor", NETS)
def test_flatten_keeps_node_capacitance(anchor):
    source_all, flat_all = source_elements(CELL), flat_elements(kit.flatten(CELL))
    named = sorted(node for node in net_of(source_all, anchor) if "/" not in node)
    assert len(named) >= 5
    for node in named:
        source = sum(farads(cap[3]) for cap in source_all if cap[0] == "c" and node in cap[1:3])
        flat = sum(farads(cap[3]) for cap in flat_all if cap[0] == "c" and node in cap[1:3])
        assert flat == pytest.approx(source, rel=1e-9, abs=0), node


@pytest.mark.parametrize("anchor", NETS)
def test_net_sum_sees_a_dropped_or_moved_capacitor(anchor):
    elements = flat_elements(kit.flatten(CELL))
    total, touching = net_capacitance(elements, anchor)
    smallest = min(touching, key=lambda cap: farads(cap[3]))
    dropped = [element for element in elements if element is not smallest]
    assert net_capacitance(dropped, anchor)[0] != pytest.approx(total, rel=1e-9, abs=0)

    net = net_of(elements, anchor)
    other = next(iter(net_of(elements, NETS[(NETS.index(anchor) + 1) % len(NETS)])))
    kind, first, second, value = smallest
    moved = (kind, other, second, value) if first in net else (kind, first, other, value)
    shifted = [moved if element is smallest else element for element in elements]
    assert net_capacitance(shifted, anchor)[0] != pytest.approx(total, rel=1e-9, abs=0)


# netlist form
@pytest.mark.parametrize("build", [kit.rewrite, kit.flatten])
def test_netlist_is_clean(build):
    text = build(CELL)
    assert "$" not in text and "%" not in text
    assert not any(line.startswith("+") for line in text.splitlines())
    devices = [line for line in body_lines(text) if re.search(r"\s[np]mos_\w+\s", line)]
    assert len(devices) == 24
    for line in devices:
        assert line.startswith("N"), line
        assert not re.search(r"(^|\s)w=", line, re.I), line
    assert not any(line[0] in "mM" for line in body_lines(text))


@pytest.mark.parametrize("build", [kit.cut, kit.rewrite, kit.flatten, kit.cell_area])
def test_unknown_cell_fails(build):
    with pytest.raises(kit.KitError, match="nokitx1_ASAP7_75t_R"):
        build("nokitx1_ASAP7_75t_R")


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="asap7sc7p5t_28_R.sp is missing"):
        kit.rewrite(CELL)


def test_netlist_missing_a_subcircuit_fails(tmp_path):
    path = tmp_path / "broken.sp"
    path.write_text(".subckt nokit_cell A Y\nx_PM_nokit_cell%A vss A N_A_1 PM_nokit_cell%A\n.ends\n")
    for build in (kit.rewrite, kit.flatten):
        with pytest.raises(kit.KitError, match="PM_nokit_cell%A"):
            build("nokit_cell", path)


# area
def test_cell_area_matches_lef():
    text = kit_file("FLOW_HOME", LEF).read_text()
    block = text[text.index(f"MACRO {CELL}\n"):text.index(f"END {CELL}\n")]
    width, height = map(float, re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", block).groups())
    assert kit.cell_area(CELL) == pytest.approx(width * height, rel=1e-12)
    assert kit.cell_area(CELL) == pytest.approx(0.2916, rel=1e-12)


def test_missing_lef_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(kit.KitError, match="LEF .* is missing"):
        kit.cell_area(CELL)


def test_lef_without_size_fails(monkeypatch, tmp_path):
    path = tmp_path / LEF
    path.parent.mkdir(parents=True)
    path.write_text(f"MACRO {CELL}\n  CLASS CORE ;\n  SIZE 1.08 BY wide ;\nEND {CELL}\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(kit.KitError, match=f"cell {CELL} has no SIZE"):
        kit.cell_area(CELL)


# ngspice capture
def capture(folder, netlist):
    folder.mkdir()
    (folder / ".spiceinit").write_text(f"osdi {kit_file('PDK_ROOT', OSDI)}\nset num_threads=1\n")
    (folder / "cell.sp").write_text(netlist)
    (folder / "deck.sp").write_text(DECK.format(cell=CELL, models=kit_file("PDK_ROOT", MODELS)))
    start = time.monotonic()
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    elapsed = time.monotonic() - start
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    assert elapsed < 10, f"ngspice took {elapsed:.1f} s"

    number = r"([-+]?\d[\d.]*(?:e[-+]?\d+)?)"
    results = {}
    for name in ("stored", "final"):
        match = re.search(rf"^{name}\s*=\s*{number}\s*$", run.stdout, re.M)
        assert match, f"measurement {name} is missing from the ngspice output"
        results[name] = float(match[1])
    match = re.search(rf"^delay\s*=\s*{number}\s+targ=\s*{number}\s+trig=\s*{number}", run.stdout, re.M)
    assert match, "measurement delay is missing from the ngspice output"
    results["delay"], results["target"], results["trigger"] = map(float, match.groups())
    return results


def test_rewrite_and_flatten_capture_alike(tmp_path):
    nested = capture(tmp_path / "nested", kit.rewrite(CELL))
    flat = capture(tmp_path / "flat", kit.flatten(CELL))
    for result in (nested, flat):
        assert result["stored"] > 0.63
        assert result["final"] < 0.07
        assert 400e-12 < result["trigger"] < result["target"] < 600e-12
        assert 5e-12 < result["delay"] < 150e-12
    assert abs(nested["delay"] - flat["delay"]) < 0.05e-12
