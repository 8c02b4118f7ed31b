from dataclasses import dataclass

from .. import cells
from ..simulation import RAMP_SPAN, Deck, Edge, Signal, SimulationError
from .flop import (FAST, LEAD, RAIL_BAND, SETTLED, WINDOW_RETRIES, check_level, judged_edge, level_measure, output_measures,
                   settled, start_state, window_error)

# a clock gate's function is checked by one run through these moves from a cleared latch, the output read at
# the end of each: every level of the two enables with the clock low, each enable rising and falling while it is
# high, and the latch opening on both enables high from 0, so that flipping any statetable row changes the
# expected outputs
FUNCTION_STEPS = (("ENA", 1), ("CLK", 1), ("ENA", 0), ("CLK", 0), ("CLK", 1), ("SE", 1), ("CLK", 0), ("CLK", 1),
                  ("ENA", 1), ("SE", 0), ("CLK", 0), ("SE", 1), ("CLK", 1), ("CLK", 0), ("ENA", 0), ("SE", 0),
                  ("CLK", 1), ("ENA", 1), ("SE", 1), ("CLK", 0), ("CLK", 1), ("CLK", 0))
# the gated clock is high for at least this long before the clock falls in a constraint or pulse probe
HIGH_MARGIN = 20.0
# and the clock is high for at least half the histories' period, so that a latch that resolves late still shows
# its pulse inside the run: at tt, 5/5 ps, a setup probe of a falling ENA at 32.97 ps gave a full pulse 86.7 ps
# after the clock with a 300 ps high phase and a peak of 0.089 VDD with an 80 ps one
HIGH_TIME = 155.0


@dataclass(frozen=True)
class Side:
    # the enable that a view drives, its level at the clock edge, the other enable's level, and the GCLK edges
    # that the state times; a state with both enables low times only the fall, after they fell while the clock was
    # high and the latch kept 1
    pin: str
    level: int
    other: int
    edges: tuple

    def levels(self, cell):
        other = next(name for name in cell.enables if name != self.pin)
        return {self.pin: self.level, other: self.other}

    def name(self, cell):
        return "_".join(f"{pin}{level}" for pin, level in sorted(self.levels(cell).items(), key=lambda item: cell.enables.index(item[0])))


def sides(cell):
    first, second = cell.enables
    return [Side(first, 1, 0, ("rise", "fall")), Side(second, 1, 0, ("rise", "fall")), Side(first, 1, 1, ("rise", "fall")),
            Side(first, 0, 0, ("fall",))]


def arc_sides(cell, arc, edge):
    # the states in which the arc moves the output at this edge and that its when allows
    when = arc.get("when")
    found = []
    for side in sides(cell):
        if edge not in side.edges:
            continue
        if when is not None and not holds(when, side.levels(cell)):
            continue
        found.append(side)
    return found


def holds(when, levels):
    # a when is a conjunction of pins and their negations
    for term in when.split("&"):
        term = term.strip()
        pin = term.lstrip("!")
        if pin not in levels:
            raise cells.CellError(f"when {when!r} names {pin}, which is not an enable")
        if levels[pin] != (0 if term.startswith("!") else 1):
            return False
    return True


def arc_edges(arc):
    return ("rise", "fall") if arc["timing_type"] == "combinational" else ("fall",)


# function

def expected_outputs(cell):
    # the statetable of the description, stepped through the moves, and the output as the clock ANDed with it
    rows = cells.statetable_rows(cell.liberty["statetable"], cell.name)
    levels = {cell.clock: 0, **{pin: 0 for pin in cell.enables}}
    stored = 0
    expected = []
    for pin, level in FUNCTION_STEPS:
        levels[pin] = level
        stored = cells.next_state(rows, (levels[cell.clock], *(levels[name] for name in cell.enables)), stored, cell.name)
        expected.append(cell.output_level(next(iter(cell.outputs)), stored, levels[cell.clock]))
    return expected


def function_deck(setting, phase, context, held):
    cell = setting.cell
    output = next(iter(cell.outputs))
    names = {"CLK": cell.clock, "ENA": cell.enables[0], "SE": cell.enables[1]}
    signals = {pin: Signal(0) for pin in names.values()}
    measures = [level_measure("before", output, LEAD - 1)]
    time = LEAD
    for number, (pin, level) in enumerate(FUNCTION_STEPS):
        signals[names[pin]].edges.append(Edge(time + FAST / RAMP_SPAN / 2, bool(level), FAST))
        time += phase
        measures.append(level_measure(f"step{number}", output, time - 1))
    return Deck(title=f"{cell.name} function from a cleared latch", cell=cell.name, ports=cell.ports, signals=signals,
                loads={output: 0.0}, stop=time, measures=measures, context=context, state=held)


def check_function(runner, setting, context):
    cell = setting.cell
    output = next(iter(cell.outputs))
    phase = 2 * setting.settle(FAST, 0.0)
    held = start_state(runner, setting, 0, 0, context)
    values = runner.run(function_deck(setting, phase, context, held), "function")
    check_level(values, "before", 0, setting, context, runner.folder)
    for number, (expected, (pin, level)) in enumerate(zip(expected_outputs(cell), FUNCTION_STEPS)):
        if not settled(values, f"step{number}", expected, setting, RAIL_BAND):
            raise SimulationError(
                f"{cell.name} does not follow its statetable: after move {number + 1} ({pin} to {level}) {output} is at "
                f"{values[f'step{number}']:.3f} V, expected {expected * setting.vdd:.2f} V: "
                + ", ".join(f"{key} {item}" for key, item in context.items()) + f", run folder {runner.folder}")


# delays

def edge_deck(setting, side, slew, load, rising, context, held, scale=1):
    # the clock moves once, from low with the latch holding 1 or from high
    cell = setting.cell
    output = next(iter(cell.outputs))
    edge = LEAD + slew / RAMP_SPAN / 2
    clock = Signal(0 if rising else 1, [Edge(edge, rising, slew)])
    stop = edge + setting.settle(slew, load) * scale
    pre = LEAD - 1
    measures = [level_measure("before", output, pre)] + output_measures(setting, edge, output, rising, pre, "")
    deck = Deck(title=f"{cell.name} {cell.clock} to {output} {'rise' if rising else 'fall'} with {side.name(cell)}",
                cell=cell.name, ports=cell.ports, signals={cell.clock: clock, cell.data: Signal(side.level)},
                loads={output: load}, stop=stop, measures=measures, context=context, state=held, transition=True)
    return deck, int(rising)


def measure_delay(runner, setting, side, slew, load, context, start=SETTLED):
    # each edge of the side state, the window doubled at most twice when the output has not settled
    cell = setting.cell
    if setting.cell.data != side.pin or setting.cell.held != {pin: level for pin, level in side.levels(cell).items() if pin != side.pin}:
        raise SimulationError(f"{cell.name}: the view driving {cell.data} with {cell.held} does not give side state {side.name(cell)}")
    context = dict(context, side=side.name(cell))
    values = {}
    for way in side.edges:
        rising = way == "rise"
        held = start_state(runner, setting, 1, side.level, context, clock_active=not rising, start=start)
        for attempt in range(WINDOW_RETRIES + 1):
            deck, level = edge_deck(setting, side, slew, load, rising, context, held, 2 ** attempt)
            result, found = judged_edge(runner, setting, deck, level, f"gate_{way}_{side.name(cell)}", context)
            if result is not None:
                break
        else:
            raise window_error(found, 2 ** attempt, context, runner.folder)
        values[f"cell_{way}"] = result["delay"]
        values[f"{way}_transition"] = result["transition"]
    return values


# enable checks

@dataclass
class GateCase:
    kind: str
    rising: bool
    constrained_slew: float
    related_slew: float
    load: float

    @property
    def pulse(self):
        # a rising enable set up in time and a falling one held long enough give a full GCLK pulse; the other two
        # give none
        return (self.kind == "setup") == self.rising

    @property
    def initial(self):
        return 0 if self.rising else 1


def constraint_deck(setting, case, offset, reference_delay, context, held, pulse=None):
    # an offset of None holds the enable at its new level from the operating point: the settled reference of a
    # rising enable's setup; pulse, when given, judges the probe against that output instead of the case's
    cell = setting.cell
    output = next(iter(cell.outputs))
    data_ramp, clock_ramp = case.constrained_slew / RAMP_SPAN, case.related_slew / RAMP_SPAN
    final = int(case.rising)
    if offset is None:
        data = Signal(final)
        edge = LEAD + clock_ramp / 2
    elif case.kind == "setup":
        edge = LEAD + max(clock_ramp / 2, offset + data_ramp / 2)
        data = Signal(case.initial, [Edge(edge - offset, case.rising, case.constrained_slew)])
    else:
        edge = LEAD + max(clock_ramp / 2, data_ramp / 2 - offset)
        data = Signal(case.initial, [Edge(edge + offset, case.rising, case.constrained_slew)])
    if pulse is None:
        pulse = offset is None or case.pulse
    return gated_deck(setting, f"{case.kind} probe of {cell.data}", {cell.data: data}, [(edge, True)], case.related_slew,
                      case.load, pulse, reference_delay, context, held)


def gated_deck(setting, title, signals, clock_edges, slew, load, pulse, reference_delay, context, held, timed=None):
    # the clock's edges as given, then its fall once the gated clock has had 4 reference delays after the later
    # input edge and the margin; a full pulse is high from then until the fall and low again 4 reference delays
    # after it, and no change is low throughout
    cell = setting.cell
    output = next(iter(cell.outputs))
    ramp = slew / RAMP_SPAN
    initial = 0 if clock_edges[0][1] else 1
    clock = Signal(initial, [Edge(time, rising, slew) for time, rising in clock_edges])
    signals = dict(signals, **{cell.clock: clock})
    later = max(signal.last_edge_end() for signal in signals.values())
    observe = later + 4 * reference_delay
    closing = max(observe + max(reference_delay, HIGH_MARGIN) + ramp / 2, clock_edges[0][0] + HIGH_TIME + ramp)
    clock.edges.append(Edge(closing, False, slew))
    after = closing + ramp / 2 + 4 * reference_delay
    stop = after + max(reference_delay, HIGH_MARGIN)
    pre = min(edge.start for signal in signals.values() for edge in signal.edges) - 1
    measures = [level_measure("before", output, pre)]
    if pulse:
        timed = clock_edges[0][0] if timed is None else timed
        measures += [level_measure("observed", output, observe),
                     f".meas tran highest max v({output}) from={observe:.4f}p to={closing - ramp / 2:.4f}p",
                     f".meas tran lowest min v({output}) from={observe:.4f}p to={closing - ramp / 2:.4f}p",
                     f".meas tran after_highest max v({output}) from={after:.4f}p to={stop:.4f}p",
                     f".meas tran after_lowest min v({output}) from={after:.4f}p to={stop:.4f}p",
                     output_measures(setting, timed, output, True, pre, "")[0]]
    else:
        measures += [f".meas tran highest max v({output}) from={pre:.4f}p to={stop:.4f}p",
                     f".meas tran lowest min v({output}) from={pre:.4f}p to={stop:.4f}p"]
    return Deck(title=f"{cell.name} {title}", cell=cell.name, ports=cell.ports, signals=signals, loads={output: load}, stop=stop,
                measures=measures, context=context, state=held)


def judged(runner, setting, deck, label, pulse, before, context):
    # a full pulse: within the band of the high rail from the observe time to the clock's fall and of the low rail
    # after it; no change: within the band of the low rail from before the first edge to the end of the run
    values = runner.run(deck, label, optional=("delay",))
    check_level(values, "before", before, setting, context, runner.folder)
    return judge(values, setting, pulse)


def judge(values, setting, pulse):
    band = RAIL_BAND * setting.vdd
    if not pulse:
        return all(abs(values[name]) <= band for name in ("highest", "lowest")), None
    high = all(abs(values[name] - setting.vdd) <= band for name in ("observed", "highest", "lowest"))
    low = all(abs(values[name]) <= band for name in ("after_highest", "after_lowest"))
    delay = values["delay"] * 1e12 if "delay" in values else None
    return high and low, delay


def probe_constraint(runner, setting, case, offset, reference_delay, context, start=SETTLED, pulse=None):
    context = dict(context, offset="reference" if offset is None else f"{offset:.4f} ps")
    level = int(case.rising) if offset is None else case.initial
    held = start_state(runner, setting, level, level, context, start=start)
    if pulse is None:
        pulse = offset is None or case.pulse
    deck = constraint_deck(setting, case, offset, reference_delay, context, held, pulse)
    return judged(runner, setting, deck, "gate_constraint", pulse, 0, context)


# pulse widths

@dataclass
class GatePulseCase:
    high: bool
    slew: float
    load: float
    # with both enables low the latch still holds 1 from the high phase, and a low pulse must load 0
    enabled: bool = True


def pulse_deck(setting, case, width, reference_delay, context, held):
    # a width of None is the settled reference, a lone rising clock edge with the gate enabled; a high pulse
    # must take GCLK to the high rail and back; a low pulse starts with the latch at 0 and ENA risen while the
    # clock was high, so it must load the latch for GCLK to rise with the clock; each is timed by its rising edge
    cell = setting.cell
    output = next(iter(cell.outputs))
    ramp = case.slew / RAMP_SPAN
    first = LEAD + ramp / 2
    data = {cell.data: Signal(int(case.enabled))}
    if width is None:
        return gated_deck(setting, "pulse reference", data, [(first, True)], case.slew, case.load, True, reference_delay,
                          context, held)
    if case.high:
        edges = [(first, True), (first + width, False)]
        timed, initial, final = first, 0, 0
    else:
        edges = [(first, False), (first + width, True)]
        timed, initial, final = first + width, 1, 1
    clock = Signal(initial, [Edge(time, rising, case.slew) for time, rising in edges])
    observe = clock.last_edge_end() + 4 * reference_delay
    stop = observe + max(reference_delay, HIGH_MARGIN)
    pre = LEAD - 1
    if not case.enabled:
        # no change over the next high phase: GCLK within the band of the low rail from the rising edge's start
        quiet = timed - case.slew / RAMP_SPAN / 2
        stop = max(stop, timed + HIGH_TIME)
        measures = [level_measure("before", output, pre),
                    f".meas tran highest max v({output}) from={quiet:.4f}p to={stop:.4f}p",
                    f".meas tran lowest min v({output}) from={quiet:.4f}p to={stop:.4f}p"]
        deck = Deck(title=f"{cell.name} low pulse of {cell.clock} with the enables low", cell=cell.name, ports=cell.ports,
                    signals=dict(data, **{cell.clock: clock}), loads={output: case.load}, stop=stop, measures=measures,
                    context=context, state=held)
        return deck, 0
    measures = [level_measure("before", output, pre),
                f".meas tran peak max v({output}) from={pre:.4f}p to={stop:.4f}p",
                level_measure("observed", output, observe),
                f".meas tran highest max v({output}) from={observe:.4f}p to={stop:.4f}p",
                f".meas tran lowest min v({output}) from={observe:.4f}p to={stop:.4f}p",
                output_measures(setting, timed, output, True, pre, "")[0]]
    level = "high" if case.high else "low"
    deck = Deck(title=f"{cell.name} {level} pulse of {cell.clock} with {cell.data} high", cell=cell.name, ports=cell.ports,
                signals=dict(data, **{cell.clock: clock}), loads={output: case.load}, stop=stop, measures=measures,
                context=context, state=held)
    return deck, final


def judge_pulse(values, setting, high):
    # a high pulse takes the gated clock within the band of the high rail and back within the band of the low
    # one; a low pulse leaves it within the band of the high rail from the observe time to the end
    band = RAIL_BAND * setting.vdd
    reached = values["peak"] >= setting.vdd - band
    final = 0 if high else setting.vdd
    ends = all(abs(values[name] - final) <= band for name in ("observed", "highest", "lowest"))
    delay = values["delay"] * 1e12 if "delay" in values else None
    return reached and ends, delay


def probe_pulse(runner, setting, case, width, reference_delay, context, start=SETTLED):
    # the enabled low pulse's start: the clock high with the latch at 0 and the enable risen after it, so GCLK is
    # low; the disabled one's: the clock high with the latch at 1 and the enable fallen after it, so GCLK is high
    context = dict(context, width="reference" if width is None else f"{width:.4f} ps")
    if not case.enabled:
        held = start_state(runner, setting, 1, 0, context, True, start)
        deck, _ = pulse_deck(setting, case, width, reference_delay, context, held)
        values = runner.run(deck, "gate_pulse_disabled")
        check_level(values, "before", 1, setting, context, runner.folder)
        return judge(values, setting, False)
    low = width is not None and not case.high
    held = start_state(runner, setting, 0 if low else 1, 1, context, low, start)
    if width is None:
        deck = pulse_deck(setting, case, None, reference_delay, context, held)
        return judged(runner, setting, deck, "gate_pulse", True, 0, context)
    deck, _ = pulse_deck(setting, case, width, reference_delay, context, held)
    values = runner.run(deck, "gate_pulse", optional=("delay",))
    check_level(values, "before", 0, setting, context, runner.folder)
    return judge_pulse(values, setting, case.high)


def start_states(cell):
    # (view pin, other enable, stored, data, clock) of every state that the active start needs
    keys = []
    for side in sides(cell):
        for way in side.edges:
            key = (side.pin, side.other, 1, side.level, 0 if way == "rise" else 1)
            if key not in keys:
                keys.append(key)
    for pin in cell.enables:
        for level in (0, 1):
            if (pin, 0, level, level, 0) not in keys:
                keys.append((pin, 0, level, level, 0))
    # the low pulses' starts
    for pin in cell.enables:
        keys.append((pin, 0, 0, 1, 1))
    return keys
