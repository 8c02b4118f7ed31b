from ..simulation import RAMP_SPAN, Deck, Edge, Signal, SimulationError
from .flop import (FAST, LEAD, RAIL_BAND, WINDOW_RETRIES, capture_measures, check_level, edge_tables, judged_edge,
                   judged_probe, level_measure, output_measures, settled, start_state, window_error, SETTLED)

# the phase check steps D and CLK through both phases, one event each phase
PHASE_EVENTS = (("data", 1), ("clock", 1), ("data", 0), ("data", 1), ("clock", 0), ("data", 0))


def phase_steps(setting, stored):
    # each event as the level that it sets, with D mirrored when 1 is stored
    for pin, value in PHASE_EVENTS:
        if pin == "clock":
            yield pin, (1 - setting.idle()) if value else setting.idle()
        else:
            yield pin, value if stored == 0 else 1 - value


def expected_phases(setting, stored):
    # a latch passes D while CLK is at its active level and holds otherwise
    levels = {"clock": setting.idle(), "data": stored}
    state, expected = stored, []
    for pin, level in phase_steps(setting, stored):
        levels[pin] = level
        if levels["clock"] != setting.idle():
            state = levels["data"]
        expected.append(state)
    return expected


def phase_deck(setting, stored, phase, context, held):
    cell = setting.cell
    output = next(iter(cell.outputs))
    signals = {"clock": Signal(setting.idle()), "data": Signal(stored)}
    levels = {"clock": setting.idle(), "data": stored}
    measures = [level_measure("before", output, LEAD - 1)]
    time = LEAD
    for number, (pin, level) in enumerate(phase_steps(setting, stored)):
        if level != levels[pin]:
            signals[pin].edges.append(Edge(time + FAST / RAMP_SPAN / 2, bool(level), FAST))
            levels[pin] = level
        time += phase
        measures.append(level_measure(f"phase{number}", output, time - 1))
    deck = Deck(title=f"{cell.name} phases from {stored} stored", cell=cell.name, ports=cell.ports,
                signals={cell.clock: signals["clock"], cell.data: signals["data"]}, loads={output: 0.0}, stop=time,
                measures=measures, context=context, state=held)
    return deck


def check_phases(runner, setting, context):
    # one run for each stored value, with the output read at the end of every phase
    cell = setting.cell
    output = next(iter(cell.outputs))
    phase = 2 * setting.settle(FAST, 0.0)
    for stored in (0, 1):
        where = dict(context, stored=stored)
        held = start_state(runner, setting, stored, stored, where)
        values = runner.run(phase_deck(setting, stored, phase, where, held), f"phases_{stored}")
        check_level(values, "before", cell.output_level(output, stored), setting, where, runner.folder)
        for number, (level, (pin, value)) in enumerate(zip(expected_phases(setting, stored), PHASE_EVENTS)):
            expected = cell.output_level(output, level)
            if not settled(values, f"phase{number}", expected, setting, RAIL_BAND):
                raise SimulationError(
                    f"{cell.name} does not act as a latch open while {cell.clock} is {'high' if setting.idle() == 0 else 'low'}: "
                    f"after phase {number + 1} ({'CLK' if pin == 'clock' else 'D'} step) {output} is at "
                    f"{values[f'phase{number}']:.3f} V, expected {expected * setting.vdd:.2f} V: "
                    + ", ".join(f"{key} {item}" for key, item in where.items()) + f", run folder {runner.folder}")


def data_edge_deck(setting, slew, load, captured, context, held, scale=1):
    # the clock stays at its active level, so the output follows D
    cell = setting.cell
    output = next(iter(cell.outputs))
    edge = LEAD + slew / RAMP_SPAN / 2
    data = Signal(1 - captured, [Edge(edge, bool(captured), slew)])
    stop = edge + setting.settle(slew, load) * scale
    level = cell.output_level(output, captured)
    pre = LEAD - 1
    measures = [level_measure("before", output, pre)] + output_measures(setting, edge, output, level == 1, pre, "")
    deck = Deck(title=f"{cell.name} {cell.data} to {output} delay to {captured}", cell=cell.name, ports=cell.ports,
                signals={cell.clock: Signal(1 - setting.idle()), cell.data: data}, loads={output: load}, stop=stop,
                measures=measures, context=context, state=held, transition=True)
    return deck, level


def data_edge_run(runner, setting, slew, load, captured, context, start=SETTLED):
    # the window doubles, at most twice, when the output has not settled or its edge fell outside the run
    held = start_state(runner, setting, 1 - captured, 1 - captured, context, True, start)
    for attempt in range(WINDOW_RETRIES + 1):
        deck, level = data_edge_deck(setting, slew, load, captured, context, held, 2 ** attempt)
        result, values = judged_edge(runner, setting, deck, level, f"data_delay_{captured}", context)
        if result is not None:
            return result
    raise window_error(values, 2 ** attempt, context, runner.folder)


def measure_data_delay(runner, setting, slew, load, context, start=SETTLED):
    edges = {}
    for captured in (1, 0):
        result = data_edge_run(runner, setting, slew, load, captured, context, start)
        edges[result["level"]] = result
    return edge_tables(edges)


def constraint_deck(setting, case, offset, reference_delay, context, held):
    # the latch is open from the operating point and closes at the clock edge; setup moves D to the captured
    # value before it, hold moves D away from the value that the latch holds
    cell = setting.cell
    output = next(iter(cell.outputs))
    value = case.captured
    data_ramp, clock_ramp = case.constrained_slew / RAMP_SPAN, case.related_slew / RAMP_SPAN
    if case.kind == "setup":
        closing = LEAD + max(clock_ramp / 2, offset + data_ramp / 2)
        data = Signal(1 - value, [Edge(closing - offset, bool(value), case.constrained_slew)])
        timed = closing - offset
    else:
        closing = LEAD + max(clock_ramp / 2, data_ramp / 2 - offset)
        data = Signal(value, [Edge(closing + offset, not value, case.constrained_slew)])
        timed = None
    clock = Signal(1 - setting.idle(), [Edge(closing, setting.idle() == 1, case.related_slew)])

    later = max(clock.last_edge_end(), data.last_edge_end())
    observe = later + 4 * reference_delay
    stop = observe + max(reference_delay, 20.0)
    pre = min(edge.start for edge in clock.edges + data.edges) - 1
    expected = cell.output_level(output, value)
    if case.kind == "setup":
        before = cell.output_level(output, 1 - value)
        measures = capture_measures(setting, output, timed, expected, pre, observe, stop)
    else:
        # no change: the whole run from before the first edge lies within the band
        before = expected
        measures = capture_measures(setting, output, None, expected, pre, pre, stop)
    deck = Deck(title=f"{cell.name} {case.kind} probe against the closing edge", cell=cell.name, ports=cell.ports,
                signals={cell.clock: clock, cell.data: data}, loads={output: case.load}, stop=stop, measures=measures,
                context=context, state=held)
    return deck, expected, before


def open_phase(case, offset, delay):
    # the D ramp ends, and the output has had 4 reference delays to settle, before the closing ramp starts
    data_ramp, clock_ramp = case.constrained_slew / RAMP_SPAN, case.related_slew / RAMP_SPAN
    return offset >= data_ramp / 2 + clock_ramp / 2 + 4 * delay


def probe_constraint(runner, setting, case, offset, reference_delay, context, start=SETTLED):
    context = dict(context, offset=f"{offset:.4f} ps")
    stored = 1 - case.captured if case.kind == "setup" else case.captured
    held = start_state(runner, setting, stored, stored, context, True, start)
    deck, expected, before = constraint_deck(setting, case, offset, reference_delay, context, held)
    captured, delay = judged_probe(runner, setting, deck, "constraint", expected, before, context)
    return captured, (delay if case.kind == "setup" else None)
