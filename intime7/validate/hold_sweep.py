import math
import numbers

from ..tables import Table
from ..views.liberty import cell_tables, read_library


STARTS = ("settled", "active")
# a check that starts with a pin asserted is also swept after the clock ran with the pin asserted
ASSERTED_STARTS = STARTS + ("reset",)


class HoldSweepError(Exception):
    pass


def finite(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise HoldSweepError(f"{name} {value!r} is not a finite number")
    return float(value)


def positive(value, name):
    value = finite(value, name)
    if value <= 0:
        raise HoldSweepError(f"{name} {value:g} is not positive")
    return value


def table_value(liberty, cell, key, group, constrained, related):
    tables = cell_tables(read_library(liberty), cell)
    if key not in tables or group not in tables[key]:
        raise HoldSweepError(f"{liberty} has no {group} of {cell} for pin, related pin, timing type and when {key}")
    table = tables[key][group]
    if not isinstance(table, Table):
        raise HoldSweepError(f"{liberty}: {group} of {cell} {key} is not a two-index table")

    # the point must be on the grid, because an interpolated value is not what the sweep measures
    if constrained not in table.index_1 or related not in table.index_2:
        raise HoldSweepError(f"{liberty}: ({constrained:g}, {related:g}) ps is not a point of {group} of {cell} {key}")
    return table.values[table.index_1.index(constrained)][table.index_2.index(related)]


def read_points(points):
    if points is None or len(points) == 0:
        raise HoldSweepError("the sweep holds no probes")
    found = {}
    for point in points:
        try:
            offset, captured, delay = point
        except (TypeError, ValueError):
            raise HoldSweepError(f"sweep probe {point!r} is not (offset, captured, delay)") from None
        offset = finite(offset, "sweep offset")
        if not isinstance(captured, bool):
            raise HoldSweepError(f"probe at {offset:.3f} ps has capture result {captured!r}, not true or false")
        if delay is not None:
            delay = positive(delay, f"delay of the probe at {offset:.3f} ps")
        elif captured:
            raise HoldSweepError(f"probe at {offset:.3f} ps captured but gives no delay")
        if offset in found:
            raise HoldSweepError(f"the sweep holds two probes at {offset:.3f} ps")
        found[offset] = (captured, delay)
    return sorted(found.items())


def lowest_pass(points, criterion, passes):
    ordered = read_points(points)
    passing = [offset for offset, (captured, delay) in ordered if passes(captured, delay)]
    failing = [offset for offset, (captured, delay) in ordered if not passes(captured, delay)]
    span = f"from {ordered[0][0]:.3f} to {ordered[-1][0]:.3f} ps"
    if not passing:
        raise HoldSweepError(f"no probe {span} passes {criterion}")
    if not failing:
        raise HoldSweepError(f"every probe {span} passes {criterion}, so the sweep does not reach the boundary")
    if max(failing) > min(passing):
        raise HoldSweepError(f"the probe at {max(failing):.3f} ps fails {criterion} above a pass at {min(passing):.3f} ps")
    return min(passing)


def capture_limit(points):
    return lowest_pass(points, "capture", lambda captured, delay: captured)


def pushout_limit(points, reference, p):
    reference = positive(reference, "reference delay")
    p = finite(p, "pushout fraction")
    if p < 0:
        raise HoldSweepError(f"pushout fraction {p:g} is negative")
    bound = (1 + p) * reference
    return lowest_pass(points, f"capture with a delay within {bound:.3f} ps", lambda captured, delay: captured and delay <= bound)


def table_faults(limit, table, tolerance):
    table = finite(table, "table value")
    tolerance = finite(tolerance, "tolerance")
    if tolerance < 0:
        raise HoldSweepError(f"tolerance {tolerance:g} ps is negative")

    faults = []
    if abs(table - limit) > tolerance:
        faults.append(f"the table holds {table:.3f} ps and the sweep passes from {limit:.3f} ps, "
                      f"{table - limit:+.3f} ps apart where {tolerance:g} ps is allowed")
    return faults


def compare(points, reference, p, table, tolerance):
    limit = pushout_limit(points, reference, p)
    return limit, table_faults(limit, table, tolerance)


def start_entries(found, what, starts=STARTS):
    if not isinstance(found, dict):
        raise HoldSweepError(f"{what} {found!r} is not a mapping of start to value")
    missing = [start for start in starts if start not in found]
    unknown = sorted(repr(start) for start in found if start not in starts)
    if missing or unknown:
        raise HoldSweepError(f"{what} must hold exactly the starts {', '.join(starts)}: "
                             f"{', '.join(missing) or 'none'} missing and {', '.join(unknown) or 'none'} unknown")
    return [(start, found[start]) for start in starts]


def larger_start(limits, starts=STARTS):
    # a table value is the largest of the starts, and a tie goes to the one named first
    values = [(start, finite(value, f"limit of the {start} start"))
              for start, value in start_entries(limits, "start limits", starts)]
    return max(values, key=lambda entry: entry[1])


def compare_starts(sweeps, p, table, tolerance, starts=STARTS):
    # each start is judged against the reference delay of its own start
    limits = {}
    for start, sweep in start_entries(sweeps, "start sweeps", starts):
        try:
            points, reference = sweep
        except (TypeError, ValueError):
            raise HoldSweepError(f"sweep of the {start} start is not (probes, reference delay)") from None
        try:
            limits[start] = pushout_limit(points, reference, p)
        except HoldSweepError as error:
            raise HoldSweepError(f"{start} start: {error}") from None
    start, limit = larger_start(limits, starts)
    return limits, start, table_faults(limit, table, tolerance)
