import sys
import time

from tqdm import tqdm


def duration(seconds):
    seconds = int(max(0, seconds) + 0.5)
    if seconds < 60:
        return f"{seconds} s"
    if seconds < 3600:
        return f"{seconds // 60} min {seconds % 60:02d} s"
    return f"{seconds // 3600} h {seconds % 3600 // 60:02d} min"


def count(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"{name} must be a non-negative integer, not {value!r}")
    return value


class Progress:
    def __init__(self, label, tables, stream=None, clock=time.monotonic):
        self.label = label
        self.sizes = {name: count(size, f"size of table {name}") for name, size in tables.items()}
        self.done = dict.fromkeys(self.sizes, 0)
        self.runs = 0
        self.stream = sys.stderr if stream is None else stream
        self.clock = clock
        self.start = clock()

        # plain lines go to logs and pipes, the bar only to a terminal
        isatty = getattr(self.stream, "isatty", None)
        self.bar = None
        if isatty and isatty():
            self.bar = tqdm(total=self.total, desc=label, file=self.stream, postfix=self.summary(points=False),
                            bar_format="{desc}: {percentage:3.0f}%|{bar}| {n_fmt}/{total_fmt} points{postfix}")

    @property
    def total(self):
        return sum(self.sizes.values())

    @property
    def points(self):
        return sum(self.done.values())

    @property
    def tables_done(self):
        return sum(self.done[name] == size for name, size in self.sizes.items())

    def summary(self, points=True):
        elapsed = self.clock() - self.start
        parts = [f"{self.tables_done} of {len(self.sizes)} tables"]
        if points:
            parts.append(f"{self.points:,} of {self.total:,} points")
        parts += [f"{self.runs:,} ngspice runs", f"{duration(elapsed)} elapsed"]

        # no estimate before the first point nor after the last
        left = self.total - self.points
        if self.points and left:
            parts.append(f"about {duration(elapsed / self.points * left)} left")
        return ", ".join(parts)

    def advance(self, table, points, runs):
        if table not in self.sizes:
            raise ValueError(f"{self.label}: no table {table!r} in this run")
        count(points, "points")
        count(runs, "runs")
        if self.done[table] + points > self.sizes[table]:
            raise ValueError(f"{self.label}: {table} holds {self.sizes[table]} points, "
                             f"{self.done[table]} done and {points} more reported")

        finished = self.done[table] < self.sizes[table] <= self.done[table] + points
        self.done[table] += points
        self.runs += runs

        if self.bar is not None:
            self.bar.n = self.points
            self.bar.set_postfix_str(self.summary(points=False))
        elif finished:
            print(f"{self.label}: {table} done, {self.summary()}", file=self.stream, flush=True)

    def close(self):
        if self.bar is not None:
            self.bar.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        self.close()
        return False
