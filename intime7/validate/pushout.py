from pathlib import Path

from .. import cells, jobs
from ..measure import characterise, flop
from ..views.liberty import cell_tables, read_library

STEP = 0.1
SPAN = 1.0
TABLE = "D_setup_rise"
POINT = (2, 2)


class PushoutCheckError(Exception):
    pass


def own_probe(table, constrained, related, offset, window_delay):
    state = jobs.worker()
    case = flop.ConstraintCase(table.kind, table.rising, constrained, related, state.load_index[0])
    context = {"cell": state.cell.name, "check": "pushout sweep", "slews": f"{constrained:g}/{related:g} ps"}
    return offset, flop.probe_constraint(state.runner, state.setting, case, offset, window_delay, context)


def product_search(table, constrained, related, p):
    result = characterise.search(table, constrained, related, p=p)
    return result.pushout, result.reference_delay, sum(result.runs.values())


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


def judge(search_value, committed, limit, tolerance=STEP + 0.02):
    faults = []
    for name, value in (("search", search_value), ("committed table", committed)):
        if value is None:
            faults.append(f"{name} gives no pushout value")
        elif abs(value - limit) > tolerance:
            faults.append(f"{name} gives {value:.3f} ps, the sweep {limit:.3f} ps")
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

    with jobs.pool(Path(build), corner, cell_short, workers) as pool:
        searched = pool.submit(product_search, table, constrained, related, p)
        # the reference is the settled run of the deck, made here and not by the search, so a fault in the
        # search's reference cannot move both
        far = pool.submit(own_probe, table, constrained, related, None, 30.0 + 0.5 * related).result()[1]
        if not far[0] or far[1] is None:
            raise PushoutCheckError("the settled reference run does not capture")
        reference = far[1]
        offsets = [committed + STEP * k for k in range(-round(SPAN / STEP), round(SPAN / STEP) + 1)]
        runs = [pool.submit(own_probe, table, constrained, related, offset, reference) for offset in offsets]
        points = [job.result() for job in runs]
        search_value, search_reference, search_runs = searched.result()

    bound = (1 + p) * reference
    limit = sweep_limit(points, bound)
    log(f"pushout check {cell.name} {corner} {TABLE} at {constrained:g}/{related:g} ps: own reference {reference:.3f} ps "
        f"(search's {search_reference:.3f} ps), sweep limit {limit:.3f} ps, search {search_value:.3f} ps, committed {committed:.3f} ps, "
        f"{len(points) + 1 + search_runs} runs")
    return judge(search_value, committed, limit)
