import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"
KINDS = ("flop", "latch")
EDGES = {"rise": ("CLK", "rising_edge"), "fall": ("!CLK", "falling_edge")}
OTHER_EDGE = {"rise": "fall", "fall": "rise"}
# the liberty key that names the clock's active level for each kind
CLOCK_KEYS = {"flop": "clocked_on", "latch": "enable"}
PULSE_LEVELS = ("high", "low")
# an asynchronous pin forces the stored value to 0 as Liberty's clear and to 1 as its preset
FORCING_KEYS = {0: "clear", 1: "preset"}
ASYNCHRONOUS_TYPES = ("preset", "clear")
EDGE_KINDS = ("assert", "release")
LIBERTY_LEVELS = {"L": 0, "H": 1}


class CellError(Exception):
    pass


@dataclass
class Cell:
    short: str
    name: str
    kind: str
    ports: list
    supplies: dict
    clock: str
    clock_edge: str
    data: str
    outputs: dict
    liberty: dict
    delays: list
    constraints: list
    pulses: list = field(default_factory=list)
    corners: list = field(default_factory=list)
    inputs: list = field(default_factory=list)
    asynchronous: list = field(default_factory=list)
    recoveries: list = field(default_factory=list)
    both: int | None = None
    # tables left out of the written library at a corner, each named on signoff/pending with its measured miss
    omitted: dict = field(default_factory=dict)

    def output_level(self, output, state):
        expression = self.outputs[output]
        if expression == "state":
            return state
        if expression == "!state":
            return 1 - state
        raise CellError(f"{self.name}: output {output} has an unknown expression {expression!r}")

    @property
    def released(self):
        return {entry["pin"]: 1 - entry["active"] for entry in self.asynchronous}

    @property
    def released_when(self):
        # the side state of every clocked table of a cell with asynchronous pins, in Liberty's and SDF's words
        return " & ".join(self.released_terms(self.released))

    def released_terms(self, levels):
        return [pin if level else f"!{pin}" for pin, level in levels.items()]

    def forced(self, levels, stored):
        # the stored value once the asynchronous pins sit at these levels
        asserted = [entry for entry in self.asynchronous if levels.get(entry["pin"], 1 - entry["active"]) == entry["active"]]
        if not asserted:
            return stored
        if len(asserted) == 1:
            return asserted[0]["forces"]
        if self.both is None:
            raise CellError(f"{self.name}: no stored value is described for {' and '.join(e['pin'] for e in asserted)} asserted together")
        return self.both

    def asynchronous_pin(self, pin):
        for entry in self.asynchronous:
            if entry["pin"] == pin:
                return entry
        raise CellError(f"{self.name}: {pin} is not an asynchronous pin")

    @property
    def constraint_edge(self):
        # a flop is timed against the edge that captures, a latch against the edge that closes it
        return self.clock_edge if self.kind == "flop" else OTHER_EDGE[self.clock_edge]


def load(short, folder=CELLS):
    path = Path(folder) / f"{short}.toml"
    if not path.is_file():
        raise CellError(f"no cell description {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}") from None
    try:
        cell = Cell(short=short, name=data["name"], kind=data["kind"], ports=data["ports"], supplies=data["supplies"],
                    clock=data["clock"], clock_edge=data["clock_edge"], data=data["data"], outputs=data["outputs"],
                    liberty=data["liberty"], delays=data.get("delay", []), constraints=data.get("constraint", []),
                    pulses=data.get("pulse", []), corners=data["corners"], asynchronous=data.get("asynchronous", []),
                    recoveries=data.get("recovery", []), omitted=data.get("omitted", {}))
    except KeyError as error:
        raise CellError(f"{path}: missing key {error}") from None
    if cell.kind not in KINDS:
        raise CellError(f"{path}: kind {cell.kind} is not built yet (known: {', '.join(KINDS)})")
    if cell.clock_edge not in EDGES:
        raise CellError(f"{path}: clock_edge {cell.clock_edge!r} is not one of {', '.join(EDGES)}")

    # the edge that the decks drive must be the one that the views name: a flop captures on it, a latch opens
    active, timing_type = EDGES[cell.clock_edge]
    active = active.replace("CLK", cell.clock)
    key = CLOCK_KEYS[cell.kind]
    if cell.liberty.get(key) != active:
        raise CellError(f"{path}: clock_edge {cell.clock_edge} needs {key} {active!r}, "
                        f"the description has {cell.liberty.get(key)!r}")
    if cell.kind == "latch" and cell.liberty.get("data_in") != cell.data:
        raise CellError(f"{path}: a latch needs data_in {cell.data!r}, the description has {cell.liberty.get('data_in')!r}")
    check_asynchronous(cell, path)
    for corner, names in cell.omitted.items():
        if corner not in cell.corners or not isinstance(names, list) or not names or len(set(names)) != len(names) \
                or not all(isinstance(name, str) for name in names):
            raise CellError(f"{path}: omitted tables at {corner} must be a list of distinct table names of a described corner")
    names = [entry["pin"] for entry in cell.asynchronous]
    for arc in cell.delays:
        if arc.get("related") in names:
            continue
        if arc.get("related") == cell.clock and arc.get("timing_type") != timing_type:
            raise CellError(f"{path}: clock_edge {cell.clock_edge} needs timing_type {timing_type} on the arc to "
                            f"{arc.get('output')}, the description has {arc.get('timing_type')!r}")
        if arc.get("related") not in (cell.clock, cell.data):
            raise CellError(f"{path}: a delay arc is timed from {cell.clock} or {cell.data}, the description has {arc}")
        if arc.get("related") == cell.data and (cell.kind != "latch" or arc.get("timing_type") != "combinational"):
            raise CellError(f"{path}: only a latch has an arc from {cell.data}, and it is combinational: {arc}")
    for entry in cell.pulses:
        if entry.get("pin") in names:
            continue
        if entry.get("pin") != cell.clock or entry.get("when") != cell.data:
            raise CellError(f"{path}: a pulse width is measured on {cell.clock} for each value of {cell.data}, "
                            f"the description has {entry}")
        levels = entry.setdefault("levels", list(PULSE_LEVELS))
        if not levels or any(level not in PULSE_LEVELS for level in levels) or len(set(levels)) != len(levels):
            raise CellError(f"{path}: pulse levels {levels!r} are not a list of {' and '.join(PULSE_LEVELS)}")
    cell.inputs = [port for port in cell.ports if port not in cell.supplies and port not in cell.outputs]
    return cell


def check_asynchronous(cell, path):
    # each pin forces one stored value, written as Liberty's clear or preset; the value with both asserted is
    # clear_preset_var1, the stored variable, and QN's level as measured is its complement in clear_preset_var2
    if not cell.asynchronous:
        for key in ("clear", "preset", "clear_preset_var1", "clear_preset_var2"):
            if key in cell.liberty:
                raise CellError(f"{path}: {key} needs an asynchronous pin")
        if cell.recoveries:
            raise CellError(f"{path}: recovery and removal need an asynchronous pin")
        return
    if cell.kind != "flop":
        raise CellError(f"{path}: asynchronous pins are built for flops only")
    names = []
    for entry in cell.asynchronous:
        if set(entry) != {"pin", "active", "forces"} or entry["active"] not in (0, 1) or entry["forces"] not in (0, 1):
            raise CellError(f"{path}: an asynchronous pin needs pin, an active level and the stored value it forces, 0 or 1: {entry}")
        if entry["pin"] not in cell.ports or entry["pin"] in (cell.clock, cell.data) or entry["pin"] in names:
            raise CellError(f"{path}: asynchronous pin {entry['pin']} is not a port of its own")
        names.append(entry["pin"])
        key = FORCING_KEYS[entry["forces"]]
        wanted = entry["pin"] if entry["active"] else f"!{entry['pin']}"
        if cell.liberty.get(key) != wanted:
            raise CellError(f"{path}: {entry['pin']} forcing {entry['forces']} needs {key} {wanted!r}, "
                            f"the description has {cell.liberty.get(key)!r}")
    if sorted(entry["forces"] for entry in cell.asynchronous) != [0, 1]:
        raise CellError(f"{path}: asynchronous pins are built as one clear and one preset")
    variables = [cell.liberty.get("clear_preset_var1"), cell.liberty.get("clear_preset_var2")]
    if any(value not in LIBERTY_LEVELS for value in variables) or LIBERTY_LEVELS[variables[0]] + LIBERTY_LEVELS[variables[1]] != 1:
        raise CellError(f"{path}: clear_preset_var1 and clear_preset_var2 must be the stored value with both pins asserted "
                        f"and its complement, L or H, the description has {variables}")
    cell.both = LIBERTY_LEVELS[variables[0]]

    for arc in cell.delays:
        if arc.get("related") not in names:
            continue
        entry = cell.asynchronous_pin(arc["related"])
        edge = arc.get("edge")
        if edge not in EDGE_KINDS or arc.get("timing_type") not in ASYNCHRONOUS_TYPES:
            raise CellError(f"{path}: an arc from {arc['related']} needs edge {' or '.join(EDGE_KINDS)} and timing_type "
                            f"{' or '.join(ASYNCHRONOUS_TYPES)}: {arc}")
        # Liberty's preset and clear of a timing arc name the output's new level, not the stored value
        moved = asynchronous_move(cell, arc)
        kind = "preset" if cell.output_level(arc["output"], moved) == 1 else "clear"
        if kind != arc["timing_type"]:
            raise CellError(f"{path}: the {edge} of {arc['related']} leaves {moved} stored, so its arc to {arc['output']} is "
                            f"{kind}, the description has {arc['timing_type']}")
        falls = (edge == "assert") == (entry["active"] == 0)
        output_rises = cell.output_level(arc["output"], moved) == 1
        sense = "negative_unate" if falls == output_rises else "positive_unate"
        if arc.get("timing_sense") != sense:
            raise CellError(f"{path}: the arc from {arc['related']} to {arc['output']} is {sense}, the description has "
                            f"{arc.get('timing_sense')!r}")
    for entry in cell.recoveries:
        if entry.get("pin") not in names or entry.get("related") != cell.clock or cell.clock_edge != "rise" or \
                sorted(entry.get("kinds", [])) != ["recovery", "removal"]:
            raise CellError(f"{path}: recovery and removal are of an asynchronous pin against the rising {cell.clock}: {entry}")
    for entry in cell.pulses:
        if entry.get("pin") in names and (entry.get("levels") != ["low" if cell.asynchronous_pin(entry["pin"])["active"] == 0 else "high"]
                                          or entry.get("when") != [cell.clock, cell.data]):
            raise CellError(f"{path}: a pulse of {entry['pin']} asserts it, with {cell.clock} and {cell.data} as side states: {entry}")


def asynchronous_move(cell, arc):
    # the value that an asserting edge forces, or that stands once the other pin alone stays asserted
    entry = cell.asynchronous_pin(arc["related"])
    if arc["edge"] == "assert":
        return entry["forces"]
    others = [other for other in cell.asynchronous if other["pin"] != entry["pin"]]
    if not others or cell.both == others[0]["forces"]:
        raise CellError(f"{cell.name}: the release of {entry['pin']} moves no output")
    return others[0]["forces"]
