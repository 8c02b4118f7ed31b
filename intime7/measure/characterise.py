import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells, conventions, jobs
from ..simulation import SimulationError
from ..tables import Table, Vector
from ..progress import Progress
from . import asynchronous, flop, gate, history, latch, scan
from .flop import ASSERTED_START, SETTLED, STARTS
from .search import PointResult, Probe, SearchError, neighbour_start, search_point

CAPACITANCE_SLEW = 20.0
# the enable's transition in a clock gate's window reference, where the enable does not move
FAST_EDGE = flop.FAST
RECOVERY_KINDS = ("recovery", "removal")
# an asynchronous edge keeps its delay and transition under these names
EDGE_VALUES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition", "fall_transition": "transition"}
# the narrowest clock pulse a width search tries
LEAST_WIDTH = 1.0
ASSERTED_STARTS = STARTS + (ASSERTED_START,)


@dataclass
class ConstraintTable:
    pin: str
    related: str
    kind: str
    rising: bool
    when: str | None = None
    # a scan flop's side state, the level of every input but the clock and the pin
    side: dict | None = None

    @property
    def name(self):
        name = f"{self.pin}_{self.kind}_{'rise' if self.rising else 'fall'}"
        return name if self.side is None else f"{name}_{cells.side_name(self.side)}"

    @property
    def worst(self):
        # the name of the table without when that takes the worse of a scan flop's side states
        return f"{self.pin}_{self.kind}_{'rise' if self.rising else 'fall'}"

    @property
    def group(self):
        return "rise_constraint" if self.rising else "fall_constraint"

    def timing_type(self, cell):
        return f"{self.kind}_{'rising' if cell.constraint_edge == 'rise' else 'falling'}"


    @property
    def sdf_cond(self):
        return sdf_condition(self.when)


def sdf_condition(when):
    return None if when is None else when.replace("!", "~")


def constraint_tables(cell):
    # a cell with asynchronous pins is timed with them released, and each table says so in its when; a clock gate's
    # enable is timed with the other enable low
    clocked = cell.released_when or None
    if cell.scan:
        return [ConstraintTable(entry["pin"], entry["related"], kind, rising, cells.side_when(side), dict(side))
                for entry in cell.constraints for kind in entry["kinds"] for rising in (True, False) for side in entry["sides"]]
    tables = [ConstraintTable(entry["pin"], entry["related"], kind, rising, gate_when(cell, entry["pin"]) or clocked)
              for entry in cell.constraints for kind in entry["kinds"] for rising in (True, False)]
    return tables + recovery_tables(cell)


def side_pairs(tables):
    # a scan flop's tables of one pin, kind and edge, one for each side state, searched together at each point
    groups = {}
    for table in tables:
        groups.setdefault(table.worst if table.side is not None else table.name, []).append(table)
    return groups


def gate_when(cell, pin):
    return " & ".join(f"!{other}" for other in cell.enables if other != pin) or None


def recovery_tables(cell):
    # the release is a rising edge, with D opposite the forced value and the other pin released
    tables = []
    for entry in cell.recoveries:
        pin = cell.asynchronous_pin(entry["pin"])
        other = asynchronous.other_pin(cell, entry["pin"])
        data = cell.data if pin["forces"] == 0 else f"!{cell.data}"
        when = " & ".join([data] + cell.released_terms({other["pin"]: 1 - other["active"]}))
        tables += [ConstraintTable(entry["pin"], entry["related"], kind, 1 - pin["active"] == 1, when) for kind in entry["kinds"]]
    return tables


@dataclass
class PulseTable:
    pin: str
    data: str
    high: bool
    value: int
    released: str | None = None
    # a scan flop's side state and the next-state expression that its when writes
    side: dict | None = None
    next_state: str | None = None

    @property
    def name(self):
        name = f"{self.pin}_pulse_{'high' if self.high else 'low'}_{self.data}{self.value}"
        return name if self.side is None else f"{name}_{cells.side_name(self.side)}"

    @property
    def group(self):
        return "rise_constraint" if self.high else "fall_constraint"

    @property
    def when(self):
        if self.next_state is not None:
            return self.next_state if self.value else f"!({self.next_state})"
        data = self.data if self.value else f"!{self.data}"
        return data if self.released is None else f"{data} & {self.released}"

    @property
    def sdf_cond(self):
        return sdf_condition(self.when)


@dataclass
class AsynchronousPulseTable:
    pin: str
    side: object
    released: str
    clock: str = "CLK"
    data: str = "D"

    high = False

    @property
    def name(self):
        return f"{self.pin}_pulse_{self.side.name}"

    @property
    def group(self):
        return "fall_constraint"

    @property
    def when(self):
        terms = [f"{'' if self.side.clock else '!'}{self.clock}", f"{'' if self.side.data else '!'}{self.data}"]
        return " & ".join(terms + [self.released])

    @property
    def sdf_cond(self):
        return sdf_condition(self.when)


def pulse_tables(cell):
    names = [entry["pin"] for entry in cell.asynchronous]
    tables = []
    for entry in cell.pulses:
        if entry["pin"] in names:
            other = asynchronous.other_pin(cell, entry["pin"])
            released = cell.released_terms({other["pin"]: 1 - other["active"]})[0]
            tables += [AsynchronousPulseTable(entry["pin"], side, released, cell.clock, cell.data) for side in asynchronous.SIDES]
        elif cell.kind == "clock_gate" and entry["when"] in cell.enables:
            # the gate enabled through one enable, the other low
            tables += [PulseTable(entry["pin"], entry["when"], level == "high", 1, gate_when(cell, entry["when"]))
                       for level in entry["levels"]]
        elif cell.kind == "clock_gate":
            # both enables low, written as the data at 0 with the others low
            tables += [PulseTable(entry["pin"], cell.data, level == "high", 0, gate_when(cell, cell.data))
                       for level in entry["levels"]]
        elif cell.scan:
            # each value of the next state through every clock side, the worst written with the next state as when
            tables += [PulseTable(entry["pin"], pin, level == "high", value, None, side, cell.liberty["next_state"])
                       for value in (1, 0) for level in entry["levels"] for pin, side in clock_sides(cell)]
        else:
            tables += [PulseTable(entry["pin"], entry["when"], level == "high", value, cell.released_when or None)
                       for value in (1, 0) for level in entry["levels"]]
    return tables


def widest_pulses(cell):
    # OpenSTA takes the last min_pulse_width group of a pin whatever its when, so these cells also write a group
    # without when, last, with the widest of the pin's groups
    return cell.scan or cell.kind == "clock_gate" or bool(cell.asynchronous)


def feeds(cell, table):
    # the derived groups that a measured table's value reaches, nearest first: a scan flop's side state feeds the
    # group without when of its pin, and a clock side's pulse the group of its next-state value, which feeds the
    # widest group without when
    if isinstance(table, ConstraintTable):
        return [table.worst] if table.side is not None else []
    if not isinstance(table, (PulseTable, AsynchronousPulseTable)):
        return []
    widest = f"{table.pin}_pulse_{'high' if table.high else 'low'}"
    names = [f"{widest}_next{table.value}"] if cell.scan else []
    return names + ([widest] if widest_pulses(cell) else [])


def left_out(cell, omitted, table, group=None):
    # a measured table, or the derived group that it feeds, is left out when its own name or the name of a table
    # or nearer group that it takes the worst of is omitted
    chain = [table.name] + feeds(cell, table)
    if group is not None and group not in chain:
        raise ValueError(f"{table.name} feeds no group named {group}")
    return any(name in omitted for name in chain[:chain.index(group) + 1 if group else 1])


def pulse_edge_left_out(cell, omitted, pin, group):
    # OpenSTA takes an edge that the last min_pulse_width group lacks from an earlier group, whatever its when, so
    # an edge left out of the widest group is left out of every group of the pin
    return widest_pulses(cell) and any(left_out(cell, omitted, table, feeds(cell, table)[-1]) for table in pulse_tables(cell)
                                       if table.pin == pin and table.group == group)


def family(cell, table):
    # tables that feed one derived group share its name, and a refinement adds the same index values to them all
    found = feeds(cell, table)
    return found[-1] if found else table.name


def table_index(cell, corner, table, constraint_index, pulse_index):
    # one list for each axis of the table, with the values that the description adds for its family
    name = family(cell, table)
    if isinstance(table, (PulseTable, AsynchronousPulseTable)):
        if "index_2" in cell.refine.get(corner, {}).get(name, {}):
            raise cells.CellError(f"{cell.name}: refine of {name} at {corner} adds to index_2 of a pulse width, which has one axis")
        return [cells.refined_index(cell, corner, name, "index_1", pulse_index)]
    return [cells.refined_index(cell, corner, name, axis, index) for axis, index in zip(cells.REFINE_AXES, constraint_index)]


def check_families(cell, corner, tables):
    unknown = set(cell.refine.get(corner, {})) - {family(cell, table) for table in tables}
    if unknown:
        raise cells.CellError(f"{cell.name}: refine at {corner} names {sorted(unknown)}, which are not families of its tables")


def results_folder(results, table, index, template):
    # a refined table keeps its points apart, because a point is stored by its place in the index
    if all(list(axis) == list(base) for axis, base in zip(index, template)):
        return Path(results) / table.name
    added = ["_".join(f"{value:g}" for value in axis if value not in base) or "none" for axis, base in zip(index, template)]
    return Path(results) / f"{table.name}_added_{'_by_'.join(added)}"


def clock_sides(cell):
    # (pin, levels of the other inputs) of each state that the clock's arcs and pulses are measured in
    return [(side["pin"], {name: level for name, level in side.items() if name != "pin"}) for side in cell.clock_sides]


def table_starts(table):
    # recovery and removal start with their pin asserted, so they also take the start that holds it asserted
    # through the running cycles
    if isinstance(table, ConstraintTable) and table.kind in RECOVERY_KINDS:
        return ASSERTED_STARTS
    return STARTS


def side_starts(cell, arc, side):
    # an asynchronous edge that starts with a pin asserted: the release, and an assertion over the other pin
    _, moves = asynchronous.arc_start(cell, arc, side)
    return ASSERTED_STARTS if moves else STARTS


def delay_name(cell, arc):
    # the clock's arc keeps the folder name of the flops' stored results
    if arc["related"] == cell.clock:
        return "delay"
    if "edge" in arc:
        return f"delay_{arc['related']}_{arc['edge']}"
    return f"delay_{arc['related']}"


def write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_suffix(".part")
    part.write_text(json.dumps(data, indent=1))
    os.replace(part, path)


def read_json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SimulationError(f"stored result {path} cannot be read: {error}") from None


# worker tasks

def delay_point(folder, slew, load, related=None):
    path = Path(folder) / f"{slew:g}_{load:g}.json"
    if path.exists():
        return read_json(path), 0
    state = jobs.worker()
    before = state.runs
    related = related or state.cell.clock
    context = {"cell": state.cell.name, "corner": state.conventions.corner, "arc": f"{related} to output", "slew": f"{slew:g} ps", "load": f"{load:g} fF"}
    if state.cell.scan:
        values = scan_delays(state, slew, load, context)
        write_json(path, values)
        return values, state.runs - before
    measure = flop.measure_delay if related == state.cell.clock else latch.measure_data_delay
    values = {start: measure(state.runner, state.setting, slew, load, context, start=start) for start in STARTS}
    write_json(path, values)
    return values, state.runs - before


def gate_delay_point(folder, slew, load):
    # every side state of a clock gate from both starts, each through the view that drives its enable
    path = Path(folder) / f"{slew:g}_{load:g}.json"
    if path.exists():
        return read_json(path), 0
    state = jobs.worker()
    before = state.runs
    values = gate_delays(state, slew, load, {})
    write_json(path, values)
    return values, state.runs - before


def gate_delays(state, slew, load, extra):
    cell = state.cell
    context = {"cell": cell.name, "corner": state.conventions.corner, "arc": f"{cell.clock} to {next(iter(cell.outputs))}",
               "slew": f"{slew:g} ps", "load": f"{load:g} fF", **extra}
    values = {}
    for side in gate.sides(cell):
        setting, runner = state.view(side.pin, side.other)
        values[side.name(cell)] = {start: gate.measure_delay(runner, setting, side, slew, load, context, start) for start in STARTS}
    return values


def scan_delays(state, slew, load, context):
    # both edges in every clock side of a scan flop from both starts, each through its own view
    values = {}
    for pin, side in clock_sides(state.cell):
        setting, runner = state.view(pin, side)
        where = dict(context, side=f"{pin} with {cells.side_name(side)}")
        values[f"{pin}_{cells.side_name(side)}"] = {start: flop.measure_delay(runner, setting, slew, load, where, start=start)
                                                    for start in STARTS}
    return values


def asynchronous_delay_point(folder, slew, load, number):
    # every side state from both starts; the table takes the slowest
    path = Path(folder) / f"{slew:g}_{load:g}.json"
    if path.exists():
        return read_json(path), 0
    state = jobs.worker()
    before = state.runs
    arc = state.cell.delays[number]
    context = {"cell": state.cell.name, "corner": state.conventions.corner, "arc": f"{arc['related']} {arc['edge']} to {arc['output']}",
               "slew": f"{slew:g} ps", "load": f"{load:g} fF"}
    values = {side.name: {start: asynchronous.measure_asynchronous_delay(state.runner, state.setting, arc, slew, load, side, context, start)
                          for start in side_starts(state.cell, arc, side)}
              for side in asynchronous.arc_sides(state.cell, arc)}
    write_json(path, values)
    return values, state.runs - before


def phase_check():
    state = jobs.worker()
    before = state.runs
    if state.cell.kind == "latch":
        context = {"cell": state.cell.name, "corner": state.conventions.corner, "arc": "phases"}
        latch.check_phases(state.runner, state.setting, context)
    if state.cell.asynchronous:
        context = {"cell": state.cell.name, "corner": state.conventions.corner, "arc": "asynchronous function"}
        asynchronous.check_function(state.runner, state.setting, context)
    if state.cell.kind == "clock_gate":
        context = {"cell": state.cell.name, "corner": state.conventions.corner, "arc": "statetable"}
        gate.check_function(state.runner, state.setting, context)
    if state.cell.scan:
        context = {"cell": state.cell.name, "corner": state.conventions.corner, "arc": "next state"}
        scan.check_function(state.runner, state.setting, context)
    return None, state.runs - before


def capacitance_pin(folder, pin):
    path = Path(folder) / f"{pin}.json"
    if path.exists():
        return read_json(path), 0
    state = jobs.worker()
    before = state.runs
    context = {"cell": state.cell.name, "corner": state.conventions.corner, "arc": f"{pin} capacitance", "slew": f"{CAPACITANCE_SLEW:g} ps"}
    # an asynchronous pin is pulsed over the value that it forces, so the output does not move; a clock gate's
    # enable is pulsed through its own view, with the other enable and the latch low, and its clock with both low
    stored = state.cell.asynchronous_pin(pin)["forces"] if pin in state.cell.released else 0
    if state.cell.scan and pin != state.cell.clock:
        values = scan_capacitance(state, pin, context)
        write_json(path, values)
        return values, state.runs - before
    setting, runner = state.view(pin) if pin in state.cell.enables else (state.setting, state.runner)
    values = flop.measure_capacitance(runner, setting, pin, CAPACITANCE_SLEW, context, stored=stored)

    # D is measured in both clock phases and the larger is written, because an open latch loads D through its
    # pass gate as well, by a quarter more at ss; so are a clock gate's enables
    if pin == state.cell.data or pin in state.cell.enables:
        other = flop.measure_capacitance(runner, setting, pin, CAPACITANCE_SLEW, dict(context, clock="active"), True)
        values = larger_edges(values, other)
    write_json(path, values)
    return values, state.runs - before


def scan_capacitance(state, pin, context):
    # a scan flop's data inputs in each side state of their checks and both clock phases, the larger written,
    # because the selected input loads its pin through the mux's pass gate
    entry = next(entry for entry in state.cell.constraints if entry["pin"] == pin)
    values = None
    for side in entry["sides"]:
        setting, runner = state.view(pin, side)
        for active in (False, True):
            where = dict(context, side=cells.side_name(side), clock="active" if active else "idle")
            found = flop.measure_capacitance(runner, setting, pin, CAPACITANCE_SLEW, where, active)
            values = found if values is None else larger_edges(values, found)
    return values


def larger_edges(first, second):
    return {way: max(first[way], second[way]) for way in first}


def reference_window(reference, guess, probe):
    # windows use the reference delay once a reference probe has given it; until then a probe that does not
    # capture is run again with the window doubled, at most twice, because DFFLQx4 at ss switches after the
    # guessed window of 30 ps plus half the clock transition had been observed
    if "delay" in reference:
        return probe(reference["delay"])
    for attempt in range(flop.WINDOW_RETRIES + 1):
        captured, delay = probe(guess * 2 ** attempt)
        if captured and delay is not None:
            reference["delay"] = delay
            break
    return captured, delay


def probe_runner(state, table, constrained, related, start=SETTLED):
    load = state.load_index[0]
    context = {"cell": state.cell.name, "corner": state.conventions.corner,
               "arc": f"{table.kind} {table.pin} {'rise' if table.rising else 'fall'} to {table.related}",
               "slews": f"{constrained:g}/{related:g} ps", "load": f"{load:g} fF", "start": start_name(start)}
    reference = {}
    if state.cell.kind == "clock_gate":
        setting, runner = state.view(table.pin)
        case = gate.GateCase(table.kind, table.rising, constrained, related, load)
        if not case.pulse:
            reference["delay"] = gate_window(state, table.pin, related, load, context, start)

        def run(offset):
            captured, delay = reference_window(reference, 30.0 + 0.5 * related,
                                               lambda window: gate.probe_constraint(runner, setting, case, offset, window, context, start))
            return Probe(math.inf if offset is None else offset, captured, delay, str(runner.folder))

        return run, context, case, reference
    if table.kind in RECOVERY_KINDS:
        case = asynchronous.RecoveryCase(table.kind, table.pin, constrained, related, load)
        measure = asynchronous.probe_recovery
        if table.kind == "removal":
            reference["delay"] = removal_window(state, case, context, start)
    else:
        case = flop.ConstraintCase(table.kind, table.rising, constrained, related, load)
        measure = latch.probe_constraint if state.cell.kind == "latch" else flop.probe_constraint
        if state.cell.kind == "latch" and table.kind == "hold":
            reference["delay"] = hold_window(state, case, context)
    setting, runner = (state.setting, state.runner) if getattr(table, "side", None) is None else state.view(table.pin, table.side)
    if getattr(table, "side", None) is not None:
        context["side"] = cells.side_name(table.side)

    def run(offset):
        captured, delay = reference_window(reference, 30.0 + 0.5 * related,
                                           lambda window: measure(runner, setting, case, offset, window, context, start))
        return Probe(math.inf if offset is None else offset, captured, delay, str(runner.folder))

    return run, context, case, reference


def removal_window(state, case, context, start):
    # a removal probe times no output edge, so its window is the recovery reference, the lone clock edge after
    # the release, kept for each pin, slew, load and start by the worker
    key = ("removal", case.pin, case.related_slew, case.load, start_name(start))
    if key not in state.windows:
        reference = asynchronous.RecoveryCase("recovery", case.pin, case.constrained_slew, case.related_slew, case.load)
        where = dict(context, window="recovery reference")
        found = {}
        captured, delay = reference_window(found, 30.0 + 0.5 * case.related_slew,
                                           lambda window: asynchronous.probe_recovery(state.runner, state.setting, reference, None,
                                                                                      window, where, start))
        if not captured or delay is None:
            raise SearchError("the recovery reference does not capture, so removal has no window: "
                              + ", ".join(f"{k} {v}" for k, v in where.items()) + f", run folder {state.runner.folder}")
        state.windows[key] = delay
    return state.windows[key]


def gate_window(state, pin, related, load, context, start):
    # a clock gate's no-change probe times no output edge, so its window is the delay of a lone clock edge with
    # the enable high, kept for each enable, clock transition, load and start by the worker
    key = ("gate", pin, related, load, start_name(start))
    if key not in state.windows:
        setting, runner = state.view(pin)
        reference = gate.GateCase("setup", True, FAST_EDGE, related, load)
        where = dict(context, window="enabled clock edge")
        found = {}
        captured, delay = reference_window(found, 30.0 + 0.5 * related,
                                           lambda window: gate.probe_constraint(runner, setting, reference, None, window, where, start))
        if not captured or delay is None:
            raise SearchError("the enabled clock edge gives no full pulse, so the no-change probe has no window: "
                              + ", ".join(f"{k} {v}" for k, v in where.items()) + f", run folder {runner.folder}")
        state.windows[key] = delay
    return state.windows[key]


def hold_window(state, case, context):
    # a latch's hold times no output edge, so its window comes from the open-phase delay of the D edge that the
    # latch must not pass, kept for each slew and load by the worker
    key = (case.rising, case.constrained_slew, case.load)
    if key not in state.windows:
        result = latch.data_edge_run(state.runner, state.setting, case.constrained_slew, case.load, 1 - case.captured,
                                     dict(context, window="open-phase delay"))
        state.windows[key] = result["delay"]
    return state.windows[key]


def start_name(start):
    return start if isinstance(start, str) else start.name


def search(table, constrained, related, start=None, neighbour_pushout=None, p=0.10, origin=SETTLED):
    # start and neighbour_pushout seed the bracket; origin is the state that every probe starts from
    state = jobs.worker()
    run, context, case, reference = probe_runner(state, table, constrained, related, origin)
    slew_sum = constrained + related

    # a latch's setup is referred to a D edge inside the open phase, its hold is a no-change search whose one value
    # stands for both criteria, and so is a flop's removal
    if state.cell.kind == "latch":
        if table.kind == "setup":
            return described(state, context, run, slew_sum, p=p, start=start, neighbour_pushout=neighbour_pushout,
                             inside=lambda offset, delay: latch.open_phase(case, offset, delay))
    no_change = state.cell.kind == "clock_gate" and not case.pulse
    if (state.cell.kind == "latch" and table.kind == "hold") or table.kind == "removal" or no_change:
        result = described(state, context, run, slew_sum, p=p, start=start, timing_edge=False)
        result.pushout, result.reference_delay = result.capture, reference["delay"]
        return result

    # a flop's setup and recovery are referred to a settled start with no constrained edge, its hold to a far hold
    # side doubled as the search does, and so are a clock gate's checks that expect a full pulse
    settled = (lambda: run(None)) if table.kind in ("setup", "recovery") else None
    return described(state, context, run, slew_sum, p=p, start=start, neighbour_pushout=neighbour_pushout,
                     settled=settled)


def described(state, context, run, slew_sum, **options):
    options.setdefault("timing_edge", True)
    try:
        return search_point(run, slew_sum, **options)
    except SearchError as error:
        raise SearchError(f"{error}: " + ", ".join(f"{k} {v}" for k, v in context.items()) + f", run folder {state.runner.folder}") from None


def pulse_runner(state, table, slew, origin=SETTLED):
    load = state.load_index[0]
    runner, setting = state.runner, state.setting
    reference = {}
    if state.cell.kind == "clock_gate":
        setting, runner = state.view(table.data)
        case = gate.GatePulseCase(table.high, slew, load, table.value == 1)
        measure = gate.probe_pulse
        arc = f"{'high' if table.high else 'low'} pulse of {table.pin} with {table.when}"
    elif isinstance(table, AsynchronousPulseTable):
        case = asynchronous.AsynchronousPulseCase(table.pin, table.side, slew, load)
        measure = asynchronous.probe_asynchronous_pulse
        arc = f"pulse of {table.pin} with {table.side.name}"
    else:
        case = flop.PulseCase(table.high, table.value, slew, load)
        measure = flop.probe_pulse
        arc = f"{'high' if table.high else 'low'} pulse of {table.pin} with {table.data} at {table.value}"
        if table.side is not None:
            setting, runner = state.view(table.data, table.side)
            arc += f" and {cells.side_name(table.side)}"
    context = {"cell": state.cell.name, "corner": state.conventions.corner, "arc": arc, "slew": f"{slew:g} ps",
               "load": f"{load:g} fF", "start": start_name(origin)}
    if state.cell.kind == "clock_gate" and not case.enabled:
        # no change after the pulse: the window is the enabled clock edge's delay
        reference["delay"] = gate_window(state, table.data, slew, load, context, origin)

    def run(width):
        captured, delay = reference_window(reference, 30.0 + 0.5 * slew,
                                           lambda window: measure(runner, setting, case, width, window, context, origin))
        return Probe(math.inf if width is None else width, captured, delay, str(runner.folder))

    return run, context, reference


def pulse_search(table, slew, start=None, neighbour_pushout=None, p=0.10, origin=SETTLED):
    state = jobs.worker()
    run, context, reference = pulse_runner(state, table, slew, origin)
    if state.cell.kind == "clock_gate" and table.value == 0:
        # a no-change search, whose one value stands for both criteria
        result = described(state, context, run, slew, p=p, start=start, timing_edge=False, least=LEAST_WIDTH)
        result.pushout, result.reference_delay = result.capture, reference["delay"]
        return result
    return described(state, context, run, slew, p=p, start=start, neighbour_pushout=neighbour_pushout,
                     settled=lambda: run(None), least=LEAST_WIDTH)


def both_starts(table, constrained, related, start, neighbour_pushout, p, origins=None):
    # the first start is seeded from the neighbours, every later one from the first start's own result
    origins = table_starts(table) if origins is None else origins

    def one(origin, seed, neighbour):
        if isinstance(table, (PulseTable, AsynchronousPulseTable)):
            return pulse_search(table, constrained, seed, neighbour, p, origin)
        return search(table, constrained, related, seed, neighbour, p, origin)

    first = one(origins[0], start, neighbour_pushout)
    results = {start_name(origins[0]): first}
    for origin in origins[1:]:
        results[start_name(origin)] = one(origin, first.capture, first.pushout)
    return results


def starts_to_dict(results):
    return {start: result.to_dict() for start, result in results.items()}


def starts_from_dict(data, where, expected=STARTS):
    if not isinstance(data, dict) or sorted(data) != sorted(expected):
        raise SearchError(f"stored result {where} does not hold exactly the starts {', '.join(expected)}")
    return {start: PointResult.from_dict(data[start]) for start in expected}


def constraint_point(folder, table, i, j, constrained, related, start, neighbour_pushout, p):
    path = Path(folder) / f"{i}_{j}.json"
    if path.exists():
        return starts_from_dict(read_json(path), path, table_starts(table)), 0
    state = jobs.worker()
    before = state.runs
    results = both_starts(table, constrained, related, start, neighbour_pushout, p)
    write_json(path, starts_to_dict(results))
    return results, state.runs - before


def constraint_line(folder, table, points, index_1, index_2, known, p):
    done = dict(known)
    runs = 0
    for i, j in points:
        captures = {key: result[SETTLED].capture for key, result in done.items()}
        pushouts = {key: result[SETTLED].pushout for key, result in done.items() if result[SETTLED].pushout is not None}
        start = neighbour_start(captures, i, j)
        neighbour = neighbour_start(pushouts, i, j)
        result, count = constraint_point(folder, table, i, j, index_1[i], index_2[j], start, neighbour, p)
        done[(i, j)] = result
        runs += count
    return {key: done[key] for key in points}, runs


def side_seed(own, first, i, j, name):
    # the first side state's result at the point, moved by the gap between the two side states at the nearest point
    # that both have, because the side states of SE lie up to 35 ps apart and a seed that far off widens the bracket
    value = getattr(first[i, j][SETTLED], name)
    if value is None:
        return None
    for near in ((i, j - 1), (i - 1, j)):
        if near in own and near in first:
            mine, theirs = getattr(own[near][SETTLED], name), getattr(first[near][SETTLED], name)
            if mine is not None and theirs is not None:
                return value + mine - theirs
    return value


def side_line(folder, tables, points, index_1, index_2, known, p):
    # the first side state is seeded from its neighbours, each later one from the first side state's result at
    # the same point
    done = {table.name: dict(known.get(table.name, {})) for table in tables}
    runs = 0
    first = tables[0]
    for i, j in points:
        for table in tables:
            if table is first:
                captures = {key: result[SETTLED].capture for key, result in done[first.name].items()}
                pushouts = {key: result[SETTLED].pushout for key, result in done[first.name].items()
                            if result[SETTLED].pushout is not None}
                start, neighbour = neighbour_start(captures, i, j), neighbour_start(pushouts, i, j)
            else:
                own, other = done[table.name], done[first.name]
                start, neighbour = side_seed(own, other, i, j, "capture"), side_seed(own, other, i, j, "pushout")
            result, count = constraint_point(Path(folder) / table.name, table, i, j, index_1[i], index_2[j], start, neighbour, p)
            done[table.name][i, j] = result
            runs += count
    return {name: {key: points_done[key] for key in points} for name, points_done in done.items()}, runs


@dataclass
class Characterisation:
    cell: object
    conventions: object
    load_index: list
    delays: dict
    capacitance: dict
    constraints: dict
    constraint_index: tuple
    runs: dict
    pulses: dict = field(default_factory=dict)
    pulse_index: list = field(default_factory=list)
    # the index of each refined table, one list for each axis
    indices: dict = field(default_factory=dict)


def start_states(cell):
    # (stored, data, clock, side moves) of every state that the cell's active start needs, for each stored value
    idle = 0 if cell.clock_edge == "rise" else 1
    if cell.kind == "latch":
        shapes = [(0, 1 - idle), (1, idle)]
    else:
        shapes = [(0, idle), (1, idle), (1, 1 - idle)]
    states = {stored: [(stored, 1 - stored if moved else stored, clock, ()) for moved, clock in shapes] for stored in (0, 1)}
    if not cell.asynchronous:
        return states

    # asynchronous arcs and pulses in every side state, and recovery from the asserted and the released pin
    for stored in (0, 1):
        states[stored] += [(stored, stored, 1 - idle, ())]
    for arc in cell.delays:
        for side in asynchronous.arc_sides(cell, arc) if "edge" in arc else ():
            stored, moves = asynchronous.arc_start(cell, arc, side)
            if moves and (stored, side.data, side.clock, moves) not in states[stored]:
                states[stored].append((stored, side.data, side.clock, moves))
    for table in recovery_tables(cell):
        case = asynchronous.RecoveryCase(table.kind, table.pin, 0.0, 0.0, 0.0)
        for released in (False, True):
            stored, data, moves = asynchronous.recovery_start(cell, case, released)
            if (stored, data, idle, moves) not in states[stored]:
                states[stored].append((stored, data, idle, moves))
    return states


def make_states(stored, keys, origin=history.ACTIVE, view=None):
    state = jobs.worker()
    before = state.runs
    context = {"cell": state.cell.name, "corner": state.conventions.corner, "arc": "start states"}
    setting, runner = (state.setting, state.runner) if view is None else state.view(*view)
    for _, data_level, clock, side in keys:
        # a history that holds pins asserted serves only the states that start with one asserted
        if origin.asserted and not history.split_side(setting.cell, side)[0]:
            continue
        history.history_state(runner, setting, origin, stored, data_level, clock, context, side)
    return stored, state.runs - before


def prepare_states(pool, cell, origins=(history.ACTIVE,)):
    # made once per cell, corner and state before the searches, one job for each stored value and history, and
    # for a clock gate one for each view and stored value
    if cell.kind == "clock_gate":
        groups = {}
        for pin, other, stored, data, clock in gate.start_states(cell):
            groups.setdefault((pin, other, stored), []).append((stored, data, clock, ()))
        submitted = [pool.submit(make_states, stored, keys, origin, (pin, other)) for origin in origins
                     for (pin, other, stored), keys in groups.items()]
    elif cell.scan:
        submitted = [pool.submit(make_states, stored, keys, origin, (pin, side)) for origin in origins
                     for pin, side in scan_views(cell)
                     for stored, keys in start_states(cell.side_view(pin, side)).items()]
    else:
        origins = tuple(origins) + ((history.RESET,) if cell.asynchronous and history.RESET not in origins else ())
        submitted = [pool.submit(make_states, stored, keys, origin) for origin in origins
                     for stored, keys in start_states(cell).items()]
    return sum(job.result()[1] for job in submitted)


def scan_views(cell):
    # every side state of the checks and of the clock's arcs, once
    views = {}
    for entry in cell.constraints:
        for side in entry["sides"]:
            views[entry["pin"], cells.side_name(side)] = (entry["pin"], dict(side))
    for pin, side in clock_sides(cell):
        views[pin, cells.side_name(side)] = (pin, side)
    return list(views.values())


def tracked(job, progress, table, line=True):
    # a point job gives one value, a line job a mapping of its points, and a side-state line one for each table
    def done(future):
        if not future.cancelled() and future.exception() is None:
            result, runs = future.result()
            if isinstance(table, list):
                for number, name in enumerate(table):
                    progress.advance(name, len(result[name]), runs if number == 0 else 0)
            else:
                progress.advance(table, len(result) if line else 1, runs)

    job.add_done_callback(done)
    return job


def characterise(short, corner, build=Path("build"), workers=None, p=0.10, size=None, stream=None):
    cell = cells.load(short)
    conv = conventions.corner(corner)
    load_index = conventions.load_index(cell.name, corner)
    slews = conv.templates["delay_template_7x7"].indices[0]
    constraint_index = conv.templates["constraint_template_7x7"].indices
    pulse_index = conv.templates["mpw_constraint_template_7x7"].indices[0]
    if size:
        slews, load_index, pulse_index = slews[:size], load_index[:size], pulse_index[:size]
        constraint_index = [index[:size] for index in constraint_index]
    results = Path(build) / "results" / cell.name / corner
    runs = {"phase": 0, "states": 0, "delay": 0, "capacitance": 0, "constraint": 0, "pulse": 0}

    tables = constraint_tables(cell)
    pulses = pulse_tables(cell)
    # a sample on a shortened grid is not refined
    check_families(cell, corner, tables + pulses)
    indices = {} if size else {table.name: table_index(cell, corner, table, constraint_index, pulse_index)
                               for table in tables + pulses}
    indices = {name: index for name, index in indices.items()
               if index != ([list(pulse_index)] if len(index) == 1 else [list(axis) for axis in constraint_index])}
    if cell.scan and any(table.name in indices for table in tables):
        raise cells.CellError(f"{cell.name}: a scan flop's side-state tables are not refined yet")
    table_grid = {table.name: indices.get(table.name, [list(axis) for axis in constraint_index]) for table in tables}
    pulse_grid = {table.name: indices.get(table.name, [list(pulse_index)])[0] for table in pulses}
    folders = {table.name: results_folder(results, table, table_grid[table.name], constraint_index) for table in tables}
    folders.update({table.name: results_folder(results, table, [pulse_grid[table.name]], [pulse_index]) for table in pulses})
    rows, columns = len(constraint_index[0]), len(constraint_index[1])
    # a clock gate's arcs share one run of every side state at each point
    gated = cell.kind == "clock_gate"
    arcs = {delay_name(cell, arc): arc["related"] for arc in cell.delays if "edge" not in arc}
    asynchronous_arcs = {delay_name(cell, arc): number for number, arc in enumerate(cell.delays) if "edge" in arc}
    sizes = {name: len(slews) * len(load_index) for name in list(arcs) + list(asynchronous_arcs)}
    sizes["capacitance"] = len(cell.inputs)
    sizes.update({table.name: len(table_grid[table.name][0]) * len(table_grid[table.name][1]) for table in tables})
    sizes.update({table.name: len(pulse_grid[table.name]) for table in pulses})

    with jobs.pool(Path(build) / "runs" / cell.name / corner, corner, short, workers, states=results / "states") as pool, \
            Progress(f"{cell.name} {corner}", sizes, stream=stream) as progress:
        _, runs["phase"] = pool.submit(phase_check).result()
        runs["states"] = prepare_states(pool, cell)
        capacitance_jobs = {pin: tracked(pool.submit(capacitance_pin, results / "capacitance", pin), progress, "capacitance", False)
                            for pin in cell.inputs}
        delay_jobs = {(name, i, j): tracked(pool.submit(gate_delay_point, results / name, slew, load) if gated else
                                            pool.submit(delay_point, results / name, slew, load, related), progress, name, False)
                      for name, related in arcs.items() for i, slew in enumerate(slews) for j, load in enumerate(load_index)}
        delay_jobs.update({(name, i, j): tracked(pool.submit(asynchronous_delay_point, results / name, slew, load, number), progress,
                                                 name, False)
                           for name, number in asynchronous_arcs.items() for i, slew in enumerate(slews)
                           for j, load in enumerate(load_index)})

        # a pulse table is one line of points, each started from the one before
        pulse_jobs = {table.name: tracked(pool.submit(constraint_line, folders[table.name], table,
                                                      [(i, 0) for i in range(len(pulse_grid[table.name]))], pulse_grid[table.name],
                                                      [0.0], {}, p),
                                          progress, table.name)
                      for table in pulses}

        # first column of every table, then its rows in parallel; a scan flop's side states of one pin, kind and
        # edge go together
        if cell.scan:
            constraints = side_tables(pool, progress, results, side_pairs(tables), rows, columns, constraint_index, p, runs)
        else:
            constraints = plain_tables(pool, progress, folders, tables, table_grid, p, runs)

        pulse_results = {}
        for name, job in pulse_jobs.items():
            pulse_results[name], count = job.result()
            runs["pulse"] += count

        capacitance = {}
        for pin, job in capacitance_jobs.items():
            capacitance[pin], count = job.result()
            runs["capacitance"] += count
        # the clock's and a latch's data arcs are kept by related pin, the asynchronous arcs by name
        keys = dict(arcs)
        keys.update({name: name for name in asynchronous_arcs})
        delays = {keys[name]: {} for name in keys}
        for (name, i, j), job in delay_jobs.items():
            delays[keys[name]][i, j], count = job.result()
            runs["delay"] += count

    return Characterisation(cell, conv, load_index, delays, capacitance, constraints,
                            (list(constraint_index[0]), list(constraint_index[1])), runs, pulse_results, list(pulse_index), indices)


def plain_tables(pool, progress, folders, tables, grids, p, runs):
    firsts = {table.name: tracked(pool.submit(constraint_line, folders[table.name], table,
                                              [(i, 0) for i in range(len(grids[table.name][0]))], *grids[table.name], {}, p),
                                  progress, table.name) for table in tables}
    constraints = {}
    lines = {}
    for table in tables:
        column, count = firsts[table.name].result()
        runs["constraint"] += count
        constraints[table.name] = dict(column)
        index_1, index_2 = grids[table.name]
        for i in range(len(index_1)):
            known = {key: value for key, value in column.items() if key[0] == i}
            lines[table.name, i] = tracked(pool.submit(constraint_line, folders[table.name], table,
                                                       [(i, j) for j in range(1, len(index_2))], index_1, index_2, known, p),
                                           progress, table.name)
    for (name, i), job in lines.items():
        row, count = job.result()
        runs["constraint"] += count
        constraints[name].update(row)
    return constraints


def side_tables(pool, progress, results, groups, rows, columns, constraint_index, p, runs):
    names = {key: [table.name for table in group] for key, group in groups.items()}
    firsts = {key: tracked(pool.submit(side_line, results, group, [(i, 0) for i in range(rows)], *constraint_index, {}, p),
                           progress, names[key])
              for key, group in groups.items()}
    constraints = {}
    lines = {}
    for key, group in groups.items():
        columns_done, count = firsts[key].result()
        runs["constraint"] += count
        constraints.update({name: dict(column) for name, column in columns_done.items()})
        for i in range(rows):
            known = {name: {point: value for point, value in column.items() if point[0] == i} for name, column in columns_done.items()}
            lines[key, i] = tracked(pool.submit(side_line, results, group, [(i, j) for j in range(1, columns)], *constraint_index,
                                                known, p), progress, names[key])
    for (key, i), job in lines.items():
        found, count = job.result()
        runs["constraint"] += count
        for name, row in found.items():
            constraints[name].update(row)
    return constraints


def delay_tables(result, slews, related=None):
    names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    points = result.delays[related or result.cell.clock]
    rows, columns = len(slews), len(result.load_index)
    return {name: Table(list(slews), list(result.load_index),
                        [[larger(points[i, j], name, f"{name} point {i},{j}") for j in range(columns)] for i in range(rows)])
            for name in names}


def scan_delay_tables(result, slews):
    # the slowest clock side of a scan flop at each point, each the larger of its starts
    cell = result.cell
    points = result.delays[cell.clock]
    wanted = [f"{pin}_{cells.side_name(side)}" for pin, side in clock_sides(cell)]
    rows, columns = len(slews), len(result.load_index)
    tables = {}
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        values = []
        for i in range(rows):
            row = []
            for j in range(columns):
                where = f"{cell.clock} {name} point {i},{j}"
                sides = points[i, j]
                if not isinstance(sides, dict) or sorted(sides) != sorted(wanted):
                    raise SearchError(f"{where} does not hold exactly the clock sides {', '.join(wanted)}")
                row.append(max(larger(sides[side], name, f"{where} {side}") for side in wanted))
            values.append(row)
        tables[name] = Table(list(slews), list(result.load_index), values)
    return tables


def gate_delay_tables(result, slews, arc):
    # the slowest side state that moves the output at the edge and that the arc's when allows, each the larger of
    # its starts
    cell = result.cell
    points = result.delays[cell.clock]
    rows, columns = len(slews), len(result.load_index)
    tables = {}
    for way in gate.arc_edges(arc):
        sides = gate.arc_sides(cell, arc, way)
        for name in (f"cell_{way}", f"{way}_transition"):
            tables[name] = Table(list(slews), list(result.load_index),
                                 [[gate_slowest(points[i, j], name, f"{cell.clock} {name} point {i},{j}", sides, cell)
                                   for j in range(columns)] for i in range(rows)])
    return tables


def gate_slowest(values, name, where, sides, cell):
    wanted = [side.name(cell) for side in gate.sides(cell)]
    if not isinstance(values, dict) or sorted(values) != sorted(wanted):
        raise SearchError(f"{where} does not hold exactly the side states {', '.join(wanted)}")
    if not sides:
        raise SearchError(f"{where}: no side state moves the output")
    return max(larger(values[side.name(cell)], name, f"{where} {side.name(cell)}") for side in sides)


def asynchronous_delay_tables(result, slews, arc):
    # the slowest side state at each point, each side state the larger of its starts; an asserting or releasing
    # edge moves the output one way, so only that edge's two tables are written
    cell = result.cell
    points = result.delays[delay_name(cell, arc)]
    names = asynchronous_groups(cell, arc)
    rows, columns = len(slews), len(result.load_index)
    sides = asynchronous.arc_sides(cell, arc)
    return {name: Table(list(slews), list(result.load_index),
                        [[slowest(points[i, j], name, f"{delay_name(cell, arc)} {name} point {i},{j}", sides,
                                  lambda side: side_starts(cell, arc, side))
                          for j in range(columns)]
                         for i in range(rows)])
            for name in names}


def asynchronous_groups(cell, arc):
    moved = cell.output_level(arc["output"], asynchronous.arc_after(cell, arc))
    return ("cell_rise", "rise_transition") if moved == 1 else ("cell_fall", "fall_transition")


def release_when(cell, arc):
    # a releasing edge moves the output only while the other pin stays asserted, which its when says
    if arc.get("edge") != "release":
        return None
    other = asynchronous.other_pin(cell, arc["related"])
    return cell.released_terms({other["pin"]: other["active"]})[0]


def slowest(sides, name, where, expected=asynchronous.SIDES, starts=lambda side: STARTS):
    wanted = {side.name: side for side in expected}
    if not isinstance(sides, dict) or sorted(sides) != sorted(wanted):
        raise SearchError(f"{where} does not hold exactly the side states {', '.join(wanted)}")
    return max(larger(sides[label], EDGE_VALUES[name], f"{where} {label}", starts(side)) for label, side in wanted.items())


def larger(starts, name, where, expected=STARTS):
    # the worst of the starts is the larger value, for delays, transitions, constraints and pulse widths alike
    if not isinstance(starts, dict) or sorted(starts) != sorted(expected):
        raise SearchError(f"{where} does not hold exactly the starts {', '.join(expected)}")
    values = [starts[start][name] if isinstance(starts[start], dict) else getattr(starts[start], name) for start in expected]
    if any(value is None for value in values):
        raise SearchError(f"{where} has no {name} result from every start")
    return max(values)


def constraint_table(result, name, criterion):
    index_1, index_2 = result.indices.get(name, result.constraint_index)
    points = result.constraints[name]
    starts = table_starts(next(table for table in constraint_tables(result.cell) if table.name == name))
    values = [[chosen(points[i, j], f"{name} point {i},{j}", criterion, starts) for j in range(len(index_2))]
              for i in range(len(index_1))]
    return Table(list(index_1), list(index_2), values)


def pulse_vector(result, name, criterion):
    index = result.indices.get(name, [result.pulse_index])[0]
    points = result.pulses[name]
    values = [chosen(points[i, 0], f"{name} point {i}", criterion) for i in range(len(index))]
    return Vector(list(index), values)


def chosen(point, where, criterion, starts=STARTS):
    return larger(point, "pushout" if criterion == "pushout" else "capture", where, starts)
