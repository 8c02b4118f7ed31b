from dataclasses import dataclass

from ..simulation import RAMP_SPAN, Deck, Edge, Signal, SimulationError
from .flop import (FAST, LEAD, RAIL_BAND, SETTLED, WINDOW_RETRIES, capture_measures, check_level, judged_edge, judged_probe,
                   level_measure, output_measures, settled, start_state, window_error)


# function check

def function_events(cell):
    # every pin asserted alone, both together, and each released last, from each stored value
    first, second = cell.asynchronous
    return [(first["pin"], first["active"]), (second["pin"], second["active"]), (first["pin"], 1 - first["active"]),
            (second["pin"], 1 - second["active"]), (second["pin"], second["active"]), (first["pin"], first["active"]),
            (second["pin"], 1 - second["active"]), (first["pin"], 1 - first["active"])]


def expected_function(cell, stored):
    levels = dict(cell.released)
    expected = []
    for pin, level in function_events(cell):
        levels[pin] = level
        stored = cell.forced(levels, stored)
        expected.append(stored)
    return expected


def function_deck(setting, stored, phase, context, held):
    cell = setting.cell
    output = next(iter(cell.outputs))
    signals = {pin: Signal(level) for pin, level in cell.released.items()}
    measures = [level_measure("before", output, LEAD - 1)]
    time = LEAD
    for number, (pin, level) in enumerate(function_events(cell)):
        signals[pin].edges.append(Edge(time + FAST / RAMP_SPAN / 2, bool(level), FAST))
        time += phase
        measures.append(level_measure(f"event{number}", output, time - 1))
    signals.update({cell.clock: Signal(setting.idle()), cell.data: Signal(stored)})
    return Deck(title=f"{cell.name} asynchronous pins from {stored} stored", cell=cell.name, ports=cell.ports, signals=signals,
                loads={output: 0.0}, stop=time, measures=measures, context=context, state=held)


def check_function(runner, setting, context):
    # the stored value that each pin forces, and the one with both asserted, as the description writes them
    cell = setting.cell
    output = next(iter(cell.outputs))
    phase = 2 * setting.settle(FAST, 0.0)
    for stored in (0, 1):
        where = dict(context, stored=stored)
        held = start_state(runner, setting, stored, stored, where)
        values = runner.run(function_deck(setting, stored, phase, where, held), f"function_{stored}")
        check_level(values, "before", cell.output_level(output, stored), setting, where, runner.folder)
        for number, (value, (pin, level)) in enumerate(zip(expected_function(cell, stored), function_events(cell))):
            expected = cell.output_level(output, value)
            if not settled(values, f"event{number}", expected, setting, RAIL_BAND):
                raise SimulationError(
                    f"{cell.name} does not act as its description says: after {pin} moved to {level} (event {number + 1}) "
                    f"{output} is at {values[f'event{number}']:.3f} V, expected {expected * setting.vdd:.2f} V: "
                    + ", ".join(f"{key} {item}" for key, item in where.items()) + f", run folder {runner.folder}")


# side states

@dataclass(frozen=True)
class Side:
    clock: int
    data: int
    # the other asynchronous pin, asserted before the timed edge
    held: tuple = ()

    @property
    def name(self):
        return f"CLK{self.clock}_D{self.data}" + "".join(f"_{pin}{level}" for pin, level in self.held)


SIDES = tuple(Side(clock, data) for clock in (0, 1) for data in (0, 1))


def other_pin(cell, pin):
    return next(entry for entry in cell.asynchronous if entry["pin"] != pin)


def arc_sides(cell, arc):
    # an asserting edge also moves the output with the other pin already asserted when both together store
    # another value, as SETN does with RESETN low; a releasing edge needs the other pin asserted anyway
    sides = list(SIDES)
    other = other_pin(cell, arc["related"])
    if arc["edge"] == "assert" and cell.both != other["forces"]:
        held = ((other["pin"], other["active"]),)
        sides += [Side(side.clock, side.data, held) for side in SIDES]
    return tuple(sides)


def arc_start(cell, arc, side=SIDES[0]):
    # stored value and side moves before the timed edge of an asynchronous arc
    entry = cell.asynchronous_pin(arc["related"])
    if arc["edge"] == "assert":
        if side.held:
            return other_pin(cell, arc["related"])["forces"], side.held
        return 1 - entry["forces"], ()
    other = other_pin(cell, arc["related"])
    return cell.both, ((entry["pin"], entry["active"]), (other["pin"], other["active"]))


def arc_after(cell, arc, side=SIDES[0]):
    # the stored value once the timed edge of an asynchronous arc has passed
    entry = cell.asynchronous_pin(arc["related"])
    stored, moves = arc_start(cell, arc, side)
    levels = dict(cell.released)
    levels.update(dict(moves))
    levels[entry["pin"]] = entry["active"] if arc["edge"] == "assert" else 1 - entry["active"]
    return cell.forced(levels, stored)


# asynchronous delays

def asynchronous_edge_deck(setting, arc, slew, load, side, context, held, scale=1):
    cell = setting.cell
    output = arc["output"]
    entry = cell.asynchronous_pin(arc["related"])
    stored, moves = arc_start(cell, arc, side)
    levels = dict(cell.released)
    levels.update(dict(moves))
    before = cell.forced(levels, stored)
    rising = arc["edge"] == "release"
    if not rising:
        levels[entry["pin"]] = entry["active"]
    else:
        levels[entry["pin"]] = 1 - entry["active"]
    after = cell.forced(levels, before)
    if after == before:
        raise SimulationError(f"{cell.name}: the {arc['edge']} of {arc['related']} moves no output: {context}")

    edge = LEAD + slew / RAMP_SPAN / 2
    pin_level = levels[entry["pin"]]
    signals = {pin: Signal(level) for pin, level in cell.released.items()}
    signals.update({pin: Signal(level) for pin, level in moves})
    signals[entry["pin"]] = Signal(1 - pin_level, [Edge(edge, bool(pin_level), slew)])
    signals.update({cell.clock: Signal(side.clock), cell.data: Signal(side.data)})
    stop = edge + setting.settle(slew, load) * scale
    level = cell.output_level(output, after)
    pre = LEAD - 1
    measures = [level_measure("before", output, pre)] + output_measures(setting, edge, output, level == 1, pre, "")
    deck = Deck(title=f"{cell.name} {arc['related']} {arc['edge']} to {output} with {side.name}", cell=cell.name,
                ports=cell.ports, signals=signals, loads={output: load}, stop=stop, measures=measures, context=context,
                state=held, transition=True)
    return deck, level


def measure_asynchronous_delay(runner, setting, arc, slew, load, side, context, start=SETTLED):
    # the window doubles, at most twice, when the output has not settled or its edge fell outside the run
    cell = setting.cell
    context = dict(context, side=side.name)
    stored, moves = arc_start(cell, arc, side)
    held = start_state(runner, setting, stored, side.data, context, side.clock != setting.idle(), start, moves)
    for attempt in range(WINDOW_RETRIES + 1):
        deck, level = asynchronous_edge_deck(setting, arc, slew, load, side, context, held, 2 ** attempt)
        result, values = judged_edge(runner, setting, deck, level, f"{arc['related']}_{arc['edge']}", context)
        if result is not None:
            return result
    raise window_error(values, 2 ** attempt, context, runner.folder)


# recovery and removal

@dataclass
class RecoveryCase:
    kind: str
    pin: str
    constrained_slew: float
    related_slew: float
    load: float


def recovery_start(cell, case, released=False):
    # the pin asserted over a stored value that it forces, with D at the other value; the reference also
    # releases it before the probe
    entry = cell.asynchronous_pin(case.pin)
    moves = [(entry["pin"], entry["active"])]
    if released:
        moves.append((entry["pin"], 1 - entry["active"]))
    return entry["forces"], 1 - entry["forces"], tuple(moves)


def recovery_deck(setting, case, offset, reference_delay, context, held):
    # an offset of None is the reference, a lone clock edge long after the release
    cell = setting.cell
    output = next(iter(cell.outputs))
    entry = cell.asynchronous_pin(case.pin)
    forced = entry["forces"]
    pin_ramp, clock_ramp = case.constrained_slew / RAMP_SPAN, case.related_slew / RAMP_SPAN
    released = 1 - entry["active"]
    signals = {pin: Signal(level) for pin, level in cell.released.items()}

    if offset is None:
        clock_edge = LEAD + clock_ramp / 2
    elif case.kind == "recovery":
        clock_edge = LEAD + max(clock_ramp / 2, offset + pin_ramp / 2)
        signals[case.pin] = Signal(entry["active"], [Edge(clock_edge - offset, bool(released), case.constrained_slew)])
    else:
        clock_edge = LEAD + max(clock_ramp / 2, pin_ramp / 2 - offset)
        signals[case.pin] = Signal(entry["active"], [Edge(clock_edge + offset, bool(released), case.constrained_slew)])
    clock = Signal(setting.idle(), [Edge(clock_edge, setting.idle() == 0, case.related_slew)])
    signals.update({cell.clock: clock, cell.data: Signal(1 - forced)})

    later = max(signal.last_edge_end() for signal in signals.values())
    observe = later + 4 * reference_delay
    stop = observe + max(reference_delay, 20.0)
    pre = min(edge.start for signal in signals.values() for edge in signal.edges) - 1
    before = cell.output_level(output, forced)
    if case.kind == "recovery" or offset is None:
        expected = cell.output_level(output, 1 - forced)
        measures = capture_measures(setting, output, clock_edge, expected, pre, observe, stop)
    else:
        # no change: the forced value stands through the clock edge, from before the first edge to the end
        expected = before
        measures = capture_measures(setting, output, None, expected, pre, pre, stop)
    label = "reference" if offset is None else case.kind
    deck = Deck(title=f"{cell.name} {label} probe of {case.pin}", cell=cell.name, ports=cell.ports, signals=signals,
                loads={output: case.load}, stop=stop, measures=measures, context=context, state=held)
    return deck, expected, before


def probe_recovery(runner, setting, case, offset, reference_delay, context, start=SETTLED):
    context = dict(context, offset="reference" if offset is None else f"{offset:.4f} ps")
    stored, data, moves = recovery_start(setting.cell, case, released=offset is None)
    held = start_state(runner, setting, stored, data, context, start=start, side=moves)
    deck, expected, before = recovery_deck(setting, case, offset, reference_delay, context, held)
    captured, delay = judged_probe(runner, setting, deck, case.kind, expected, before, context)
    return captured, (delay if case.kind == "recovery" or offset is None else None)


# pulse widths of an asynchronous pin

@dataclass
class AsynchronousPulseCase:
    pin: str
    side: Side
    slew: float
    load: float


def asynchronous_pulse_deck(setting, case, width, reference_delay, context, held):
    # a width of None is the reference, a lone asserting edge
    cell = setting.cell
    output = next(iter(cell.outputs))
    entry = cell.asynchronous_pin(case.pin)
    first = LEAD + case.slew / RAMP_SPAN / 2
    edges = [Edge(first, bool(entry["active"]), case.slew)]
    if width is not None:
        edges.append(Edge(first + width, not entry["active"], case.slew))
    signals = {pin: Signal(level) for pin, level in cell.released.items()}
    signals[case.pin] = Signal(1 - entry["active"], edges)
    signals.update({cell.clock: Signal(case.side.clock), cell.data: Signal(case.side.data)})

    observe = signals[case.pin].last_edge_end() + 4 * reference_delay
    stop = observe + max(reference_delay, 20.0)
    expected = cell.output_level(output, entry["forces"])
    before = cell.output_level(output, 1 - entry["forces"])
    measures = capture_measures(setting, output, first, expected, LEAD - 1, observe, stop)
    deck = Deck(title=f"{cell.name} pulse of {case.pin} with {case.side.name}", cell=cell.name, ports=cell.ports,
                signals=signals, loads={output: case.load}, stop=stop, measures=measures, context=context, state=held)
    return deck, expected, before


def probe_asynchronous_pulse(runner, setting, case, width, reference_delay, context, start=SETTLED):
    cell = setting.cell
    context = dict(context, width="reference" if width is None else f"{width:.4f} ps", side=case.side.name)
    stored = 1 - cell.asynchronous_pin(case.pin)["forces"]
    held = start_state(runner, setting, stored, case.side.data, context, case.side.clock != setting.idle(), start)
    deck, expected, before = asynchronous_pulse_deck(setting, case, width, reference_delay, context, held)
    return judged_probe(runner, setting, deck, "pulse", expected, before, context)
