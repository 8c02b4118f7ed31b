from dataclasses import dataclass

from ..simulation import RAMP_SPAN, Deck, Edge, Signal, SimulationError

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


@dataclass
class Setting:
    cell: object
    vdd: float
    load_span: float

    def settle(self, slew, load):
        return SETTLE_BASE + SETTLE_PER_SLEW * slew + SETTLE_PER_FF * load * REFERENCE_LOAD_SPAN / self.load_span

    def idle(self):
        return 0 if self.cell.clock_edge == "rise" else 1


def conditioned(setting, stored):
    cell = setting.cell
    idle = setting.idle()
    clock = Signal(idle, [Edge(CONDITION_EDGE, idle == 0, FAST), Edge(CONDITION_EDGE + CONDITION_WIDTH, idle == 1, FAST)])
    data = Signal(stored)
    return {cell.clock: clock, cell.data: data}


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


def delay_deck(setting, slew, load, context, scale=1):
    cell = setting.cell
    output = next(iter(cell.outputs))
    signals = conditioned(setting, 0)
    clock, data = signals[cell.clock], signals[cell.data]
    active = setting.idle() == 0
    settle = setting.settle(slew, load) * scale
    ramp = slew / RAMP_SPAN

    data.edges.append(Edge(CONDITION_EDGE + CONDITION_WIDTH + 20, True, FAST))
    first = CONDITION_EDGE + CONDITION_WIDTH + setting.settle(FAST, load) * scale + ramp / 2
    clock.edges.append(Edge(first, active, slew))
    back = first + settle
    data.edges.append(Edge(back, False, FAST))
    clock.edges.append(Edge(back + 20 + ramp / 2, not active, slew))
    second = back + 20 + ramp + 100 + ramp / 2
    clock.edges.append(Edge(second, active, slew))
    stop = second + settle

    captured_one = cell.output_level(output, 1)
    pre_first = first - ramp / 2 - 1
    pre_second = second - ramp / 2 - 1
    measures = [level_measure("before_first", output, pre_first), level_measure("before_second", output, pre_second)]
    measures += output_measures(setting, first, output, captured_one == 1, pre_first, "first_")
    measures += output_measures(setting, second, output, captured_one == 0, pre_second, "second_")
    deck = Deck(title=f"{cell.name} {context.get('arc', '')} delay", cell=cell.name, ports=cell.ports, signals=signals,
                loads={output: load}, stop=stop, measures=measures, context=context)
    return deck, first, second, captured_one


def delay_run(runner, setting, slew, load, context, scale):
    deck, first, second, captured_one = delay_deck(setting, slew, load, context, scale)
    names = [measure.split()[2] for measure in deck.measures]
    values = runner.run(deck, "delay", optional=names)
    done = (settled(values, "before_first", 1 - captured_one, setting, SETTLED_BAND)
            and settled(values, "before_second", captured_one, setting, SETTLED_BAND) and all(name in values for name in names))
    if not done:
        return None, values
    first_edge = {"delay": values["first_delay"] * 1e12, "transition": values["first_slew"] * 1e12}
    second_edge = {"delay": values["second_delay"] * 1e12, "transition": values["second_slew"] * 1e12}
    rise, fall = (first_edge, second_edge) if captured_one == 1 else (second_edge, first_edge)
    return {"cell_rise": rise["delay"], "rise_transition": rise["transition"],
            "cell_fall": fall["delay"], "fall_transition": fall["transition"]}, values


def measure_delay(runner, setting, slew, load, context):
    # the windows double, at most twice, when the output has not settled or an edge fell outside the run
    for attempt in range(WINDOW_RETRIES + 1):
        scale = 2 ** attempt
        result, values = delay_run(runner, setting, slew, load, context, scale)
        if result is not None:
            return result
    found = ", ".join(f"{name} {value:.4g}" for name, value in values.items())
    raise SimulationError(f"output not within {SETTLED_BAND:.0%} of its rail before an edge, or an edge missing, with windows of "
                          f"{scale} times the estimate ({found}): " + ", ".join(f"{key} {value}" for key, value in context.items())
                          + f", run folder {runner.folder}")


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


def constraint_deck(setting, case, offset, reference_delay, context):
    cell = setting.cell
    output = next(iter(cell.outputs))
    value = case.captured
    signals = conditioned(setting, 1 - value)
    clock, data = signals[cell.clock], signals[cell.data]
    active = setting.idle() == 0
    data_ramp, clock_ramp = case.constrained_slew / RAMP_SPAN, case.related_slew / RAMP_SPAN
    start = CONDITION_EDGE + CONDITION_WIDTH + setting.settle(FAST, case.load)

    if case.kind == "setup":
        edge = max(start + clock_ramp / 2, start + offset + data_ramp / 2)
        data.edges.append(Edge(edge - offset, bool(value), case.constrained_slew))
    else:
        data.edges.append(Edge(start, bool(value), FAST))
        start += 2 * FAST
        edge = max(start + clock_ramp / 2, start + data_ramp / 2 - offset)
        data.edges.append(Edge(edge + offset, not value, case.constrained_slew))
    clock.edges.append(Edge(edge, active, case.related_slew))

    later = max(clock.last_edge_end(), data.last_edge_end())
    observe = later + 4 * reference_delay
    stop = observe + max(reference_delay, 20.0)
    pre = min(e.start for e in clock.edges[2:] + data.edges[-1:]) - 1
    expected = cell.output_level(output, value)
    before = cell.output_level(output, 1 - value)
    measures = [level_measure("before", output, pre), level_measure("observed", output, observe),
                f".meas tran highest max v({output}) from={observe:.4f}p to={stop:.4f}p",
                f".meas tran lowest min v({output}) from={observe:.4f}p to={stop:.4f}p",
                output_measures(setting, edge, output, expected == 1, pre, "")[0]]
    deck = Deck(title=f"{cell.name} {case.kind} probe", cell=cell.name, ports=cell.ports, signals=signals,
                loads={output: case.load}, stop=stop, measures=measures,
                context=context)
    return deck, edge, expected, before


def probe_constraint(runner, setting, case, offset, reference_delay, context):
    context = dict(context, offset=f"{offset:.4f} ps")
    deck, edge, expected, before = constraint_deck(setting, case, offset, reference_delay, context)
    values = runner.run(deck, "constraint", optional=("delay",))
    check_level(values, "before", before, setting, context, runner.folder)
    target = expected * setting.vdd
    band = RAIL_BAND * setting.vdd
    captured = all(abs(values[name] - target) <= band for name in ("observed", "highest", "lowest"))
    delay = values["delay"] * 1e12 if "delay" in values else None
    return captured, delay


def capacitance_deck(setting, pin, slew, context):
    cell = setting.cell
    output = next(iter(cell.outputs))
    signals = conditioned(setting, 0)
    ramp = slew / RAMP_SPAN
    start = CONDITION_EDGE + CONDITION_WIDTH + setting.settle(FAST, 0)
    rise = start + ramp / 2
    fall = rise + ramp + 60
    signal = signals[pin]
    if pin == cell.clock and setting.idle() == 1:
        rise, fall = fall, rise
    signal.edges.append(Edge(rise, True, slew))
    signal.edges.append(Edge(fall, False, slew))
    stop = max(rise, fall) + ramp / 2 + 60
    windows = {"rise": (rise - ramp / 2 - 1, rise + ramp / 2 + 30), "fall": (fall - ramp / 2 - 1, fall + ramp / 2 + 30)}
    measures = [f".meas tran charge_{way} integ i(v{pin}) from={low:.4f}p to={high:.4f}p" for way, (low, high) in windows.items()]
    measures.append(level_measure("settled", output, stop - 1))
    measures.append(level_measure("before", output, start - 1))
    deck = Deck(title=f"{cell.name} {pin} capacitance", cell=cell.name, ports=cell.ports, signals=signals, loads={output: 0.72},
                stop=stop, measures=measures, context=context)
    return deck


def measure_capacitance(runner, setting, pin, slew, context):
    deck = capacitance_deck(setting, pin, slew, context)
    values = runner.run(deck, f"capacitance_{pin}")
    output = next(iter(setting.cell.outputs))
    level = setting.cell.output_level(output, 0)
    check_level(values, "before", level, setting, context, runner.folder)
    check_level(values, "settled", level, setting, context, runner.folder)
    return {way: abs(values[f"charge_{way}"]) / setting.vdd * 1e15 for way in ("rise", "fall")}
