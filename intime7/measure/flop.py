import math
from dataclasses import dataclass

from ..simulation import RAMP_SPAN, Deck, Edge, Signal, SimulationError
from .history import ACTIVE, RESET, History, history_state, side_levels, side_moves, side_title

FAST = 5.0
CONDITION_EDGE = 20.0
CONDITION_WIDTH = 40.0
RAIL_BAND = 0.1
# a delay edge starts only once the output is within 1% of its rail, because at 46 fF an output still 2% short
# read cell_fall 4.9 ps low
SETTLED_BAND = 0.01
WINDOW_RETRIES = 2
SETTLE_BASE = 60.0
SETTLE_PER_SLEW = 1.0
# output settling per fF at the cell's smallest drive, scaled by the kit's load index
SETTLE_PER_FF = 25.0
REFERENCE_LOAD_SPAN = 46.08
# the state run holds its inputs this long after conditioning before its node voltages are read
STATE_HOLD = 200.0
# the first measured edge starts this long after the operating point
LEAD = 10.0
# every table value is measured from both starts and the larger is written
SETTLED = "settled"
STARTS = (SETTLED, "active")
# a check that starts with an asynchronous pin asserted is also searched after the clock ran with the pin asserted
ASSERTED_START = "reset"


@dataclass
class Setting:
    cell: object
    vdd: float
    load_span: float

    def settle(self, slew, load):
        return SETTLE_BASE + SETTLE_PER_SLEW * slew + SETTLE_PER_FF * load * REFERENCE_LOAD_SPAN / self.load_span

    def idle(self):
        return 0 if self.cell.clock_edge == "rise" else 1


def state_deck(setting, stored, data_level, context, clock_active=False, side=()):
    cell = setting.cell
    idle = setting.idle()
    edges = [Edge(CONDITION_EDGE, idle == 0, FAST)]
    if not clock_active:
        edges.append(Edge(CONDITION_EDGE + CONDITION_WIDTH, idle == 1, FAST))
    clock = Signal(idle, edges)
    data = Signal(stored)
    change = CONDITION_EDGE + CONDITION_WIDTH + 20
    if data_level != stored:
        data.edges.append(Edge(change, bool(data_level), FAST))
    signals = {cell.clock: clock, cell.data: data}
    last = change
    for moment, pin, level in side_moves(cell, side, change + CONDITION_EDGE, CONDITION_EDGE):
        signals.setdefault(pin, Signal(cell.released[pin])).edges.append(Edge(moment, bool(level), FAST))
        last = moment
    level = "active" if clock_active else "idle"
    title = f"{cell.name} state {stored} with {cell.data} at {data_level} and {cell.clock} {level}" + side_title(side)
    return Deck(title=title, cell=cell.name, ports=cell.ports, signals=signals, loads={}, stop=last + STATE_HOLD, measures=[],
                context=context)


def history_of(start):
    if start == STARTS[1]:
        return ACTIVE
    if start == ASSERTED_START:
        return RESET
    if isinstance(start, History):
        return start
    raise SimulationError(f"start {start!r} is neither {', '.join(STARTS)} nor {ASSERTED_START} nor a history")


def start_state(runner, setting, stored, data_level, context, clock_active=False, start=SETTLED, side=()):
    # settled: the state run picks which of the two stable states the operating point holds, and the floating
    # stack nodes find their leakage balance there, the limit of a cell idle for milliseconds (N_M16_d of
    # DFFHQNx1 decays for about 50 ns at ss after a data edge); any other start carries every node of the cell
    # out of its history, the clock running for the active start; side moves the asynchronous pins in turn
    # after the clock and data
    side = tuple(side)
    output = next(iter(setting.cell.outputs))
    clock = 1 - setting.idle() if clock_active else setting.idle()
    context = dict(context, start=start if isinstance(start, str) else start.name)
    if side:
        context["side"] = side_title(side)[2:]
    if start == SETTLED:
        deck = state_deck(setting, stored, data_level, context, clock_active, side)
        key = (stored, data_level) if not clock_active else (stored, data_level, "active")
        held, voltages = runner.state(key + side, deck)
        level = voltages.get(f"v({output.lower()})", math.nan)
    else:
        held = history_state(runner, setting, history_of(start), stored, data_level, clock, context, side)
        level = held[output.lower()]
    final = setting.cell.forced(side_levels(setting.cell, side), stored)
    check_level({"stored": level}, "stored", setting.cell.output_level(output, final, clock), setting, context, runner.folder)
    return held


def output_measures(setting, edge, output, rising, after, prefix):
    # the delay is measured from the edge's own time, because ngspice prints six digits and an absolute
    # crossing after 1 ns would keep only 0.01 ps
    half = setting.vdd / 2
    low, high = 0.1 * setting.vdd, 0.9 * setting.vdd
    way = "rise" if rising else "fall"
    first, second = (low, high) if rising else (high, low)
    return [f".meas tran {prefix}delay trig at={edge:.6f}p targ v({output}) val={half:.6g} {way}=1 td={after:.4f}p",
            f".meas tran {prefix}slew trig v({output}) val={first:.6g} {way}=1 td={after:.4f}p "
            f"targ v({output}) val={second:.6g} {way}=1 td={after:.4f}p"]


def level_measure(name, output, at):
    return f".meas tran {name} find v({output}) at={at:.4f}p"


def settled(values, name, expected, setting, band):
    return name in values and abs(values[name] - expected * setting.vdd) <= band * setting.vdd


def check_level(values, name, expected, setting, context, folder):
    volts = values[name]
    if not settled(values, name, expected, setting, RAIL_BAND):
        raise SimulationError(f"output at {volts:.3f} V before the measured event, expected {expected * setting.vdd:.2f} V: "
                              + ", ".join(f"{key} {value}" for key, value in context.items()) + f", run folder {folder}")


def capture_measures(setting, output, edge, expected, pre, observe, stop):
    # an edge of None times no output edge, as in a no-change probe
    measures = [level_measure("before", output, pre), level_measure("observed", output, observe),
                f".meas tran highest max v({output}) from={observe:.4f}p to={stop:.4f}p",
                f".meas tran lowest min v({output}) from={observe:.4f}p to={stop:.4f}p"]
    if edge is not None:
        measures.append(output_measures(setting, edge, output, expected == 1, pre, "")[0])
    return measures


def judged_probe(runner, setting, deck, label, expected, before, context):
    # capture: at its new rail at the observe time and within the band from there to the end of the run
    values = runner.run(deck, label, optional=("delay",))
    check_level(values, "before", before, setting, context, runner.folder)
    target = expected * setting.vdd
    band = RAIL_BAND * setting.vdd
    captured = all(abs(values[name] - target) <= band for name in ("observed", "highest", "lowest"))
    delay = values["delay"] * 1e12 if "delay" in values else None
    return captured, delay


def edge_deck(setting, slew, load, captured, context, held, scale=1):
    cell = setting.cell
    output = next(iter(cell.outputs))
    active = setting.idle() == 0
    edge = LEAD + slew / RAMP_SPAN / 2
    clock = Signal(setting.idle(), [Edge(edge, active, slew)])
    stop = edge + setting.settle(slew, load) * scale
    level = cell.output_level(output, captured)
    pre = LEAD - 1
    measures = [level_measure("before", output, pre)] + output_measures(setting, edge, output, level == 1, pre, "")
    deck = Deck(title=f"{cell.name} {context.get('arc', '')} delay capturing {captured}", cell=cell.name, ports=cell.ports,
                signals={cell.clock: clock, cell.data: Signal(captured)}, loads={output: load}, stop=stop,
                measures=measures, context=context, state=held, transition=True)
    return deck, level


def judged_edge(runner, setting, deck, level, label, context):
    # the edge may fall outside a short window, so only its measures may be missing
    names = [measure.split()[2] for measure in deck.measures]
    values = runner.run(deck, label, optional=[name for name in names if name != "before"])
    check_level(values, "before", 1 - level, setting, context, runner.folder)
    if not (settled(values, "before", 1 - level, setting, SETTLED_BAND) and all(name in values for name in names)):
        return None, values
    return {"delay": values["delay"] * 1e12, "transition": values["slew"] * 1e12, "level": level}, values


def edge_tables(edges):
    rise, fall = edges[1], edges[0]
    return {"cell_rise": rise["delay"], "rise_transition": rise["transition"],
            "cell_fall": fall["delay"], "fall_transition": fall["transition"]}


def edge_run(runner, setting, slew, load, captured, context, scale, start=SETTLED):
    held = start_state(runner, setting, 1 - captured, captured, context, start=start)
    deck, level = edge_deck(setting, slew, load, captured, context, held, scale)
    return judged_edge(runner, setting, deck, level, f"delay_{captured}", context)


def delay_run(runner, setting, slew, load, context, scale, start=SETTLED):
    edges = {}
    for captured in (1, 0):
        result, values = edge_run(runner, setting, slew, load, captured, context, scale, start)
        if result is None:
            return None, values
        edges[result["level"]] = result
    return edge_tables(edges), values


def measure_delay(runner, setting, slew, load, context, start=SETTLED):
    # the windows double, at most twice, when the output has not settled or an edge fell outside the run
    for attempt in range(WINDOW_RETRIES + 1):
        scale = 2 ** attempt
        result, values = delay_run(runner, setting, slew, load, context, scale, start)
        if result is not None:
            return result
    raise window_error(values, scale, context, runner.folder)


def window_error(values, scale, context, folder):
    found = ", ".join(f"{name} {value:.4g}" for name, value in values.items())
    return SimulationError(f"output not within {SETTLED_BAND:.0%} of its rail before an edge, or an edge missing, with windows of "
                           f"{scale} times the estimate ({found}): " + ", ".join(f"{key} {value}" for key, value in context.items())
                           + f", run folder {folder}")


@dataclass
class ConstraintCase:
    kind: str
    rising: bool
    constrained_slew: float
    related_slew: float
    load: float

    @property
    def captured(self):
        if self.kind == "setup":
            return int(self.rising)
        return int(not self.rising)


def constraint_deck(setting, case, offset, reference_delay, context, held):
    # an offset of None leaves the constrained pin at the captured value from the operating point, which is the
    # settled reference of a setup table
    cell = setting.cell
    output = next(iter(cell.outputs))
    value = case.captured
    active = setting.idle() == 0
    data_ramp, clock_ramp = case.constrained_slew / RAMP_SPAN, case.related_slew / RAMP_SPAN

    if offset is None:
        data = Signal(value)
        edge = LEAD + clock_ramp / 2
    elif case.kind == "setup":
        data = Signal(1 - value)
        edge = LEAD + max(clock_ramp / 2, offset + data_ramp / 2)
        data.edges.append(Edge(edge - offset, bool(value), case.constrained_slew))
    else:
        data = Signal(value)
        edge = LEAD + max(clock_ramp / 2, data_ramp / 2 - offset)
        data.edges.append(Edge(edge + offset, not value, case.constrained_slew))
    clock = Signal(setting.idle(), [Edge(edge, active, case.related_slew)])

    later = max(clock.last_edge_end(), data.last_edge_end())
    observe = later + 4 * reference_delay
    stop = observe + max(reference_delay, 20.0)
    pre = min(edge.start for edge in clock.edges + data.edges) - 1
    expected = cell.output_level(output, value)
    before = cell.output_level(output, 1 - value)
    measures = capture_measures(setting, output, edge, expected, pre, observe, stop)
    deck = Deck(title=f"{cell.name} {case.kind} probe", cell=cell.name, ports=cell.ports,
                signals={cell.clock: clock, cell.data: data}, loads={output: case.load}, stop=stop, measures=measures,
                context=context, state=held)
    return deck, edge, expected, before


def initial_data(case, offset):
    if offset is None or case.kind == "hold":
        return case.captured
    return 1 - case.captured


def probe_constraint(runner, setting, case, offset, reference_delay, context, start=SETTLED):
    context = dict(context, offset="reference" if offset is None else f"{offset:.4f} ps")
    held = start_state(runner, setting, 1 - case.captured, initial_data(case, offset), context, start=start)
    deck, edge, expected, before = constraint_deck(setting, case, offset, reference_delay, context, held)
    return judged_probe(runner, setting, deck, "constraint", expected, before, context)


@dataclass
class PulseCase:
    high: bool
    data: int
    slew: float
    load: float

    def captures(self, setting):
        # a pulse at the active level starts with the capturing edge, the other ends with it
        return self.high == (setting.idle() == 0)


def pulse_deck(setting, case, width, reference_delay, context, held):
    # a width of None is the settled reference, a lone capturing edge from the operating point with the clock idle
    cell = setting.cell
    output = next(iter(cell.outputs))
    idle = setting.idle()
    ramp = case.slew / RAMP_SPAN
    first = LEAD + ramp / 2
    if width is None:
        clock = Signal(idle, [Edge(first, idle == 0, case.slew)])
        edge = first
    elif case.captures(setting):
        clock = Signal(idle, [Edge(first, idle == 0, case.slew), Edge(first + width, idle == 1, case.slew)])
        edge = first
    else:
        clock = Signal(1 - idle, [Edge(first, idle == 1, case.slew), Edge(first + width, idle == 0, case.slew)])
        edge = first + width

    observe = clock.last_edge_end() + 4 * reference_delay
    stop = observe + max(reference_delay, 20.0)
    pre = LEAD - 1
    expected = cell.output_level(output, case.data)
    before = cell.output_level(output, 1 - case.data)
    measures = capture_measures(setting, output, edge, expected, pre, observe, stop)
    level = "high" if case.high else "low"
    deck = Deck(title=f"{cell.name} {level} pulse of {cell.clock} with {cell.data} at {case.data}", cell=cell.name,
                ports=cell.ports, signals={cell.clock: clock, cell.data: Signal(case.data)}, loads={output: case.load},
                stop=stop, measures=measures, context=context, state=held)
    return deck, expected, before


def probe_pulse(runner, setting, case, width, reference_delay, context, start=SETTLED):
    context = dict(context, width="reference" if width is None else f"{width:.4f} ps")
    clock_active = width is not None and not case.captures(setting)
    held = start_state(runner, setting, 1 - case.data, case.data, context, clock_active, start)
    deck, expected, before = pulse_deck(setting, case, width, reference_delay, context, held)
    return judged_probe(runner, setting, deck, "pulse", expected, before, context)


def capacitance_deck(setting, pin, slew, context, held, clock_active=False, stored=0):
    cell = setting.cell
    output = next(iter(cell.outputs))
    ramp = slew / RAMP_SPAN
    signals = {cell.clock: Signal(1 - setting.idle() if clock_active else setting.idle()), cell.data: Signal(0)}
    signals.update({name: Signal(level) for name, level in cell.released.items()})
    rise = LEAD + ramp / 2
    fall = rise + ramp + 60
    signal = signals[pin]
    if signal.initial == 1:
        rise, fall = fall, rise
    signal.edges.append(Edge(rise, True, slew))
    signal.edges.append(Edge(fall, False, slew))
    stop = max(rise, fall) + ramp / 2 + 60
    windows = {"rise": (rise - ramp / 2 - 1, rise + ramp / 2 + 30), "fall": (fall - ramp / 2 - 1, fall + ramp / 2 + 30)}
    measures = [f".meas tran charge_{way} integ i(v{pin}) from={low:.4f}p to={high:.4f}p" for way, (low, high) in windows.items()]
    measures.append(level_measure("settled", output, stop - 1))
    measures.append(level_measure("before", output, LEAD - 1))
    if not cell.released:
        signals = {cell.clock: signals[cell.clock], cell.data: signals[cell.data]}
    deck = Deck(title=f"{cell.name} {pin} capacitance", cell=cell.name, ports=cell.ports, signals=signals, loads={output: 0.72},
                stop=stop, measures=measures, context=context, state=held)
    return deck


def measure_capacitance(runner, setting, pin, slew, context, clock_active=False, stored=0):
    held = start_state(runner, setting, stored, 0, context, clock_active)
    deck = capacitance_deck(setting, pin, slew, context, held, clock_active, stored)
    values = runner.run(deck, f"capacitance_{pin}{'_active' if clock_active else ''}")
    output = next(iter(setting.cell.outputs))
    level = setting.cell.output_level(output, stored)
    check_level(values, "before", level, setting, context, runner.folder)
    check_level(values, "settled", level, setting, context, runner.folder)
    return {way: abs(values[f"charge_{way}"]) / setting.vdd * 1e15 for way in ("rise", "fall")}
