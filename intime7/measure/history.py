import hashlib
import json
import math
import os
from dataclasses import dataclass

from .. import kit
from ..simulation import EDGE_FRACTION, RAMP_SPAN, STATE_KEEP, Deck, Edge, Signal, SimulationError, cell_voltages, check_nodes, describe

# the period of the flow's ASAP7 example design, so that the active start stands for a cell clocked in a design
# of this kit
PERIOD = 310.0
# each cycle pumps the floating node of DFFHQNx1's master keeper further down, by 14 to 18 mV a doubling of the
# count from 8 to 256 cycles, so no count within reach repeats the state; 64 cycles (about 20 ns) is a stated count
CYCLES = 64
# after the last cycle the inputs move to their starting levels and hold this long before the probe
HOLD = 300.0
EDGE = 5.0
# a history steps at the cap that the fastest ramp sets in every deck; a 10 ps step stopped with "timestep too
# small" after a 5 ps data edge, and 3 ps against 1.5625 ps moved no node by more than 0.6 mV over 64 cycles
STEP = EDGE_FRACTION * EDGE / RAMP_SPAN
# within each cycle: data edge, active clock edge and inactive clock edge, as fractions of the period
DATA_AT, ACTIVE_AT, INACTIVE_AT = 0.1, 0.35, 0.85
# input moves after the running cycles
LEAD = 20.0
DATA_AFTER = 20.0
# an idle run takes steps of at least its span over this count
IDLE_STEPS = 200

# chain of running segments and of idle times; a history ends at one of their totals
COUNTS = (1, 8, 64, 256, 1024)
# a longer history runs in segments of this many cycles, an even count, so that toggling data still alternates
# where two segments meet; a 1024-cycle run in one piece passed ngspice's 600 s limit on a loaded machine
SEGMENT = 128
IDLES = (HOLD, 1e3, 1e4, 1e5, 1e6, 1e7, 1e8)
MODES = ("held", "toggling")
INITIALS = ("zero", "vdd")


class ReleasedHistoryError(SimulationError):
    pass


@dataclass(frozen=True)
class History:
    cycles: int = CYCLES
    data: str = "held"
    idle: float = HOLD
    initial: str = "zero"
    # the asynchronous pins that the check starts with asserted are held asserted through the running cycles
    asserted: bool = False

    def __post_init__(self):
        if self.cycles not in COUNTS or self.data not in MODES or self.idle not in IDLES or self.initial not in INITIALS:
            raise SimulationError(f"history of {self.cycles} cycles with data {self.data}, {self.idle:g} ps idle and nodes from "
                                  f"{self.initial} is not one of {COUNTS} cycles, {MODES}, {IDLES} ps and {INITIALS}")
        if self.asserted is not True and self.asserted is not False:
            raise SimulationError(f"history asserted flag {self.asserted!r} is not true or false")
        if self.asserted and self.data != "held":
            raise SimulationError(f"a history with its pins asserted holds its data, not {self.data}")

    @property
    def name(self):
        idle = "" if self.idle == HOLD else f"_idle{self.idle:g}"
        initial = "" if self.initial == "zero" else f"_from{self.initial}"
        asserted = "_asserted" if self.asserted else ""
        return f"cycles{self.cycles}_{self.data}{asserted}{idle}{initial}"


ACTIVE = History()
# the reset sequence: the clock runs with the check's asynchronous pins asserted, then they are released
RESET = History(asserted=True)


def data_levels(stored, mode, count):
    # toggling data alternates every cycle and the segment's last cycle stores the value
    if mode == "held":
        return [stored] * count
    return [stored if (count - 1 - k) % 2 == 0 else 1 - stored for k in range(count)]


def running_deck(setting, stored, mode, count, nodes, initial, context, asserted=()):
    cell = setting.cell
    idle = setting.idle()
    held = held_pins(cell, asserted, context)
    levels = data_levels(stored, mode, count)
    clock = Signal(idle)
    data = Signal(stored if nodes is not None else levels[0])
    level = data.initial
    for k, wanted in enumerate(levels):
        if wanted != level:
            data.edges.append(Edge(k * PERIOD + DATA_AT * PERIOD, bool(wanted), EDGE))
            level = wanted
        clock.edges.append(Edge(k * PERIOD + ACTIVE_AT * PERIOD, idle == 0, EDGE))
        clock.edges.append(Edge(k * PERIOD + INACTIVE_AT * PERIOD, idle == 1, EDGE))

    # the first segment starts from uic, with every node at 0 V or at VDD
    state, uic = nodes, False
    if nodes is None:
        uic = True
        state = {} if initial == "zero" else {node: setting.vdd for node in setting_nodes(setting)}
    signals = {cell.clock: clock, cell.data: data}
    signals.update(held)
    title = f"{cell.name} {count} cycles storing {stored} with {cell.data} {mode}" if not asserted else \
        f"{cell.name} {count} cycles with {cell.data} at {stored}" + "".join(f" and {pin} at {level}" for pin, level in asserted)
    return Deck(title=title, cell=cell.name, ports=cell.ports, signals=signals, loads={}, stop=count * PERIOD, measures=[],
                context=context, state=state, max_step=STEP, uic=uic)


def held_pins(cell, asserted, context):
    # a pin held through the cycles must sit at its active level, or the history would be the active start's
    held = {}
    names = {entry["pin"]: entry for entry in cell.asynchronous}
    for pin, level in asserted:
        if pin not in names or pin in held or level != names[pin]["active"]:
            raise ReleasedHistoryError(f"{cell.name}: a history with its pins asserted cannot hold {pin} at {level} through the "
                                       f"cycles, because only an asynchronous pin at its active level is held: {describe(context)}")
        held[pin] = Signal(level)
    return held


def split_side(cell, side):
    # the first move of each pin to its active level is held through the cycles instead; the moves after it,
    # such as the release before a recovery reference, are made once the cycles have ended
    active = {entry["pin"]: entry["active"] for entry in cell.asynchronous}
    asserted, rest, moved = [], [], set()
    for pin, level in side:
        if pin not in moved and active.get(pin) == level and not rest:
            asserted.append((pin, level))
        else:
            rest.append((pin, level))
        moved.add(pin)
    return tuple(asserted), tuple(rest)


def finish_deck(setting, nodes, stored, data_level, clock_level, hold, context, side=(), asserted=()):
    # the last cycle stored the value; the clock moves to its starting level, then the data, then each
    # asynchronous pin of the side in turn
    cell = setting.cell
    idle = setting.idle()
    clock = Signal(idle)
    data = Signal(stored)
    moment = LEAD
    if clock_level != idle:
        clock.edges.append(Edge(moment, clock_level == 1, EDGE))
        moment += DATA_AFTER
    if data_level != stored:
        data.edges.append(Edge(moment, bool(data_level), EDGE))
        moment += DATA_AFTER
    signals = {cell.clock: clock, cell.data: data}
    signals.update(held_pins(cell, asserted, context))
    for time, pin, level in side_moves(cell, side, moment, DATA_AFTER, asserted):
        signals.setdefault(pin, Signal(cell.released[pin])).edges.append(Edge(time, bool(level), EDGE))
    last = max(signal.last_edge_end() for signal in signals.values())
    after = f"cycles with {' and '.join(f'{pin} at {level}' for pin, level in asserted)}" if asserted else f"storing {stored}"
    return Deck(title=f"{cell.name} inputs to their starting levels after {after}" + side_title(side), cell=cell.name,
                ports=cell.ports, signals=signals, loads={}, stop=last + hold, measures=[], context=context, state=nodes,
                max_step=STEP)


def idle_deck(setting, nodes, data_level, clock_level, span, context, side=()):
    cell = setting.cell
    signals = {cell.clock: Signal(clock_level), cell.data: Signal(data_level)}
    signals.update({pin: Signal(level) for pin, level in side_levels(cell, side).items() if pin in dict(side)})
    return Deck(title=f"{cell.name} idle for {span:g} ps", cell=cell.name, ports=cell.ports, signals=signals, loads={}, stop=span,
                measures=[], context=context, state=nodes, max_step=max(STEP, span / IDLE_STEPS))


def side_moves(cell, side, first, spacing, asserted=()):
    # asynchronous pins move one after another once the clock and data are at their levels
    levels = dict(cell.released)
    levels.update(dict(asserted))
    moves = []
    for number, (pin, level) in enumerate(side):
        if pin not in levels or levels[pin] == level:
            raise SimulationError(f"{cell.name}: side move {pin} to {level} is not a change of an asynchronous pin")
        levels[pin] = level
        moves.append((first + number * spacing, pin, level))
    return moves


def side_levels(cell, side):
    levels = dict(cell.released)
    levels.update(dict(side))
    return levels


def side_title(side):
    return "".join(f", then {pin} to {level}" for pin, level in side)


_NODES = {}


def setting_nodes(setting):
    cell = setting.cell
    if cell.name not in _NODES:
        _NODES[cell.name] = kit.cell_nodes(cell.name) | {output.lower() for output in cell.outputs}
    return _NODES[cell.name]


def read_state(path, setting, where, fingerprint=None):
    try:
        data = json.loads(path.read_text())
        nodes = data["nodes"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SimulationError(f"stored state {path} cannot be read ({error}): {where}") from None
    if not isinstance(nodes, dict):
        raise SimulationError(f"stored state {path} holds no node mapping: {where}")
    # a state made by another deck (a changed period, step, model card or earlier state) is never reused
    if fingerprint is not None and data.get("deck") != fingerprint:
        raise SimulationError(f"stored state {path} was made by another deck than this run's; remove the folder: {where}")
    check_nodes(nodes, setting_nodes(setting), f"{path.name} ({where})")
    return nodes


def write_state(path, nodes, cpu, stop, fingerprint):
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(f"{path.name}.{os.getpid()}.part")
    part.write_text(json.dumps({"nodes": nodes, "cpu_s": cpu, "stop_ps": stop, "deck": fingerprint}, indent=0, sort_keys=True))
    os.replace(part, path)


def stored_or_run(runner, setting, name, make, context):
    # a state already in the folder is read back, else it is run and kept; two workers that make the same state
    # write the same file
    path = runner.history_folder / f"{name}.json"
    where = f"{describe(context)}, run folder {runner.folder}"
    deck = make()
    label = f"history_{name}"
    fingerprint = hashlib.sha256(runner.render(deck, label, STATE_KEEP).read_bytes()).hexdigest()
    if path.exists():
        return read_state(path, setting, where, fingerprint)
    cpu = runner.cpu
    voltages, where = runner.snapshot(deck, label)
    nodes = cell_voltages(voltages, setting.cell.outputs)
    check_nodes(nodes, setting_nodes(setting), f"{name} ({where})")
    write_state(path, nodes, runner.cpu - cpu, deck.stop, fingerprint)
    return nodes


def segment_ends(mode, cycles):
    # held data chains through every shorter count, so that the study branches off it; toggling data runs from
    # uic for each count, because segments of odd length would meet with the data repeated
    ends = set(range(SEGMENT, cycles + 1, SEGMENT)) | {cycles}
    if mode == "held":
        ends |= {count for count in COUNTS if count < cycles}
    return sorted(ends)


def running_state(runner, setting, stored, mode, cycles, initial, context, asserted=()):
    nodes, done = None, 0
    held = "".join(f"_{pin}{level}" for pin, level in asserted)
    for count in segment_ends(mode, cycles):
        name = f"running_{mode}_{initial}_{count}_{stored}{held}"
        segment = count - done
        nodes = stored_or_run(runner, setting, name, lambda nodes=nodes, segment=segment:
                              running_deck(setting, stored, mode, segment, nodes, initial, context, asserted), context)
        done = count
    return nodes


def history_state(runner, setting, history, stored, data_level, clock_level, context, side=()):
    side = tuple(side)
    context = dict(context, history=history.name)
    asserted, rest = split_side(setting.cell, side) if history.asserted else ((), side)
    if history.asserted and not asserted:
        raise ReleasedHistoryError(f"{setting.cell.name}: history {history.name} needs a check that starts with an asynchronous "
                                   f"pin asserted, and this one moves {side_title(side)[2:] or 'no pin'}: {describe(context)}")
    # with a pin asserted the stored value is forced, so the data runs at the level that the probe uses
    running = data_level if asserted else stored
    nodes = running_state(runner, setting, running, history.data, history.cycles, history.initial, context, asserted)
    base = f"{history.data}_{history.initial}_{history.cycles}_{stored}{data_level}{clock_level}"
    base += "".join(f"_held{pin}{level}" for pin, level in asserted) + "".join(f"_{pin}{level}" for pin, level in rest)
    nodes = stored_or_run(runner, setting, f"finish_{base}",
                          lambda: finish_deck(setting, nodes, running, data_level, clock_level, HOLD, context, rest, asserted),
                          context)
    done = HOLD
    for idle in IDLES[1:]:
        if idle > history.idle:
            break
        nodes = stored_or_run(runner, setting, f"idle_{base}_{idle:g}",
                              lambda nodes=nodes, span=idle - done: idle_deck(setting, nodes, data_level, clock_level, span, context,
                                                                              side), context)
        done = idle
    return nodes


def state_cost(folder):
    # CPU seconds and count of the history runs kept in a folder and its subfolders, where a clock gate keeps the
    # states of each enable's view
    total, count = 0.0, 0
    for path in sorted(folder.rglob("*.json")):
        value = json.loads(path.read_text()).get("cpu_s")
        if isinstance(value, (int, float)) and math.isfinite(value):
            total += value
            count += 1
    return total, count
