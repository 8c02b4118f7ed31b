import argparse
import resource
import shlex
import sys
import time
from concurrent.futures.process import BrokenProcessPool
from functools import partial
from pathlib import Path

from . import cells, conventions, kit, pending
from .conventions import ConventionsError
from .jobs import WorkerError
from .kit import KitError
from .measure.search import SearchError
from .pending import PendingError
from .validate.pushout import PushoutCheckError
from .simulation import SimulationError, require_tool

TARGETS = ["DFFHQNx1", "DFFLQx4", "DHLx1", "ICGx2", "SDFHx2", "DFFASRHQNx1"]
CORNERS = ["tt", "ff", "ss"]


def preflight(corners, area=False):
    checks = [kit.pdk_root, kit.flow_home, kit.netlist_path, kit.osdi_path]
    checks += [partial(kit.model_path, corner) for corner in corners]
    checks += [partial(conventions.corner, corner) for corner in corners]
    if area:
        checks.append(kit.lef_path)
    checks.append(partial(require_tool, "ngspice"))

    # every path function repeats an unset PDK_ROOT or FLOW_HOME, so each message is kept once
    problems = []
    for check in checks:
        try:
            check()
        except (KitError, ConventionsError, SimulationError) as error:
            if str(error) not in problems:
                problems.append(str(error))
    if problems:
        raise KitError(". ".join(problems))


def command_line(arguments):
    return "intime7 " + " ".join(shlex.quote(word) for word in arguments)


def characterise(options, arguments):
    preflight([options.corner], area=True)
    from . import library
    from .measure import history
    from .measure.characterise import characterise as run

    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = run(options.cell, options.corner, Path(options.build), options.workers, options.pushout, options.size)
    path = library.write(result, options.out, command_line(arguments), options.criterion)
    plots = library.plot(result, Path(options.build) / "plots", options.pushout)
    total = sum(result.runs.values())
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    states_cpu, states = history.state_cost(Path(options.build) / "results" / result.cell.name / options.corner / "states")
    print(f"{result.cell.name} {options.corner}: wrote {path} and {len(plots)} plots; "
          f"{total} ngspice runs ({', '.join(f'{k} {v}' for k, v in result.runs.items())}) in {time.time() - started:.0f} s, "
          f"{cpu:.0f} CPU s in the workers, of which {states_cpu:.0f} s in the {states} history runs of the active start")


def build_library(options, arguments):
    preflight(options.corners, area=True)
    built, missing = [], []
    for short in TARGETS:
        try:
            cell = cells.load(short)
        except cells.CellError as error:
            missing.append(f"{short}: {error}")
            continue
        for corner in options.corners:
            if corner not in cell.corners:
                missing.append(f"{short} at {corner}: not characterised at this corner yet")
                continue
            characterise(argparse.Namespace(cell=short, corner=corner, build=options.build, workers=options.workers,
                                            pushout=0.10, size=None, out=options.out, criterion="pushout"),
                         ["characterise", "--cell", short, "--corner", corner])
            built.append(f"{short}/{corner}")
    print(f"built: {', '.join(built) or 'nothing'}")
    for line in missing:
        print(f"not built: {line}")


def show_pending(options, arguments):
    rows = pending.read(options.file)
    print(pending.render(rows))
    bad = pending.accuracy_rows(rows)
    if bad:
        print("accuracy checks may not stand on the list: " + ", ".join(row.key for row in bad), file=sys.stderr)
        return 1
    return 0


def check_pushout(options, arguments):
    preflight(["tt"])
    from .validate import pushout

    faults = pushout.check(options.liberty, workers=options.workers)
    for fault in faults:
        print(f"pushout check: {fault}")
    print("pushout check: " + ("FAIL" if faults else "PASS"))
    return 1 if faults else 0


def unseen(options, arguments):
    from .validate.unseen import main as check

    if not options.report:
        preflight([options.corner] if options.corner else [])
    return check(options)


def history_study(options, arguments):
    from .validate import histories

    if not options.report:
        preflight([options.corner] if options.corner else [])
    return histories.main(options)


def step_study(options, arguments):
    from .validate import timestep

    preflight([options.corner])
    names = ("fraction", "floor", "ceiling", "edge_fraction")
    given = {name: getattr(options, name) for name in names if getattr(options, name) is not None}
    rule = timestep.Rule(**given)
    width = timestep.WIDTH if options.width is None else options.width
    rows = timestep.study(rule, width, options.workers, Path(options.build), corner=options.corner)
    print(timestep.render(rows))
    bad = timestep.failures(rows)
    print(f"step study: {command_line(arguments)}: " + (f"FAIL ({len(bad)} of {len(rows)} rows)" if bad else "PASS"))
    return 1 if bad else 0


def bench(options, arguments):
    from .validate import bench as study

    if options.counts:
        cell = cells.load(options.cell)
        print(study.counts_report(Path(options.build) / "results" / cell.name / options.corner))
        return
    preflight(["tt"], area=True)

    results = Path(options.build) / "results" / "DFFHQNx1_ASAP7_75t_R" / "tt"
    if not results.is_dir():
        characterise(argparse.Namespace(cell="DFFHQNx1", corner="tt", build=options.build, workers=options.workers, pushout=0.10,
                                        size=None, out=str(Path(options.build) / "liberty"), criterion="pushout"),
                     ["characterise", "--cell", "DFFHQNx1", "--corner", "tt", "--build", options.build])
    print(study.report(results, Path(options.build) / "bench", options.workers))


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="intime7")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("characterise", help="characterise one cell at one corner")
    one.add_argument("--cell", required=True)
    one.add_argument("--corner", required=True, choices=CORNERS)
    one.add_argument("--out", default="liberty")
    one.add_argument("--build", default="build")
    one.add_argument("--workers", type=int)
    one.add_argument("--pushout", type=float, default=0.10)
    one.add_argument("--criterion", default="pushout", choices=["pushout", "capture"])
    one.add_argument("--size", type=int, help="use only the first N index values of each axis")
    one.set_defaults(handler=characterise)

    every = commands.add_parser("library", help="characterise every described target cell")
    every.add_argument("--out", default="liberty")
    every.add_argument("--build", default="build")
    every.add_argument("--workers", type=int)
    every.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    every.set_defaults(handler=build_library)

    listing = commands.add_parser("pending", help="print signoff/pending")
    listing.add_argument("--file", default="signoff/pending")
    listing.set_defaults(handler=show_pending)

    sweep = commands.add_parser("check-pushout", help="hold one pushout search to a sweep of 0.1 ps steps")
    sweep.add_argument("--liberty", default="liberty/tt/DFFHQNx1_ASAP7_75t_R.lib")
    sweep.add_argument("--workers", type=int)
    sweep.set_defaults(handler=check_pushout)

    points = commands.add_parser("unseen", help="hold constraint tables to direct searches at off-grid points")
    points.add_argument("--cell")
    points.add_argument("--corner", choices=CORNERS)
    points.add_argument("--liberty")
    points.add_argument("--criterion", default="pushout", choices=["pushout", "capture"])
    points.add_argument("--csv")
    points.add_argument("--workers", type=int)
    points.add_argument("--build", default="build")
    points.add_argument("--report", help="judge a stored report against --library without simulation")
    points.add_argument("--library", default="liberty")
    points.set_defaults(handler=unseen)

    past = commands.add_parser("history", help="hold the worse of the two starts to the worst value over longer histories")
    past.add_argument("--cell")
    past.add_argument("--corner", choices=CORNERS)
    past.add_argument("--table", action="append", help="a table name (repeatable); every constraint and pulse table by default")
    past.add_argument("--point", type=float, nargs=2, metavar=("INDEX_1", "INDEX_2"),
                      help="transitions in ps (default 56 and 113 ps, and 226 ps for pulse tables)")
    past.add_argument("--criterion", default="pushout", choices=["pushout", "capture"])
    past.add_argument("--csv")
    past.add_argument("--workers", type=int)
    past.add_argument("--build", default="build/history")
    past.add_argument("--report", help="judge a stored study without simulation")
    past.set_defaults(handler=history_study)

    study = commands.add_parser("step-study", help="hold the maximum time step rule to runs at half the step")
    study.add_argument("--fraction", type=float, help="maximum step as a fraction of the slowest ramp (default from the product rule)")
    study.add_argument("--floor", type=float, help="least maximum step in ps (default from the product rule)")
    study.add_argument("--ceiling", type=float, help="greatest maximum step in ps (default from the product rule)")
    study.add_argument("--edge-fraction", type=float,
                       help="greatest maximum step as a fraction of the fastest ramp (default from the product rule)")
    study.add_argument("--width", type=float, help="bracket width of the study's searches in ps (default 0.01)")
    study.add_argument("--corner", default="tt", choices=CORNERS)
    study.add_argument("--workers", type=int, default=4)
    study.add_argument("--build", default="build/step_study")
    study.set_defaults(handler=step_study)

    timing = commands.add_parser("bench", help="run counts and costs of the DFFHQNx1 sample at tt")
    timing.add_argument("--build", default="build/sample")
    timing.add_argument("--workers", type=int)
    timing.add_argument("--counts", action="store_true", help="only the runs per value of stored results, by pin and kind")
    timing.add_argument("--cell", default="DFFHQNx1")
    timing.add_argument("--corner", default="tt", choices=CORNERS)
    timing.set_defaults(handler=bench)

    options = parser.parse_args(arguments)
    try:
        return options.handler(options, arguments) or 0
    except (SimulationError, SearchError, PushoutCheckError, cells.CellError, ConventionsError, KitError, PendingError,
            WorkerError, ValueError) as error:
        print(f"intime7: {error}", file=sys.stderr)
        return 1
    except BrokenProcessPool as error:
        print(f"intime7: a worker process of the pool stopped abruptly ({error})", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
