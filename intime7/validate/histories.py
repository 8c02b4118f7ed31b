import math
from dataclasses import dataclass
from pathlib import Path

from .. import cells, jobs, reports
from ..measure import history
from ..measure.characterise import (PulseTable, both_starts, constraint_tables, make_states, pulse_search, pulse_tables, search,
                                    start_name, start_states, table_starts)
from ..measure.flop import ASSERTED_START, SETTLED
from ..measure.search import SearchError
from ..progress import Progress
from ..simulation import SimulationError

BOUND = 0.1
POINT = (56.0, 113.0)
PULSE_POINT = 226.0
CRITERIA = ("pushout", "capture")
COLUMNS = ["cell", "corner", "table", "index_1", "index_2", "history", "capture_ps", "pushout_ps", "runs"]

# idle times after one cycle, the settled start, and running cycles with the data held or toggling
IDLE_HISTORIES = [history.History(cycles=1, idle=idle) for idle in history.IDLES]
RUNNING_HISTORIES = [history.History(cycles=count, data=mode) for mode in history.MODES for count in history.COUNTS]
HISTORIES = list({item.name: item for item in IDLE_HISTORIES + RUNNING_HISTORIES}.values())
# a table that starts with a pin asserted is also held to the clock running with the pin asserted
RESET_HISTORIES = [history.History(cycles=count, asserted=True) for count in history.COUNTS]
ACTIVE = start_name(history.ACTIVE)
RESET = start_name(history.RESET)


class HistoryError(Exception):
    pass


@dataclass
class Row:
    cell: str
    corner: str
    table: str
    index_1: float
    index_2: float
    history: str
    capture: float
    pushout: float
    runs: int

    def row(self):
        return {"cell": self.cell, "corner": self.corner, "table": self.table, "index_1": f"{self.index_1:g}",
                "index_2": f"{self.index_2:g}", "history": self.history, "capture_ps": f"{self.capture:.4f}",
                "pushout_ps": f"{self.pushout:.4f}", "runs": str(self.runs)}


def study_point(table, point=None):
    if point is not None:
        return point
    if isinstance(table, PulseTable):
        return PULSE_POINT, PULSE_POINT
    return POINT


def settled_search(table, constrained, related, p):
    state = jobs.worker()
    before = state.runner.runs
    results = both_starts(table, constrained, related, None, None, p, origins=(SETTLED,))
    return results[SETTLED], state.runner.runs - before


def history_search(table, constrained, related, seed, neighbour, origin, p):
    # the settled result seeds the bracket, as it seeds the active start in the tables
    state = jobs.worker()
    before = state.runner.runs
    if isinstance(table, PulseTable):
        result = pulse_search(table, constrained, seed, neighbour, p, origin)
    else:
        result = search(table, constrained, related, seed, neighbour, p, origin)
    return result, state.runner.runs - before


def state_groups(histories):
    # one job for each data mode and stored value walks its chain once, from the shortest history to the longest
    groups = {}
    for item in sorted(histories, key=lambda item: (item.cycles, item.idle)):
        groups.setdefault((item.data, item.initial, item.asserted), []).append(item)
    return groups


def table_histories(table, histories):
    # the reset sequence serves only the tables that start with a pin asserted
    asserted = ASSERTED_START in table_starts(table)
    return [item for item in histories if asserted or not item.asserted]


def make_group(stored, keys, group):
    runs = 0
    for origin in group:
        runs += make_states(stored, keys, origin)[1]
    return runs


def study(short, corner, build=Path("build") / "history", workers=None, p=0.10, tables=None, point=None, histories=None,
          stream=None):
    cell = cells.load(short)
    chosen = [table for table in constraint_tables(cell) + pulse_tables(cell) if tables is None or table.name in tables]
    if tables is not None and len(chosen) != len(set(tables)):
        raise HistoryError(f"{cell.name} has no table among {sorted(set(tables) - {table.name for table in chosen})}")
    if histories is None:
        histories = HISTORIES + (RESET_HISTORIES if any(ASSERTED_START in table_starts(table) for table in chosen) else [])
    root = Path(build) / cell.name / corner
    sizes = {table.name: len(table_histories(table, histories)) + 1 for table in chosen}
    rows = []
    with jobs.pool(root / "runs", corner, short, workers, states=root / "states") as pool, \
            Progress(f"{cell.name} {corner} history study", sizes, stream=stream) as progress:
        # states first, one chain for each data mode and stored value
        groups = state_groups(histories)
        made = [pool.submit(make_group, stored, keys, group) for group in groups.values()
                for stored, keys in start_states(cell).items()]
        settled = {table.name: pool.submit(settled_search, table, *study_point(table, point), p) for table in chosen}
        for job in made:
            job.result()

        searches = {}
        for table in chosen:
            constrained, related = study_point(table, point)
            result, runs = settled[table.name].result()
            rows.append(Row(cell.name, corner, table.name, constrained, related, SETTLED, result.capture, value(result, "pushout"), runs))
            progress.advance(table.name, 1, runs)
            for origin in table_histories(table, histories):
                searches[table.name, origin.name] = pool.submit(history_search, table, constrained, related, result.capture,
                                                                result.pushout, origin, p)
        for (name, history_name), job in searches.items():
            result, runs = job.result()
            constrained, related = next((row.index_1, row.index_2) for row in rows if row.table == name)
            rows.append(Row(cell.name, corner, name, constrained, related, history_name, result.capture, value(result, "pushout"),
                            runs))
            progress.advance(name, 1, runs)
    return rows


def value(result, criterion):
    found = result.pushout if criterion == "pushout" else result.capture
    if found is None or not math.isfinite(found):
        raise HistoryError(f"a search gave no {criterion} result")
    return found


# judgement

@dataclass
class Verdict:
    cell: str
    corner: str
    table: str
    point: tuple
    starts: float
    worst: float
    worst_history: str
    rows: int

    @property
    def shortfall(self):
        return self.worst - self.starts

    @property
    def passed(self):
        return self.shortfall <= BOUND

    def line(self):
        return (f"{self.cell} {self.corner} {self.table} at ({self.point[0]:g}, {self.point[1]:g}) ps: worst of the starts "
                f"{self.starts:.3f} ps, worst of {self.rows} histories "
                f"{self.worst:.3f} ps ({self.worst_history}), short by {self.shortfall:.3f} ps, bound {BOUND:g} ps: "
                f"{'PASS' if self.passed else 'FAIL'}")


def verdicts(rows, criterion="pushout"):
    # the worse of the two starts against the worst value over every history of the same table
    if criterion not in CRITERIA:
        raise HistoryError(f"criterion {criterion} is not one of {', '.join(CRITERIA)}")
    tables = {}
    for row in rows:
        key = (row.cell, row.corner, row.table, (row.index_1, row.index_2))
        found = tables.setdefault(key, {})
        if row.history in found:
            raise HistoryError(f"{row.cell} {row.corner} {row.table} holds history {row.history} twice")
        found[row.history] = row.pushout if criterion == "pushout" else row.capture
    judged = []
    for (cell, corner, table, point), found in tables.items():
        # a table studied with the reset sequence was written as the largest of three starts
        starts = (SETTLED, ACTIVE, RESET) if any("_asserted" in name for name in found) else (SETTLED, ACTIVE)
        missing = [name for name in starts if name not in found]
        if missing:
            raise HistoryError(f"{cell} {corner} {table} has no value from the {' and '.join(missing)} start")
        for name, number in found.items():
            if not isinstance(number, (int, float)) or isinstance(number, bool) or not math.isfinite(number):
                raise HistoryError(f"{cell} {corner} {table} history {name} holds {number!r}")
        starts = max(found[name] for name in starts)
        worst_history = max(found, key=lambda name: found[name])
        judged.append(Verdict(cell, corner, table, point, starts, found[worst_history], worst_history, len(found)))
    return judged


# report file

def write_csv(path, rows):
    fresh = {(row.cell, row.corner, row.table, row.index_1, row.index_2) for row in rows}
    kept = [row for row in read_rows(path) if (row.cell, row.corner, row.table, row.index_1, row.index_2) not in fresh] \
        if Path(path).exists() else []
    return reports.write(path, COLUMNS, [row.row() for row in kept + list(rows)])


def parse_row(row, where):
    if None in row or any(item is None or item == "" for item in row.values()):
        raise HistoryError(f"{where}: row does not have the {len(COLUMNS)} fields of the header")
    if not row["runs"].isdigit():
        raise HistoryError(f"{where}: runs is {row['runs']!r}, not a count")
    numbers = {column: reports.number(row[column], column, where, HistoryError)
               for column in ("index_1", "index_2", "capture_ps", "pushout_ps")}
    return Row(row["cell"], row["corner"], row["table"], numbers["index_1"], numbers["index_2"], row["history"],
               numbers["capture_ps"], numbers["pushout_ps"], int(row["runs"]))


def read_rows(path):
    return reports.read(path, COLUMNS, parse_row, HistoryError)


def main(options, log=print):
    try:
        if options.report:
            rows = read_rows(options.report)
        else:
            if not (options.cell and options.corner):
                raise HistoryError("needs --cell and --corner, or --report")
            point = tuple(options.point) if options.point else None
            tables = options.table or None
            rows = study(options.cell, options.corner, Path(options.build), options.workers, tables=tables, point=point)
            out = Path(options.csv) if options.csv else Path(options.build) / f"{options.cell}_{options.corner}.csv"
            log(f"wrote {write_csv(out, rows)}")
        judged = verdicts(rows, options.criterion)
    except (HistoryError, SearchError, SimulationError, cells.CellError) as error:
        log(f"history study: {error}")
        log("history study: FAIL")
        return 1
    for verdict in judged:
        log(verdict.line())
    failed = [verdict for verdict in judged if not verdict.passed]
    log(f"history study: {len(judged) - len(failed)} of {len(judged)} tables within {BOUND:g} ps: "
        f"{'PASS' if judged and not failed else 'FAIL'}")
    return 0 if judged and not failed else 1
