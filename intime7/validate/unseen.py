import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

from .. import boolean, cells, jobs, reports
from ..conventions import ConventionsError
from ..measure import asynchronous, gate, latch
from ..measure.characterise import (asynchronous_groups, both_starts, constraint_tables, gate_delays, gate_slowest, left_out,
                                    larger, prepare_states, pulse_edge_left_out, pulse_tables, release_when, side_starts, slowest,
                                    table_starts, widest_pulses)
from ..measure.flop import STARTS
from ..progress import Progress
from ..simulation import SimulationError
from ..tables import Table, Vector
from ..views.liberty import find_cell, read_library, template_indices
from .interpolate import bilinear, linear

BOUND = 2.0
PUSHOUT = 0.10
POINTS = ((7.5, 7.5), (7.5, 30.0), (56.0, 113.0), (226.0, 260.0))
# a pulse width table has one axis, the clock's own transition, so its point repeats it
PULSE_POINTS = ((226.0, 226.0),)
PULSE = "min_pulse_width"
CRITERIA = ("pushout", "capture")
CONSTRAINTS = ("rise_constraint", "fall_constraint")
VARIABLES = ("constrained_pin_transition", "related_pin_transition")
PULSE_VARIABLES = ("constrained_pin_transition", None)
# a delay table from a latch's data pin or an asynchronous pin is judged by the arcs bound of the specification,
# 5% of the delay or 2 ps, whichever is larger, at points of input transition (ps) and load (fF)
COMBINATIONAL = "combinational"
# a clock gate's fall after its enables fell while the clock was high
COMBINATIONAL_FALL = "combinational_fall"
DELAY_TYPES = (COMBINATIONAL, COMBINATIONAL_FALL, *cells.ASYNCHRONOUS_TYPES)
DELAY = "delay"
DELAY_GROUPS = ("cell_rise", "cell_fall")
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
DELAY_POINTS = ((7.5, 1.08), (7.5, 4.32), (56.0, 17.28), (226.0, 34.56))
DELAY_PCT = 5.0
DELAY_PS = 2.0
COLUMNS = ["cell", "corner", "table", "timing_type", "constraint", "criterion", "index_1", "index_2",
           "direct_ps", "interpolated_ps", "error_ps", "runs"]
TIMING_TYPE = re.compile(r"^([a-z_]+)_(rising|falling)$")
# a when is a conjunction of pins and their negations
TERM = r"!?[A-Za-z_]\w*"
WHEN = re.compile(rf"{TERM}(\s*&\s*{TERM})*")

KNOT_MARGIN = 0.01

# stored values carry four decimals, so a row's own error may differ from its difference by rounding only
STORED_SLACK = 1e-3


class UnseenError(Exception):
    pass


@dataclass
class ConstraintView:
    cell: str
    corner: str
    name: str
    pin: str
    related: str
    timing_type: str
    constraint: str
    table: Table
    when: str | None = None
    # the template's own index, against which a refined table's added values are found
    grid: list | None = None

    @property
    def delay(self):
        return self.constraint in DELAY_GROUPS

    @property
    def where(self):
        return f"{self.cell} {self.corner} {self.name}"


@dataclass
class DelayTable:
    pin: str
    related: str
    group: str
    timing_type: str
    number: int
    edge: str | None = None
    when: str | None = None

    @property
    def name(self):
        if self.edge is None and self.timing_type == COMBINATIONAL:
            return f"{self.related}_to_{self.pin}_{self.group}"
        if self.edge is None:
            return f"{self.related}_to_{self.pin}_{self.timing_type}"
        return f"{self.related}_{self.edge}_to_{self.pin}_{self.group}"


def delay_tables(cell):
    # a combinational arc has both delay tables, an asynchronous arc the one of the edge that it moves
    tables = []
    for number, arc in enumerate(cell.delays):
        if arc["timing_type"] == COMBINATIONAL:
            tables += [DelayTable(arc["output"], arc["related"], group, COMBINATIONAL, number) for group in DELAY_GROUPS]
        elif arc["timing_type"] == COMBINATIONAL_FALL:
            tables.append(DelayTable(arc["output"], arc["related"], "cell_fall", COMBINATIONAL_FALL, number, when=arc.get("when")))
        elif "edge" in arc:
            tables.append(DelayTable(arc["output"], arc["related"], asynchronous_groups(cell, arc)[0], arc["timing_type"],
                                     number, arc["edge"], release_when(cell, arc)))
    return tables


@dataclass
class SideGroup:
    # a group that takes the worst of several measured tables: a scan flop's check without when of a pin or its
    # pulse width of one value of the next state, and the pulse group without when of a scan flop or clock gate
    name: str
    tables: list

    @property
    def group(self):
        return self.tables[0].group


def pulse_group_name(members, every):
    name = f"{members[0].pin}_pulse_{'high' if members[0].high else 'low'}"
    return name if every else f"{name}_next{members[0].value}"


def described_tables(cell):
    # each table of the description under the key that finds its Liberty group:
    # pin, related pin, timing_type, table group and when
    tables = [((table.pin, table.related, table.timing_type(cell), table.group, table.when), table)
              for table in constraint_tables(cell)]
    if cell.scan:
        groups = {}
        for table in constraint_tables(cell):
            groups.setdefault((table.pin, table.related, table.timing_type(cell), table.group, None), []).append(table)
        tables += [(key, SideGroup(members[0].worst, members)) for key, members in groups.items()]
        groups = {}
        for table in pulse_tables(cell):
            groups.setdefault((table.pin, table.pin, PULSE, table.group, table.when), []).append(table)
        tables += [(key, SideGroup(pulse_group_name(members, False), members)) for key, members in groups.items()]
    else:
        tables += [((table.pin, table.pin, PULSE, table.group, table.when), table) for table in pulse_tables(cell)]
    if widest_pulses(cell):
        groups = {}
        for table in pulse_tables(cell):
            groups.setdefault((table.pin, table.pin, PULSE, table.group, None), []).append(table)
        tables += [(key, SideGroup(pulse_group_name(members, True), members)) for key, members in groups.items()]
    tables += [((table.pin, table.related, table.timing_type, table.group, table.when), table) for table in delay_tables(cell)]
    described = dict(tables)
    if len(described) != len(tables) or len({table.name for _, table in tables}) != len(tables):
        raise UnseenError(f"{cell.name}: two tables of the description share a key or a name")
    return described


def described_cell(name, folder=cells.CELLS):
    # a description file carries the short name, which begins the cell's full name
    found = []
    for path in sorted(Path(folder).glob("*.toml")):
        if name.startswith(f"{path.stem}_"):
            try:
                cell = cells.load(path.stem, folder)
            except cells.CellError as error:
                raise UnseenError(str(error)) from None
            if cell.name == name:
                found.append(cell)
    if len(found) != 1:
        raise UnseenError(f"{folder}: {len(found)} cell descriptions name {name}")
    return found[0]


@dataclass
class Point:
    cell: str
    corner: str
    table: str
    timing_type: str
    constraint: str
    criterion: str
    constrained: float
    related: float
    direct: float
    interpolated: float
    runs: int

    @property
    def error(self):
        return self.direct - self.interpolated

    @property
    def bound(self):
        if self.criterion == DELAY:
            return max(DELAY_PS, DELAY_PCT / 100 * abs(self.direct))
        return BOUND

    def row(self):
        return {
            "cell": self.cell, "corner": self.corner, "table": self.table, "timing_type": self.timing_type,
            "constraint": self.constraint, "criterion": self.criterion,
            "index_1": f"{self.constrained:g}", "index_2": f"{self.related:g}",
            "direct_ps": f"{self.direct:.4f}", "interpolated_ps": f"{self.interpolated:.4f}",
            "error_ps": f"{self.error:.4f}", "runs": str(self.runs),
        }

    def label(self, full=False):
        name = f"{self.cell} {self.corner} {self.table}" if full else self.table
        if self.criterion == DELAY:
            return f"{name} ({self.constrained:g} ps, {self.related:g} fF)"
        return f"{name} ({self.constrained:g}, {self.related:g}) ps"

    def line(self, full=False):
        return (f"{self.label(full)} {self.criterion}: direct {self.direct:.3f} ps, interpolated {self.interpolated:.3f} ps, "
                f"error {self.error:.3f} ps, {self.runs} runs")


# points and judgement

def geometric(low, high):
    return float(round(math.sqrt(low * high)))


def axis_positions(index, grid):
    # one position inside each interval that an added value bounds, or inside the last interval
    added = [value for value in index if value not in grid]
    bounded = {(index[k - 1], index[k]) for k in range(1, len(index)) if index[k] in added or index[k - 1] in added}
    return sorted({geometric(low, high) for low, high in bounded or {(index[-2], index[-1])}})


def off_grid(value, index):
    # a standard point within 1% of a knot that refinement adds would test almost no interpolation
    return index[0] <= value <= index[-1] and all(abs(value - knot) > KNOT_MARGIN * knot for knot in index)


def refined_points(table, grid, points):
    # the standard points off the new grid, one in every interval that refinement creates and one in the last
    # interval, in both axes where the table has two
    if isinstance(table, Vector):
        found = {point for point in points if off_grid(point[0], table.index_1)}
        found |= {(value, value) for value in axis_positions(table.index_1, grid[0])}
        if not any(point[0] > table.index_1[-2] for point in found):
            found.add((geometric(*table.index_1[-2:]),) * 2)
        return sorted(found)
    indices = (table.index_1, table.index_2)
    found = {point for point in points if all(off_grid(value, index) for value, index in zip(point, indices))}
    found |= {(first, second) for first in axis_positions(table.index_1, grid[0]) for second in axis_positions(table.index_2, grid[1])}
    if not any(point[0] > table.index_1[-2] and point[1] > table.index_2[-2] for point in found):
        found.add((geometric(*table.index_1[-2:]), geometric(*table.index_2[-2:])))
    return sorted(found)


def refined(table, grid):
    # a table is refined when its index holds the template's and more; a shortened sample grid is not
    indices = [table.index_1] + ([] if isinstance(table, Vector) else [table.index_2])
    if grid is None or len(grid) != len(indices) or any(not set(base) <= set(index) for base, index in zip(grid, indices)):
        return False
    return any(list(base) != list(index) for base, index in zip(grid, indices))


def unseen_points(table, where="table", points=POINTS, grid=None):
    if refined(table, grid):
        return refined_points(table, grid, PULSE_POINTS if isinstance(table, Vector) else points)
    if isinstance(table, Vector):
        found = [point for point in PULSE_POINTS if table.index_1[0] <= point[0] <= table.index_1[-1]]
        if any(point[0] in table.index_1 for point in found):
            raise UnseenError(f"{where}: a point of {', '.join(f'{point[0]:g}' for point in found)} ps lies on the table's grid")
        if not found:
            raise UnseenError(f"{where}: no unseen point lies inside {table.index_1[0]:g} to {table.index_1[-1]:g} ps")
        return found
    found = []
    for constrained, related in points:
        inside = (table.index_1[0] <= constrained <= table.index_1[-1]
                  and table.index_2[0] <= related <= table.index_2[-1])
        if not inside:
            continue
        if constrained in table.index_1 or related in table.index_2:
            raise UnseenError(f"{where}: point ({constrained:g}, {related:g}) ps lies on the table's grid")
        found.append((constrained, related))
    if not found:
        raise UnseenError(f"{where}: no unseen point lies inside {table.index_1[0]:g} to {table.index_1[-1]:g} "
                          f"by {table.index_2[0]:g} to {table.index_2[-1]:g} ps")
    return found


def worst(points):
    # the worst point is the one nearest its own bound, which for constraints is the largest error
    if not points:
        raise UnseenError("no point to judge")
    return max(points, key=lambda point: abs(point.error) / point.bound)


def within(point):
    return abs(point.error) <= point.bound


def summary(points, problems, label, what, full=False):
    errors = f", {len(problems)} errors" if problems else ""
    if not points:
        return f"{label}: no {what} judged{errors}, bound {BOUND:g} ps: FAIL", False
    point = worst(points)
    passed = within(point) and not problems
    text = (f"{label}: worst error {point.error:.3f} ps at {point.label(full)} over {len(points)} {what}{errors}, "
            f"bound {point.bound:.3g} ps: {'PASS' if passed else 'FAIL'}")
    return text, passed


# liberty tables

def template_variables(library, name, where):
    templates = library.find("lu_table_template", name)
    if len(templates) != 1:
        raise UnseenError(f"{where}: template {name} is defined {len(templates)} times")
    attributes = templates[0].attributes
    return tuple(attributes.get(f"variable_{k}") for k in (1, 2))


def view_points(view):
    points = DELAY_POINTS if view.delay else POINTS
    return unseen_points(view.table, view.where, points, view.grid)


def interpolated(view, point):
    if isinstance(view.table, Vector):
        if point[1] != point[0]:
            raise UnseenError(f"{view.where}: a pulse width point needs one transition, not ({point[0]:g}, {point[1]:g}) ps")
        return linear(view.table, point[0])
    return bilinear(view.table, *point)


def condition(timing, where, pins=None):
    # a conjunction is read term by term; any other expression, such as a scan flop's next state, must read
    # only the cell's pins and is matched as written
    when = timing.attributes.get("when")
    if when is None:
        return None
    when = str(when).strip()
    if WHEN.fullmatch(when):
        return " & ".join(term.strip() for term in when.split("&"))
    try:
        named = boolean.names(when)
        boolean.evaluate(when, {pin: 0 for pin in named})
    except boolean.ExpressionError as error:
        raise UnseenError(f"{where}: when {when!r} is not a conjunction of pins and their negations, nor an expression "
                          f"({error})") from None
    if pins is None or not set(named) <= set(pins):
        raise UnseenError(f"{where}: when {when!r} is not a conjunction of pins and their negations, nor an expression of "
                          f"the cell's pins")
    return when


def pulse_view(library, pin, related, when, group, where, widest=False):
    # a scan flop and a clock gate also write a group without when, the widest of the pin's groups
    if related != pin.names[0] or (when is None and not widest):
        raise UnseenError(f"{where} needs the pin itself as related_pin and a when, has {related!r} and {when!r}")
    if not isinstance(group.table, Vector):
        raise UnseenError(f"{where} is not a one-axis table")
    if not group.names or template_variables(library, group.names[0], where) != PULSE_VARIABLES:
        raise UnseenError(f"{where} does not use a template of constrained_pin_transition alone")


def timed_view(library, pin, timing_type, group, delay, where):
    if len(pin.names) != 1 or not (delay or TIMING_TYPE.match(timing_type)):
        raise UnseenError(f"{where} is not a constraint of one pin at a clock edge")
    if not isinstance(group.table, Table):
        raise UnseenError(f"{where} is not a two-axis table")
    variables = DELAY_VARIABLES if delay else VARIABLES
    if not group.names or template_variables(library, group.names[0], where) != variables:
        raise UnseenError(f"{where} does not use a template of {' by '.join(variables)}")


def constraint_views(path, cell_name, corner, cell=None):
    # every constraint and judged delay group is named by the table of the description that it matches
    try:
        library = read_library(path)
        found = find_cell(library, cell_name)
    except ValueError as error:
        raise UnseenError(str(error)) from None
    if library.names != [f"{cell_name}_{corner}"]:
        raise UnseenError(f"{path}: library {library.names} is not {cell_name}_{corner}")
    unit = library.attributes.get("time_unit")
    if unit != "1ps":
        raise UnseenError(f"{path}: time_unit is {unit!r}, not 1ps")
    cell = cell or described_cell(cell_name)
    described = described_tables(cell)
    templates = template_indices(library, path)
    # only a scan flop writes a when that is not a conjunction, its next state
    pins = [name for pin in found.find("pin") for name in pin.names] if cell.scan else None

    views, problems = {}, []
    for pin in found.find("pin"):
        for timing in pin.find("timing"):
            timing_type = str(timing.attributes.get("timing_type", ""))
            related = str(timing.attributes.get("related_pin", ""))
            for group in timing.groups:
                delay = timing_type in DELAY_TYPES and group.kind in DELAY_GROUPS
                if group.kind not in CONSTRAINTS and not delay:
                    continue
                where = f"{path} line {group.line}: {group.kind} of pin {', '.join(pin.names)} {timing_type}"
                when = condition(timing, where, pins)
                if len(pin.names) == 1 and timing_type == PULSE:
                    pulse_view(library, pin, related, when, group, where, widest_pulses(cell))
                else:
                    timed_view(library, pin, timing_type, group, delay, where)

                table = described.get((pin.names[0], related, timing_type, group.kind, when))
                if table is None:
                    condition_text = f" when {when!r}" if when else ""
                    problems.append(f"{where} to {related}{condition_text} is not in the description of {cell_name}")
                elif table.name in views:
                    problems.append(f"{where}: a second table named {table.name}")
                else:
                    axes = templates.get(group.names[0], {})
                    grid = [axes[axis] for axis in ("index_1", "index_2") if axis in axes] or None
                    views[table.name] = ConstraintView(cell_name, corner, table.name, pin.names[0], related, timing_type,
                                                       group.kind, group.table, when, grid)
    if problems:
        raise UnseenError("; ".join(problems))
    return views


def matched_tables(cell, corner, liberty):
    views = constraint_views(liberty, cell.name, corner, cell)
    pairs, problems = [], []
    omitted = set(cell.omitted.get(corner, []))
    for (_, related, timing_type, group, _), table in described_tables(cell).items():
        if isinstance(table, SideGroup):
            if any(left_out(cell, omitted, member, table.name) for member in table.tables):
                continue
        elif not isinstance(table, DelayTable) and left_out(cell, omitted, table):
            continue
        if timing_type == PULSE and pulse_edge_left_out(cell, omitted, related, group):
            continue
        members = table.tables if isinstance(table, SideGroup) else [table]
        view = views.get(table.name)
        if view is None:
            problems.append(f"{liberty}: no table {table.name} ({group} of {members[0].pin}, {timing_type} to {related})")
        else:
            pairs.append((table, view))
    if problems:
        raise UnseenError("; ".join(problems))
    return pairs


# direct searches

def direct_point(table, constrained, related, p):
    # both starts, as the tables are measured
    state = jobs.worker()
    before = state.runs
    results = both_starts(table, constrained, related, None, None, p)
    return results, state.runs - before


def direct_delay(slew, load):
    state = jobs.worker()
    before = state.runs
    context = {"cell": state.cell.name, "corner": state.conventions.corner, "arc": f"{state.cell.data} to output",
               "slew": f"{slew:g} ps", "load": f"{load:g} fF", "point": "unseen"}
    values = {start: latch.measure_data_delay(state.runner, state.setting, slew, load, context, start) for start in STARTS}
    return values, state.runs - before


def direct_gate_delay(slew, load):
    # every side state of a clock gate from both starts, as the tables are measured
    state = jobs.worker()
    before = state.runs
    values = gate_delays(state, slew, load, {"point": "unseen"})
    return values, state.runs - before


def direct_asynchronous_delay(slew, load, number):
    # every side state from both starts, as the tables are measured
    state = jobs.worker()
    before = state.runs
    arc = state.cell.delays[number]
    context = {"cell": state.cell.name, "corner": state.conventions.corner,
               "arc": f"{arc['related']} {arc['edge']} to {arc['output']}", "slew": f"{slew:g} ps", "load": f"{load:g} fF",
               "point": "unseen"}
    values = {side.name: {start: asynchronous.measure_asynchronous_delay(state.runner, state.setting, arc, slew, load, side,
                                                                         context, start)
                          for start in side_starts(state.cell, arc, side)}
              for side in asynchronous.arc_sides(state.cell, arc)}
    return values, state.runs - before


def judged_delay(view, slew, load, values, runs, sides=asynchronous.SIDES, cell=None, arc=None):
    # an asynchronous arc takes the slowest of its side states, each the larger of its starts, and so does a
    # clock gate's arc over the side states that move its output at that edge
    if cell is not None and cell.kind == "clock_gate":
        way = "rise" if view.constraint == "cell_rise" else "fall"
        value = gate_slowest(values, view.constraint, view.where, gate.arc_sides(cell, arc, way), cell)
    elif view.timing_type == COMBINATIONAL:
        value = larger(values, view.constraint, view.where)
    else:
        starts = (lambda side: side_starts(cell, arc, side)) if cell is not None and arc is not None else (lambda side: STARTS)
        value = slowest(values, view.constraint, view.where, sides, starts)
    return Point(view.cell, view.corner, view.name, view.timing_type, view.constraint, DELAY, slew, load, value,
                 interpolated(view, (slew, load)), runs)


def judged_point(view, constrained, related, results, runs, criterion, starts=STARTS):
    try:
        value = larger(results, "pushout" if criterion == "pushout" else "capture", view.where, starts)
    except Exception as error:
        raise UnseenError(f"{view.where} ({constrained:g}, {related:g}) ps: {error}") from None
    if not math.isfinite(value):
        raise UnseenError(f"{view.where} ({constrained:g}, {related:g}) ps: the direct search gave no {criterion} result")
    return Point(view.cell, view.corner, view.name, view.timing_type, view.constraint, criterion, constrained, related,
                 value, interpolated(view, (constrained, related)), runs)


def judged_group(view, constrained, related, results, runs, criterion):
    # the worse side state, each the larger of its starts
    values = [judged_point(view, constrained, related, result, runs, criterion).direct for result in results]
    return replace(judged_point(view, constrained, related, results[0], runs, criterion), direct=max(values))


def measure(short, corner, liberty, criterion="pushout", build=Path("build"), workers=None, p=PUSHOUT, stream=None):
    if criterion not in CRITERIA:
        raise UnseenError(f"criterion {criterion} is not one of {', '.join(CRITERIA)}")
    cell = cells.load(short)
    pairs = matched_tables(cell, corner, liberty)

    plan, problems = [], []
    for table, view in pairs:
        try:
            plan.extend((table, view, point) for point in view_points(view))
        except UnseenError as error:
            problems.append(str(error))
    if not plan:
        return [], problems

    points = []
    sizes = {}
    for _, view, _ in plan:
        sizes[view.name] = sizes.get(view.name, 0) + 1
    root = Path(build) / "runs" / cell.name / corner / "unseen"
    with jobs.pool(root, corner, short, workers, states=root / "states") as pool, \
            Progress(f"{cell.name} {corner} unseen points", sizes, stream=stream) as progress:
        prepare_states(pool, cell)
        # one direct delay run gives both edges, so the rise and fall tables of an arc share it
        # and a clock gate's arcs share the run of every side state at a point
        delays = {}
        gated = cell.kind == "clock_gate"
        for table, view, point in plan:
            if isinstance(table, DelayTable) and gated:
                shared_point = next((job for (_, other), job in delays.items() if other == point), None)
                delays[table.number, point] = shared_point or pool.submit(direct_gate_delay, *point)
            elif isinstance(table, DelayTable) and (table.number, point) not in delays:
                delays[table.number, point] = (pool.submit(direct_delay, *point) if table.edge is None else
                                               pool.submit(direct_asynchronous_delay, *point, table.number))
        # a scan flop's side groups take the worse of their side states' searches at the point, shared with the
        # side tables' own rows where those are judged too
        searches = {}
        for table, view, point in plan:
            for member in (table.tables if isinstance(table, SideGroup) else [] if isinstance(table, DelayTable) else [table]):
                if (member.name, point) not in searches:
                    searches[member.name, point] = pool.submit(direct_point, member, *point, p)
        submitted = [(table, view, point, delays[table.number, point] if isinstance(table, DelayTable) else
                      [searches[member.name, point] for member in table.tables] if isinstance(table, SideGroup) else
                      searches[table.name, point])
                     for table, view, point in plan]
        judged = {(table.name, point) for table, _, point in plan if not isinstance(table, (SideGroup, DelayTable))}
        shared = set()
        for table, view, (constrained, related), job in submitted:
            # any failure of one search is kept as an error of the check, and the other searches still report
            runs = 0
            try:
                if isinstance(table, SideGroup):
                    found = [member.result() for member in job]
                    runs = 0
                    for member, (_, count) in zip(table.tables, found):
                        key = (member.name, (constrained, related))
                        runs += 0 if key in judged or key in shared else count
                        shared.add(key)
                    points.append(judged_group(view, constrained, related, [result for result, _ in found], runs, criterion))
                    progress.advance(view.name, 1, runs)
                    continue
                result, runs = job.result()
                if view.delay:
                    key = (None if gated else table.number, constrained, related)
                    runs = 0 if key in shared else runs
                    shared.add(key)
                    sides = asynchronous.arc_sides(cell, cell.delays[table.number]) if table.edge else ()
                    points.append(judged_delay(view, constrained, related, result, runs, sides, cell, cell.delays[table.number]))
                else:
                    points.append(judged_point(view, constrained, related, result, runs, criterion, table_starts(table)))
            except Exception as error:
                problems.append(f"{view.where} ({constrained:g}, {related:g}) ps: {type(error).__name__}: {error}")
            progress.advance(view.name, 1, runs)
    return points, problems


# report file

def number(text, column, where):
    return reports.number(text, column, where, UnseenError)


def parse_row(row, where):
    if None in row or any(value is None for value in row.values()):
        raise UnseenError(f"{where}: row does not have the {len(COLUMNS)} fields of the header")
    for column in COLUMNS[:6]:
        if not row[column].strip():
            raise UnseenError(f"{where}: {column} is empty")
    if row["criterion"] not in CRITERIA + (DELAY,):
        raise UnseenError(f"{where}: criterion {row['criterion']!r} is not one of {', '.join(CRITERIA + (DELAY,))}")
    groups = DELAY_GROUPS if row["criterion"] == DELAY else CONSTRAINTS
    if row["constraint"] not in groups:
        raise UnseenError(f"{where}: constraint {row['constraint']!r} is not one of {', '.join(groups)}")
    values = {column: number(row[column], column, where) for column in COLUMNS[6:11]}
    if not re.fullmatch(r"[0-9]+", row["runs"]):
        raise UnseenError(f"{where}: runs is {row['runs']!r}, not a count")

    point = Point(row["cell"], row["corner"], row["table"], row["timing_type"], row["constraint"], row["criterion"],
                  values["index_1"], values["index_2"], values["direct_ps"], values["interpolated_ps"],
                  int(row["runs"]))
    if abs(point.error - values["error_ps"]) > STORED_SLACK:
        raise UnseenError(f"{where}: error_ps {values['error_ps']:g} is not direct_ps minus interpolated_ps")
    return point


def read_rows(path):
    return reports.read(path, COLUMNS, parse_row, UnseenError)


def write_csv(path, points):
    # rows of other cells and corners in an existing report are kept
    fresh = {(point.cell, point.corner) for point in points}
    kept = [row for row in read_rows(path) if (row.cell, row.corner) not in fresh] if Path(path).exists() else []
    return reports.write(path, COLUMNS, [point.row() for point in kept + list(points)])


def check_report(report, folder, criterion="pushout"):
    folder = Path(folder)
    files = sorted(folder.glob("*/*.lib"))
    if not files:
        raise UnseenError(f"{folder}: holds no Liberty file of the form CORNER/CELL.lib")
    rows = read_rows(report)

    views, expected, problems, described = {}, {}, [], {}
    for path in files:
        if path.stem not in described:
            described[path.stem] = described_cell(path.stem)
        for name, view in constraint_views(path, path.stem, path.parent.name, described[path.stem]).items():
            key = (view.cell, view.corner, name)
            views[key] = view
            try:
                expected[key] = view_points(view)
            except UnseenError as error:
                problems.append(str(error))

    found = {}
    for row in rows:
        key = (row.cell, row.corner, row.table)
        point = (row.constrained, row.related)
        view = views.get(key)
        if view is None:
            problems.append(f"stale row {row.label(True)}: no committed Liberty file holds this table")
            continue
        if (row.timing_type, row.constraint) != (view.timing_type, view.constraint):
            problems.append(f"row {row.label(True)} names {row.constraint} {row.timing_type}, "
                            f"the committed table is {view.constraint} {view.timing_type}")
        if row.criterion != (DELAY if view.delay else criterion):
            problems.append(f"row {row.label(True)} was searched under {row.criterion}, the library carries {criterion}")
        if point not in expected.get(key, []):
            problems.append(f"stale row {row.label(True)}: not one of the table's unseen points")
            continue
        if point in found.setdefault(key, {}):
            problems.append(f"row {row.label(True)} appears twice")
            continue
        found[key][point] = row

    points = []
    for key, view in views.items():
        for point in expected.get(key, []):
            row = found.get(key, {}).get(point)
            if row is None:
                problems.append(f"missing row: {view.where} ({point[0]:g}, {point[1]:g}) ps")
                continue
            points.append(replace(row, interpolated=interpolated(view, point)))
    return points, problems


# command

def main(options, log=print):
    report = getattr(options, "report", None)
    label, what, full = ("unseen report", "rows", True) if report else ("unseen points", "points", False)
    try:
        if report:
            if options.cell or options.liberty:
                raise UnseenError("--report reads a stored report against --library and takes neither --cell nor --liberty")
            points, problems = check_report(report, options.library, options.criterion)
        else:
            missing = [flag for flag, value in (("--cell", options.cell), ("--corner", options.corner),
                                                ("--liberty", options.liberty)) if not value]
            if missing:
                raise UnseenError(f"needs {', '.join(missing)} (or --report)")
            points, problems = measure(options.cell, options.corner, options.liberty, options.criterion,
                                       Path(options.build), options.workers)
    except (UnseenError, SimulationError, ConventionsError, cells.CellError) as error:
        points, problems = [], [str(error)]

    for point in points:
        log(point.line(full))
    for problem in problems:
        log(f"error: {problem}")

    if not report and points and not problems:
        cell = points[0].cell
        out = Path(options.csv) if options.csv else Path(options.build) / "unseen" / f"{cell}_{options.corner}.csv"
        try:
            log(f"wrote {write_csv(out, points)}")
        except UnseenError as error:
            log(f"error: {error}")
            problems.append(str(error))

    text, passed = summary(points, problems, label, what, full)
    log(text)
    return 0 if passed else 1
