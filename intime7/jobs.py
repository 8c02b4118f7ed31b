import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import cells, conventions, kit
from .measure.flop import Setting
from .simulation import Runner

_worker = None
_failure = None


class WorkerError(Exception):
    pass


class Worker:
    def __init__(self, root, corner, short, step_scale=1.0, states=None):
        self.conventions = conventions.corner(corner)
        self.cell = cells.load(short)
        self.load_index = conventions.load_index(self.cell.name, corner)
        self.setting = Setting(self.cell, self.conventions.nom_voltage, self.load_index[-1])
        # history states are shared by every worker of a pool, and kept with the results when a folder is given
        states = Path(states) if states is not None else Path(root) / "states"
        self.folder = Path(root) / f"worker-{os.getpid()}"
        self.states, self.step_scale = states, step_scale
        self.runner = Runner(self.folder, self.conventions, kit.rewrite(self.cell.name), step_scale, states, self.cell.held)
        self.windows = {}
        self.views = {}
        if self.cell.enables:
            self.views[self.cell.data, 0] = (self.setting, self.runner)
        elif self.cell.scan:
            self.views[self.cell.data, view_key(self.cell.others)] = (self.setting, self.runner)

    def view(self, pin, other=0):
        # a clock gate timed through one enable with the other at a level, or a scan flop through one pin with the
        # others at the levels of a side state: its own runner in a folder of this worker's folder, and its own
        # history states, whose names do not say which pin was driven
        key = (pin, view_key(other))
        if key not in self.views:
            if isinstance(other, dict):
                cell = self.cell.side_view(pin, other)
                name = f"{pin}_{cells.side_name(other)}"
            else:
                cell = self.cell.view(pin, other)
                name = f"{pin}{'' if other == 0 else f'_other{other}'}"
            runner = Runner(self.folder / name, self.conventions, kit.rewrite(self.cell.name), self.step_scale, self.states / name,
                            cell.held)
            self.views[key] = (Setting(cell, self.conventions.nom_voltage, self.load_index[-1]), runner)
        return self.views[key]

    @property
    def runs(self):
        # the runs of every runner of the worker
        return sum(runner.runs for _, runner in self.views.values()) if self.views else self.runner.runs


def view_key(other):
    return tuple(sorted(other.items())) if isinstance(other, dict) else other


def start_worker(root, corner, short, step_scale=1.0, states=None):
    global _worker, _failure
    _worker, _failure = None, None

    # an error raised in a pool initializer breaks the pool and each child prints its own traceback, so the
    # error is kept here and raised by the first job instead, which carries it back to the parent
    try:
        _worker = Worker(root, corner, short, step_scale, states)
    except Exception as error:
        _failure = f"worker for {short} at {corner} could not start: {type(error).__name__}: {error}"


def worker():
    if _failure is not None:
        raise WorkerError(_failure)
    if _worker is None:
        raise RuntimeError("no worker started in this process")
    return _worker


def core_count():
    return len(os.sched_getaffinity(0))


def pool(root, corner, short, workers=None, step_scale=1.0, states=None):
    return ProcessPoolExecutor(max_workers=workers or core_count(), initializer=start_worker,
                               initargs=(str(root), corner, short, step_scale, None if states is None else str(states)))
