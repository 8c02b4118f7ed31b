from pathlib import Path

from .. import cells, jobs
from ..measure import characterise, flop
from ..measure.flop import STARTS
from ..views.liberty import cell_tables, read_library

STEP = 0.1
SPAN = 1.0
TABLE = "D_setup_rise"
POINT = (2, 2)


class PushoutCheckError(Exception):
    pass


def own_probe(table, constrained, related, offset, window_delay, start=STARTS[0]):
    state = jobs.worker()
    case = flop.ConstraintCase(table.kind, table.rising, constrained, related, state.load_index[0])
    context = {"cell": state.cell.name, "check": "pushout sweep", "slews": f"{constrained:g}/{related:g} ps"}
    return offset, flop.probe_constraint(state.runner, state.setting, case, offset, window_delay, context, start)


def product_search(table, constrained, related, p):
    results = characterise.both_starts(table, constrained, related, None, None, p)
    return {start: (result.pushout, result.reference_delay, sum(result.runs.values())) for start, result in results.items()}


def sweep_limit(points, bound):
    # lowest passing offset of a sweep whose passes all lie above its failures
    ordered = sorted(points)
    passing = [offset for offset, (captured, delay) in ordered if captured and delay is not None and delay <= bound]
    failing = [offset for offset, (captured, delay) in ordered if not (captured and delay is not None and delay <= bound)]
    if not passing:
        raise PushoutCheckError(f"no sweep offset from {ordered[0][0]:.2f} to {ordered[-1][0]:.2f} ps meets the pushout bound {bound:.3f} ps")
    if not failing:
        raise PushoutCheckError(f"every sweep offset from {ordered[0][0]:.2f} to {ordered[-1][0]:.2f} ps meets the pushout bound {bound:.3f} ps")
    if max(failing) > min(passing):
        raise PushoutCheckError(f"sweep fails at {max(failing):.2f} ps above a pass at {min(passing):.2f} ps")
    return min(passing)


def start_limit(points, bound):
    # a start whose every swept offset passes lies below the sweep, so it cannot be the one that the table carries
    if all(captured and delay is not None and delay <= bound for _, (captured, delay) in points):
        return None
    return sweep_limit(points, bound)


def judge(search_value, committed, limit, tolerance=STEP + 0.02):
    faults = []
    for name, value in (("search", search_value), ("committed table", committed)):
        if value is None:
            faults.append(f"{name} gives no pushout value")
        elif abs(value - limit) > tolerance:
            faults.append(f"{name} gives {value:.3f} ps, the sweep {limit:.3f} ps")
    return faults


def judge_starts(searched, committed, limits, lowest, tolerance=STEP + 0.02):
    # each start's search against its own sweep, and the table against the larger limit
    faults = []
    if sorted(searched) != sorted(limits):
        return [f"the search gives starts {sorted(searched)} and the sweep {sorted(limits)}"]
    for start, limit in limits.items():
        value = searched[start]
        if value is None:
            faults.append(f"{start} search gives no pushout value")
        elif limit is None and value > lowest + tolerance:
            faults.append(f"{start} search gives {value:.3f} ps where every swept offset from {lowest:.3f} ps passes")
        elif limit is not None and abs(value - limit) > tolerance:
            faults.append(f"{start} search gives {value:.3f} ps, its sweep {limit:.3f} ps")
    found = [limit for limit in limits.values() if limit is not None]
    if not found:
        faults.append(f"every swept offset of every start passes, so the committed {committed:.3f} ps lies above both limits")
    elif committed is None or abs(committed - max(found)) > tolerance:
        shown = "none" if committed is None else f"{committed:.3f} ps"
        faults.append(f"committed table gives {shown}, the larger sweep limit {max(found):.3f} ps")
    return faults


def check(liberty, cell_short="DFFHQNx1", corner="tt", p=0.10, build=Path("build") / "pushout_check", workers=None, log=print):
    library = read_library(liberty)
    cell = cells.load(cell_short)
    table = next(table for table in characterise.constraint_tables(cell) if table.name == TABLE)
    tables = cell_tables(library, cell.name)
    key = (table.pin, table.related, table.timing_type(cell), "")
    if key not in tables:
        raise PushoutCheckError(f"{liberty} has no {table.kind} table of {table.pin}")
    values = tables[key][table.group]
    i, j = POINT
    constrained, related = values.index_1[i], values.index_2[j]
    committed = values.values[i][j]

    offsets = [committed + STEP * k for k in range(-round(SPAN / STEP), round(SPAN / STEP) + 1)]
    with jobs.pool(Path(build), corner, cell_short, workers) as pool:
        searched = pool.submit(product_search, table, constrained, related, p)
        # each start's reference is its own run of the deck with no data edge, made here and not by the search,
        # so a fault in the search's reference cannot move both
        references, sweeps = {}, {}
        for start in STARTS:
            far = pool.submit(own_probe, table, constrained, related, None, 30.0 + 0.5 * related, start).result()[1]
            if not far[0] or far[1] is None:
                raise PushoutCheckError(f"the {start} reference run does not capture")
            references[start] = far[1]
            sweeps[start] = [pool.submit(own_probe, table, constrained, related, offset, far[1], start) for offset in offsets]
        points = {start: [job.result() for job in jobs_] for start, jobs_ in sweeps.items()}
        found = searched.result()

    limits = {start: start_limit(points[start], (1 + p) * references[start]) for start in STARTS}
    runs = sum(len(items) + 1 for items in points.values()) + sum(item[2] for item in found.values())
    for start in STARTS:
        limit = "below the sweep" if limits[start] is None else f"{limits[start]:.3f} ps"
        log(f"pushout check {cell.name} {corner} {TABLE} at {constrained:g}/{related:g} ps, {start} start: own reference "
            f"{references[start]:.3f} ps (search's {found[start][1]:.3f} ps), sweep limit {limit}, search {found[start][0]:.3f} ps")
    log(f"pushout check: committed {committed:.3f} ps, {runs} runs")
    return judge_starts({start: item[0] for start, item in found.items()}, committed, limits, offsets[0])
