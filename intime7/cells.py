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

    def output_level(self, output, state):
        expression = self.outputs[output]
        if expression == "state":
            return state
        if expression == "!state":
            return 1 - state
        raise CellError(f"{self.name}: output {output} has an unknown expression {expression!r}")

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
                    pulses=data.get("pulse", []), corners=data["corners"])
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
    for arc in cell.delays:
        if arc.get("related") == cell.clock and arc.get("timing_type") != timing_type:
            raise CellError(f"{path}: clock_edge {cell.clock_edge} needs timing_type {timing_type} on the arc to "
                            f"{arc.get('output')}, the description has {arc.get('timing_type')!r}")
        if arc.get("related") not in (cell.clock, cell.data):
            raise CellError(f"{path}: a delay arc is timed from {cell.clock} or {cell.data}, the description has {arc}")
        if arc.get("related") == cell.data and (cell.kind != "latch" or arc.get("timing_type") != "combinational"):
            raise CellError(f"{path}: only a latch has an arc from {cell.data}, and it is combinational: {arc}")
    for entry in cell.pulses:
        if entry.get("pin") != cell.clock or entry.get("when") != cell.data:
            raise CellError(f"{path}: a pulse width is measured on {cell.clock} for each value of {cell.data}, "
                            f"the description has {entry}")
        levels = entry.setdefault("levels", list(PULSE_LEVELS))
        if not levels or any(level not in PULSE_LEVELS for level in levels) or len(set(levels)) != len(levels):
            raise CellError(f"{path}: pulse levels {levels!r} are not a list of {' and '.join(PULSE_LEVELS)}")
    cell.inputs = [port for port in cell.ports if port not in cell.supplies and port not in cell.outputs]
    return cell
