import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"
KINDS = ("flop",)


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
    corners: list = field(default_factory=list)
    inputs: list = field(default_factory=list)

    def output_level(self, output, state):
        expression = self.outputs[output]
        if expression == "state":
            return state
        if expression == "!state":
            return 1 - state
        raise CellError(f"{self.name}: output {output} has an unknown expression {expression!r}")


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
                    corners=data["corners"])
    except KeyError as error:
        raise CellError(f"{path}: missing key {error}") from None
    if cell.kind not in KINDS:
        raise CellError(f"{path}: kind {cell.kind} is not built yet (known: {', '.join(KINDS)})")
    cell.inputs = [port for port in cell.ports if port not in cell.supplies and port not in cell.outputs]
    return cell
