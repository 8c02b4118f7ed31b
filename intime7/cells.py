import dataclasses
import itertools
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import boolean

CELLS = Path(__file__).resolve().parent.parent / "cells"
KINDS = ("flop", "latch", "clock_gate")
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
# a clock gate's latch is open while the clock is low, so the gate is Liberty's latch_posedge_precontrol
GATE_TYPE = "latch_posedge_precontrol"
GATE_FLAGS = {"clock": "clock_gate_clock_pin", "enable": "clock_gate_enable_pin", "test": "clock_gate_test_pin",
              "output": "clock_gate_out_pin"}
GATE_DELAYS = ("combinational", "combinational_fall")
INVERTED = {"state": "!state", "!state": "state"}
# index values that a refinement may add to one axis of a family of tables
REFINE_LIMIT = 3
REFINE_AXES = ("index_1", "index_2")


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
    # index values added at a corner to every table that feeds a derived group, named by that group
    refine: dict = field(default_factory=dict)
    # a clock gate's enable and test pin; the one that is not the data sits low
    enables: list = field(default_factory=list)
    others: dict = field(default_factory=dict)
    # a scan flop's side states of the clock's own arcs and pulse widths, each storing through one pin
    clock_sides: list = field(default_factory=list)

    def output_level(self, output, state, clock=None):
        # a gated clock is high only while the clock is high and the latch holds 1
        expression = self.outputs[output]
        if expression == "state":
            return state
        if expression == "!state":
            return 1 - state
        if expression == "clock & state":
            if state == 0:
                return 0
            if clock is None:
                raise CellError(f"{self.name}: output {output} needs the clock's level when 1 is stored")
            return clock
        raise CellError(f"{self.name}: output {output} has an unknown expression {expression!r}")

    @property
    def held(self):
        # pins that a deck leaves out: released asynchronous pins, the enables of a clock gate other than the data,
        # and a scan flop's side inputs
        levels = dict(self.released)
        levels.update({pin: self.others.get(pin, 0) for pin in self.enables if pin != self.data})
        if not self.enables:
            levels.update(self.others)
        return levels

    @property
    def scan(self):
        return any("sides" in entry for entry in self.constraints)

    def stores(self, pin, levels):
        # the value that a capturing edge stores for each level of the pin in a side state
        return [boolean.evaluate(self.liberty["next_state"], {**levels, pin: level}) for level in (0, 1)]

    def side_view(self, pin, levels):
        # a scan flop timed through one pin with every other input but the clock held; where the pin stores its
        # complement, the view's state is the pin's level, so the inverted output reads it directly
        levels = dict(levels)
        stored = self.stores(pin, levels)
        if stored == [0, 1]:
            outputs = dict(self.outputs)
        elif stored == [1, 0]:
            outputs = {name: INVERTED[expression] for name, expression in self.outputs.items()}
        else:
            raise CellError(f"{self.name}: {pin} stores {stored[0]} at both levels with {side_name(levels)}, so it selects no change")
        return dataclasses.replace(self, data=pin, others=levels, outputs=outputs)

    def view(self, pin, other=0):
        # the clock gate timed through one enable, the other held at a level
        if pin not in self.enables:
            raise CellError(f"{self.name}: {pin} is not an enable of a clock gate")
        if other not in (0, 1):
            raise CellError(f"{self.name}: the other enable sits at 0 or 1, not {other!r}")
        return dataclasses.replace(self, data=pin, others={name: other for name in self.enables if name != pin})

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
        # a flop is timed against the edge that captures, a latch against the edge that closes it, and a clock gate
        # against the edge that closes its latch and starts the gated pulse
        return OTHER_EDGE[self.clock_edge] if self.kind == "latch" else self.clock_edge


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
                    recoveries=data.get("recovery", []), omitted=data.get("omitted", {}), enables=data.get("enables", []),
                    clock_sides=data.get("clock_sides", []), refine=data.get("refine", {}))
    except KeyError as error:
        raise CellError(f"{path}: missing key {error}") from None
    if cell.kind not in KINDS:
        raise CellError(f"{path}: kind {cell.kind} is not built yet (known: {', '.join(KINDS)})")
    if cell.clock_edge not in EDGES:
        raise CellError(f"{path}: clock_edge {cell.clock_edge!r} is not one of {', '.join(EDGES)}")

    if cell.kind == "clock_gate":
        check_gate(cell, path)
        check_omitted(cell, path)
        check_refine(cell, path)
        cell.inputs = [port for port in cell.ports if port not in cell.supplies and port not in cell.outputs]
        return cell
    if cell.enables:
        raise CellError(f"{path}: enables belong to a clock gate")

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
    check_omitted(cell, path)
    check_refine(cell, path)
    if cell.scan or cell.clock_sides:
        check_scan(cell, path)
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
        wanted = "next_state" if cell.scan else cell.data
        if entry.get("pin") != cell.clock or entry.get("when") != wanted:
            raise CellError(f"{path}: a pulse width is measured on {cell.clock} for each value of {cell.data}, "
                            f"the description has {entry}")
        levels = entry.setdefault("levels", list(PULSE_LEVELS))
        if not levels or any(level not in PULSE_LEVELS for level in levels) or len(set(levels)) != len(levels):
            raise CellError(f"{path}: pulse levels {levels!r} are not a list of {' and '.join(PULSE_LEVELS)}")
    cell.inputs = [port for port in cell.ports if port not in cell.supplies and port not in cell.outputs]
    return cell


def side_name(levels):
    return "_".join(f"{pin}{level}" for pin, level in levels.items())


def side_when(levels):
    return " & ".join(pin if level else f"!{pin}" for pin, level in levels.items())


def check_scan(cell, path):
    # every side state sets each input but the clock and the timed pin, and the pin must select a change in it
    if cell.kind != "flop" or cell.asynchronous or not cell.scan or not cell.clock_sides:
        raise CellError(f"{path}: side states are built for a flop without asynchronous pins, on its constraints and its "
                        f"clock_sides together")
    try:
        pins = boolean.names(cell.liberty.get("next_state", ""))
        boolean.evaluate(cell.liberty.get("next_state", ""), {pin: 0 for pin in pins})
    except boolean.ExpressionError as error:
        raise CellError(f"{path}: next_state: {error}") from None
    inputs = [port for port in cell.ports if port not in cell.supplies and port not in cell.outputs and port != cell.clock]
    if sorted(pins) != sorted(inputs):
        raise CellError(f"{path}: next_state {cell.liberty.get('next_state')!r} must read every input but {cell.clock}: {inputs}")

    def check_side(pin, levels, where):
        if not isinstance(levels, dict) or pin not in inputs or sorted(levels) != sorted(set(inputs) - {pin}) or \
                any(level not in (0, 1) for level in levels.values()):
            raise CellError(f"{path}: {where} must set every input but {cell.clock} and {pin} to 0 or 1: {levels}")
        stored = cell.stores(pin, levels)
        if stored[0] == stored[1]:
            raise CellError(f"{path}: {where}: {pin} stores {stored[0]} at both levels with {side_name(levels)}, so it "
                            f"selects no change")
        return stored

    for entry in cell.constraints:
        sides = entry.get("sides")
        if not isinstance(sides, list) or not sides or entry.get("related") != cell.clock:
            raise CellError(f"{path}: each constraint of a scan flop lists its side states against {cell.clock}: {entry}")
        names = [side_name(levels) for levels in sides]
        if len(set(names)) != len(names):
            raise CellError(f"{path}: the side states of {entry.get('pin')} repeat: {names}")
        for levels in sides:
            check_side(entry.get("pin"), levels, f"a side state of {entry.get('pin')}")
        # a side state left out would let the check without when take the better of those listed
        wanted = changing_sides(cell, entry["pin"], inputs)
        if sorted(tuple(sorted(levels.items())) for levels in sides) != sorted(tuple(sorted(levels.items())) for levels in wanted):
            raise CellError(f"{path}: {entry['pin']} selects a change in the side states "
                            f"{[side_name(levels) for levels in wanted]}, the description lists {names}")
    timed = [entry.get("pin") for entry in cell.constraints]
    if sorted(timed) != sorted(inputs) or len(set(timed)) != len(timed):
        raise CellError(f"{path}: a scan flop times each input but {cell.clock} once: {timed}")

    # the clock's arcs and pulses are measured in states that store through one pin at its own level, for each
    # value through each pin that can pass it
    names = []
    covered = []
    for side in cell.clock_sides:
        side = dict(side)
        pin = side.pop("pin", None)
        if check_side(pin, side, f"clock side {side}") != [0, 1]:
            raise CellError(f"{path}: clock side {pin} with {side_name(side)} stores the complement of {pin}")
        names.append(f"{pin}_{side_name(side)}")
        covered += [tuple(sorted({**side, pin: level}.items())) for level in (0, 1)]
    if len(set(names)) != len(names):
        raise CellError(f"{path}: clock sides repeat: {names}")
    # every level of the inputs is captured in exactly one clock side, so the slowest and widest take them all
    if sorted(covered) != sorted(set(covered)) or len(covered) != 2 ** len(inputs):
        raise CellError(f"{path}: the clock sides must capture every level of {', '.join(inputs)} exactly once: {names}")
    for entry in cell.delays:
        if entry.get("related") != cell.clock:
            raise CellError(f"{path}: a scan flop's delay arcs are timed from {cell.clock}: {entry}")
    if cell.others:
        raise CellError(f"{path}: a scan flop's side levels come from its clock_sides")
    first = dict(cell.clock_sides[0])
    if first.pop("pin") != cell.data:
        raise CellError(f"{path}: the first clock side stores through the data pin {cell.data}")
    cell.others = first


def changing_sides(cell, pin, inputs):
    # every level of the other inputs at which the pin selects a change, named in the order of the inputs
    others = [name for name in inputs if name != pin]
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, values))
        stored = cell.stores(pin, levels)
        if stored[0] != stored[1]:
            found.append(levels)
    return found


def check_omitted(cell, path):
    if not isinstance(cell.omitted, dict):
        raise CellError(f"{path}: omitted is a table of corners")
    for corner, names in cell.omitted.items():
        if corner not in cell.corners or not isinstance(names, list) or not names or len(set(names)) != len(names) \
                or not all(isinstance(name, str) for name in names):
            raise CellError(f"{path}: omitted tables at {corner} must be a list of distinct table names of a described corner")


def check_refine(cell, path):
    if not isinstance(cell.refine, dict):
        raise CellError(f"{path}: refine is a table of corners")
    for corner, families in cell.refine.items():
        if corner not in cell.corners or not isinstance(families, dict) or not families:
            raise CellError(f"{path}: refine at {corner} must be a table of families of a described corner")
        for family, axes in families.items():
            where = f"{path}: refine of {family} at {corner}"
            if not isinstance(axes, dict) or not axes or set(axes) - set(REFINE_AXES):
                raise CellError(f"{where} must give added values under {' or '.join(REFINE_AXES)}")
            for axis, values in axes.items():
                if not isinstance(values, list) or not values or len(set(values)) != len(values) \
                        or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0 for value in values):
                    raise CellError(f"{where}: {axis} must be a list of distinct positive numbers")
                if len(values) > REFINE_LIMIT:
                    raise CellError(f"{where}: {axis} adds {len(values)} values, more than the limit of {REFINE_LIMIT}; "
                                    f"a table that still misses stays omitted")


def refined_index(cell, corner, family, axis, index):
    # the template's index with the family's added values, in ascending order; an added value must fall inside
    # the index and off it
    added = cell.refine.get(corner, {}).get(family, {}).get(axis, [])
    for value in added:
        if not index[0] < value < index[-1] or value in index:
            raise CellError(f"{cell.name}: refine of {family} at {corner} adds {value:g} to {axis}, which is not strictly "
                            f"inside {index[0]:g} to {index[-1]:g} and off the grid {list(index)}")
    return sorted(list(index) + [float(value) for value in added])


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


def check_gate(cell, path):
    # a latch open while the clock is low holds the enables' OR, and the output is the clock ANDed with it
    liberty = cell.liberty
    if cell.clock_edge != "rise" or liberty.get("clock_gating_integrated_cell") != GATE_TYPE:
        raise CellError(f"{path}: a clock gate is built as {GATE_TYPE} on a rising clock_edge, the description has "
                        f"{liberty.get('clock_gating_integrated_cell')!r} and {cell.clock_edge!r}")
    if len(cell.enables) != 2 or len(set(cell.enables)) != 2 or cell.data != cell.enables[0] or \
            any(pin not in cell.ports or pin == cell.clock for pin in cell.enables):
        raise CellError(f"{path}: a clock gate needs two enables, the enable and the test pin, both ports, the first as data: "
                        f"{cell.enables}, data {cell.data!r}")
    if cell.asynchronous or cell.recoveries:
        raise CellError(f"{path}: a clock gate has no asynchronous pins")
    if len(cell.outputs) != 1 or list(cell.outputs.values()) != ["clock & state"]:
        raise CellError(f"{path}: a clock gate has one output, the clock and the stored enable: {cell.outputs}")
    output = next(iter(cell.outputs))
    internal = liberty.get("internal")
    wanted = {cell.clock: GATE_FLAGS["clock"], cell.enables[0]: GATE_FLAGS["enable"], cell.enables[1]: GATE_FLAGS["test"],
              output: GATE_FLAGS["output"]}
    if liberty.get("pins") != wanted:
        raise CellError(f"{path}: a clock gate's pins are {wanted}, the description has {liberty.get('pins')}")
    if liberty.get("functions") != {output: f"{cell.clock} & {internal}"}:
        raise CellError(f"{path}: {output}'s state_function is {cell.clock} & {internal}, the description has {liberty.get('functions')}")
    table = liberty.get("statetable", {})
    if not isinstance(table, dict) or table.get("internal") != internal or \
            table.get("inputs", "").split() != [cell.clock, *cell.enables]:
        raise CellError(f"{path}: the statetable reads {cell.clock} and the enables into {internal}: {table}")
    rows = statetable_rows(table, path)
    # the latch holds while the clock is high and passes the OR of the enables while it is low, and no two rows
    # that cover one input and state disagree
    for clock in (0, 1):
        for enable in (0, 1):
            for test in (0, 1):
                for stored in (0, 1):
                    found = set(following_states(rows, (clock, enable, test), stored))
                    if len(found) > 1:
                        raise CellError(f"{path}: statetable rows give {internal} both {sorted(found)} after "
                                        f"{cell.clock}={clock} {cell.enables[0]}={enable} {cell.enables[1]}={test} from {stored}")
                    wanted = stored if clock else enable | test
                    if next_state(rows, (clock, enable, test), stored, path) != wanted:
                        raise CellError(f"{path}: the statetable gives {internal} "
                                        f"{next_state(rows, (clock, enable, test), stored, path)} after "
                                        f"{cell.clock}={clock} {cell.enables[0]}={enable} {cell.enables[1]}={test} from {stored}, "
                                        f"a latch open while {cell.clock} is low gives {wanted}")
    disabled = " & ".join(f"!{pin}" for pin in cell.enables)
    for arc in cell.delays:
        if arc.get("related") != cell.clock or arc.get("output") != output or arc.get("timing_type") not in GATE_DELAYS or \
                arc.get("timing_sense") != "positive_unate":
            raise CellError(f"{path}: a clock gate's arcs are positive_unate from {cell.clock} to {output}, "
                            f"{' or '.join(GATE_DELAYS)}: {arc}")
        # the plain arc holds the slowest of every state and has no when; the fall alone is measured after both
        # enables fell while the clock was high
        wanted = None if arc["timing_type"] == "combinational" else disabled
        if arc.get("when") != wanted:
            raise CellError(f"{path}: a clock gate's {arc['timing_type']} arc has when {wanted!r}, the description has "
                            f"{arc.get('when')!r}")
    for entry in cell.constraints:
        if entry.get("pin") not in cell.enables or entry.get("related") != cell.clock or sorted(entry.get("kinds", [])) != ["hold", "setup"]:
            raise CellError(f"{path}: a clock gate's checks are setup and hold of an enable against {cell.clock}: {entry}")
    for entry in cell.pulses:
        levels = entry.setdefault("levels", list(PULSE_LEVELS))
        enabled = entry.get("when") in cell.enables and sorted(levels) == sorted(PULSE_LEVELS)
        if entry.get("pin") != cell.clock or not (enabled or (entry.get("when") == disabled and levels == ["low"])):
            raise CellError(f"{path}: a clock gate's pulse widths are of {cell.clock}, high and low with one enable high, or low "
                            f"with {disabled}: {entry}")
    whens = [entry["when"] for entry in cell.pulses]
    if len(set(whens)) != len(whens):
        raise CellError(f"{path}: two pulse entries of a clock gate share the when {whens}")


def statetable_rows(table, path):
    # each row reads inputs : present state : next state, in L, H and - (any), with N for no change
    rows = []
    for text in str(table.get("table", "")).split(","):
        parts = [part.split() for part in text.split(":")]
        if len(parts) != 3 or len(parts[0]) != len(table["inputs"].split()) or len(parts[1]) != 1 or len(parts[2]) != 1 or \
                any(value not in ("L", "H", "-") for value in parts[0] + parts[1]) or parts[2][0] not in ("L", "H", "N"):
            raise CellError(f"{path}: statetable row {text.strip()!r} is not inputs : state : next in L, H, - and N")
        rows.append((parts[0], parts[1][0], parts[2][0]))
    return rows


def following_states(rows, inputs, stored):
    # the next state of every row that covers the inputs and the present state
    def fits(value, level):
        return value == "-" or LIBERTY_LEVELS[value] == level

    return [stored if following == "N" else LIBERTY_LEVELS[following] for values, present, following in rows
            if all(fits(value, level) for value, level in zip(values, inputs)) and fits(present, stored)]


def next_state(rows, inputs, stored, path):
    found = following_states(rows, inputs, stored)
    if not found:
        raise CellError(f"{path}: no statetable row covers inputs {inputs} from {stored}")
    return found[0]
