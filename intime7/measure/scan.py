import itertools

from .. import boolean
from ..simulation import RAMP_SPAN, Deck, Edge, Signal, SimulationError
from .flop import FAST, LEAD, RAIL_BAND, check_level, level_measure, settled, start_state


def function_steps(cell):
    # every level of the inputs but the clock, captured from either stored value: a first edge stores the
    # complement of what the levels select, through the fewest changed pins, then the levels are captured twice
    inputs = [pin for pin in cell.inputs if pin != cell.clock]
    steps = []
    for values in itertools.product((0, 1), repeat=len(inputs)):
        wanted = dict(zip(inputs, values))
        selected = boolean.evaluate(cell.liberty["next_state"], wanted)
        steps += [preload(cell, inputs, wanted, 1 - selected), wanted, wanted]
    return steps


def preload(cell, inputs, wanted, stored):
    # the nearest levels to the wanted ones that store the given value, changing as few pins as possible
    for count in range(1, len(inputs) + 1):
        for pins in itertools.combinations(inputs, count):
            levels = {pin: 1 - wanted[pin] if pin in pins else wanted[pin] for pin in inputs}
            if boolean.evaluate(cell.liberty["next_state"], levels) == stored:
                return levels
    raise SimulationError(f"{cell.name}: no levels of {', '.join(inputs)} store {stored}")


def expected_levels(cell, steps):
    output = next(iter(cell.outputs))
    return [cell.output_level(output, boolean.evaluate(cell.liberty["next_state"], levels)) for levels in steps]


def function_deck(setting, phase, context, held):
    cell = setting.cell
    output = next(iter(cell.outputs))
    steps = function_steps(cell)
    signals = {pin: Signal(0) for pin in steps[0]}
    signals[cell.clock] = Signal(0)
    measures = [level_measure("before", output, LEAD - 1)]
    ramp = FAST / RAMP_SPAN
    time = LEAD
    for number, levels in enumerate(steps):
        for pin, level in levels.items():
            if signals[pin].level_at(time) != level:
                signals[pin].edges.append(Edge(time + ramp / 2, bool(level), FAST))
        signals[cell.clock].edges.append(Edge(time + phase + ramp / 2, True, FAST))
        measures.append(level_measure(f"step{number}", output, time + 2 * phase - 1))
        signals[cell.clock].edges.append(Edge(time + 2 * phase + ramp / 2, False, FAST))
        time += 3 * phase
    return Deck(title=f"{cell.name} function through every input level", cell=cell.name, ports=cell.ports, signals=signals,
                loads={output: 0.0}, stop=time, measures=measures, context=context, state=held), steps


def check_function(runner, setting, context):
    # from a stored 0 with every input low, which the first step keeps
    cell = setting.cell
    output = next(iter(cell.outputs))
    # twice the settling allowance, as in the other function checks: at ss the clock-to-QN delay of this cell
    # is 81 ps with no load, and a 65 ps high phase closed the slave before QN had switched
    phase = 2 * setting.settle(FAST, 0.0)
    held = start_state(runner, setting, 0, 0, context)
    deck, steps = function_deck(setting, phase, context, held)
    values = runner.run(deck, "function")
    check_level(values, "before", cell.output_level(output, 0), setting, context, runner.folder)
    for number, (expected, levels) in enumerate(zip(expected_levels(cell, steps), steps)):
        if not settled(values, f"step{number}", expected, setting, RAIL_BAND):
            given = " ".join(f"{pin}={level}" for pin, level in levels.items())
            raise SimulationError(
                f"{cell.name} does not follow its next_state: after capture {number + 1} with {given} {output} is at "
                f"{values[f'step{number}']:.3f} V, expected {expected * setting.vdd:.2f} V: "
                + ", ".join(f"{key} {item}" for key, item in context.items()) + f", run folder {runner.folder}")
