"""Command line"""

import argparse
import os
import signal
import sys
import threading
from pathlib import Path

from . import (__version__, cells, characterise, checks, direct, kits, liberty, limits, mapping, netlists, nldm, runner,
               study, sweep)
from .cells import ROOT

OUT = ROOT / "build" / "lib"
REPORT = ROOT / "build" / "reports" / "metastability.csv"
CONVERGENCE = "sky130_fd_sc_hd__dlxtp_1:rise"
SWEEP_REPORT = ROOT / "build" / "reports" / "sweep.md"
SWEEP_PLOTS = ROOT / "build" / "sweep"
PATHS_REPORT = ROOT / "build" / "reports" / "timed_paths.csv"
CONSTRAINT_REPORT = ROOT / "build" / "reports" / "constraints.csv"


class UsageError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    """argparse with its errors on one line, like every other error of the tool."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message} (see {self.prog} --help)\n")


# Bad inputs and missing tools end with status 2, failures of the method with status 1
BAD_INPUT = (UsageError, cells.CellError, kits.KitError, netlists.NetlistError, runner.NgspiceMissing,
             runner.SettingError, mapping.ToolMissing)
FAILURE = (direct.MethodError, nldm.TableError, liberty.LibertyError, limits.LimitsError, checks.CheckError,
           runner.SimulationError, sweep.SweepError, mapping.MappingError, mapping.TimingError)


def _command(name):
    return f"asyncsettle {name} " + " ".join(sys.argv[2:])


def _fresh(arguments):
    if arguments.fresh:
        os.environ[runner.FRESH] = "1"


def _tools(arguments, chosen):
    # Check kits and tools, ngspice ahead of signoff, then take --fresh
    for kit in {cell.kit.name: cell.kit for cell in chosen}.values():
        kit.check()
    runner.workers()
    runner.simulator()
    netlists.ensure(chosen)
    _fresh(arguments)


def _characterise(arguments):
    # Check every input before anything runs, tools last
    chosen = []
    for name in dict.fromkeys(arguments.cells):
        cell = cells.load(name)
        chosen.append((cell, cell.kit.corner(arguments.corner or next(iter(cell.kit.corners)))))
    reuse = {}
    if arguments.attributes_only:
        for cell, corner in chosen:
            reuse[cell.name] = characterise.library_path(cell, corner)
            if not reuse[cell.name].is_file():
                raise UsageError(f"--attributes-only takes the tables of {cell.name} from {reuse[cell.name]}, "
                                 f"which does not exist")
    _tools(arguments, [cell for cell, _ in chosen])
    failures = characterise.run_all(chosen, arguments.out, reuse, _command("characterise"))
    for failure in failures:
        print(f"asyncsettle: {failure}", file=sys.stderr)
    return 1 if failures else 0


def _check(arguments):
    target = None
    if arguments.convergence != "none":
        for name, edge in checks.targets_of(arguments.convergence) or {("", "")}:
            cells.load(name)
            if edge not in direct.EDGES:
                raise UsageError(f"--convergence {arguments.convergence!r} names no edge; give CELL:rise or CELL:fall")
        target = arguments.convergence
    try:
        chosen = checks.constraint_choice(arguments.constraints)
    except checks.CheckError as error:
        raise UsageError(str(error)) from None
    for name in chosen or {}:
        cells.load(name)
    runner.workers()

    _fresh(arguments)
    return checks.main(arguments.libraries, target, arguments.report, _command("check"), arguments.publish,
                       arguments.constraints, arguments.constraint_report)


def _sweep(arguments):
    # Check every input before anything runs
    if arguments.spacing is not None and not 0 < arguments.spacing <= 1:
        raise UsageError(f"--spacing {arguments.spacing!r} is not a fraction of Tw between 0 and 1")
    try:
        chosen = study.targets_of(arguments.cells)
    except ValueError as error:
        raise UsageError(str(error)) from None
    _tools(arguments, [cell for cell, _ in chosen])
    outcome = study.main(arguments.cells, arguments.spacing, arguments.sources_only, arguments.report, arguments.plots,
                         _command("sweep"))
    for miss in outcome.misses:
        print(f"asyncsettle: {miss}", file=sys.stderr)
    return 1 if outcome.misses else 0


def _paths(arguments):
    # Check the tools before anything is written
    mapping.check_tools()
    runner.workers()
    _fresh(arguments)
    failures = mapping.main(arguments.libraries, arguments.report, _command("paths"))
    for failure in failures:
        print(f"asyncsettle: {failure}", file=sys.stderr)
    return 1 if failures else 0


def _cells(arguments):
    found = [cells.load(name) for name in cells.names()]
    width = max((len(cell.name) for cell in found), default=0)
    kit_width = max((len(cell.kit.name) for cell in found), default=0)
    for cell in found:
        print(f"{cell.name:{width}}  {cell.kit.name:{kit_width}}  {', '.join(cell.kit.corners)}")
    return 0


def parser():
    top = Parser(prog="asyncsettle", description="Metastability and timing characterisation of open-kit "
                                                 "flip-flops with ngspice, written into Liberty.")
    top.add_argument("--version", action="version", version=f"asyncsettle {__version__}")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    run = commands.add_parser("characterise", help="characterise cells and write their Liberty files",
                              description="Characterise cells with ngspice and write one Liberty file per cell.")
    run.add_argument("cells", nargs="+", metavar="CELL", help="cell to characterise, as listed by 'asyncsettle cells'")
    run.add_argument("--corner", help="corner of every named cell (default: the kit's first corner, "
                                      "tt on sky130hd and typ on ihp-sg13g2)")
    run.add_argument("--out", type=Path, default=OUT, metavar="DIR",
                     help="folder of the written libraries, as DIR/KIT/CELL__CORNER.lib (default: build/lib)")
    run.add_argument("--attributes-only", action="store_true",
                     help="rerun only the direct method, and take the tables and capacitances of every named cell "
                          "from its library in lib/ (default: off, a complete characterisation)")
    run.add_argument("--fresh", action="store_true",
                     help="ignore cached logs and rerun every simulation, overwriting the cache (default: off)")
    run.set_defaults(handler=_characterise)

    check = commands.add_parser("check", help="play written libraries back in ngspice and write the report",
                                description="Play the metastability model of written libraries back in ngspice.")
    check.add_argument("libraries", nargs="+", metavar="LIB", help="written Liberty file to check")
    check.add_argument("--convergence", default=CONVERGENCE, metavar="CELL:EDGE[,...]",
                       help=f"cells and data edges rerun at tight tolerances, comma-separated, or none "
                            f"(default: {CONVERGENCE})")
    check.add_argument("--report", type=Path, default=REPORT, metavar="CSV",
                       help="report of the checks, one row per edge (default: build/reports/metastability.csv)")
    check.add_argument("--constraints", default="all", metavar="CELL[:TABLE][,...]",
                       help="constraint tables searched again off their grids, all, none, or comma-separated cells "
                            "and tables named PIN/RELATED_PIN/TIMING_TYPE/TABLE (default: all)")
    check.add_argument("--constraint-report", type=Path, default=CONSTRAINT_REPORT, metavar="CSV",
                       help="report of the constraint tables, one row per table (default: build/reports/constraints.csv)")
    check.add_argument("--publish", type=Path, metavar="DIR",
                       help="copy the libraries that pass into DIR/KIT; a library that misses leaves DIR as it is "
                            "(default: none, nothing is copied)")
    check.add_argument("--fresh", action="store_true",
                       help="ignore cached logs and rerun every simulation, overwriting the cache (default: off)")
    check.set_defaults(handler=_check)

    rational = commands.add_parser("sweep", help="rational-frequency sweep: source checks and settling-time histograms",
                                   description="Check the sweep's sources and fit the settling-time histogram of each "
                                               "named cell and data edge against the direct method.")
    rational.add_argument("cells", nargs="+", metavar="CELL[:EDGE]",
                          help="cell, or cell and data edge (rise or fall); a cell alone runs both edges")
    rational.add_argument("--spacing", type=float, metavar="FRACTION",
                          help="lattice spacing Tc / Q as a fraction of Tw (default: histogram_spacing_of_tw of "
                               "spec/limits.toml)")
    rational.add_argument("--sources-only", action="store_true",
                          help="run the position and jitter checks only (default: off, histograms too)")
    rational.add_argument("--report", type=Path, default=SWEEP_REPORT, metavar="MD",
                          help="report of the checks and fits (default: build/reports/sweep.md)")
    rational.add_argument("--plots", type=Path, default=SWEEP_PLOTS, metavar="DIR",
                          help="folder of the histogram plots, one PNG per cell and edge (default: build/sweep)")
    rational.add_argument("--fresh", action="store_true",
                          help="ignore cached logs and rerun every simulation, overwriting the cache (default: off)")
    rational.set_defaults(handler=_sweep)

    paths = commands.add_parser("paths", help="map a small design with each library, time it and play it back",
                                description="Map a two-cell design with each written library in Yosys, time the path "
                                            "to the second cell's data pin in OpenSTA, and play it back in ngspice.")
    paths.add_argument("libraries", nargs="+", metavar="LIB", help="written Liberty file")
    paths.add_argument("--report", type=Path, default=PATHS_REPORT, metavar="CSV",
                       help="report, one row per library, point and edge (default: build/reports/timed_paths.csv)")
    paths.add_argument("--fresh", action="store_true",
                       help="ignore cached logs and rerun every simulation, overwriting the cache (default: off)")
    paths.set_defaults(handler=_paths)

    listing = commands.add_parser("cells", help="list the described cells with their kit and corners",
                                  description="List the described cells, one a line, with kit and corners.")
    listing.set_defaults(handler=_cells)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)

    # Turn SIGTERM into an exception, so that the worker pool and ngspice runs are stopped on the way out
    handled = threading.current_thread() is threading.main_thread()
    if handled:
        previous = signal.signal(signal.SIGTERM, runner.stop)
    fresh = os.environ.get(runner.FRESH)
    try:
        status = arguments.handler(arguments)
    except KeyboardInterrupt:
        print("asyncsettle: stopped by SIGINT", file=sys.stderr)
        status = 128 + signal.SIGINT
    except runner.Stopped:
        print("asyncsettle: stopped by SIGTERM", file=sys.stderr)
        status = 128 + signal.SIGTERM
    except BAD_INPUT as error:
        print(f"asyncsettle: {error}", file=sys.stderr)
        status = 2
    except FAILURE as error:
        print(f"asyncsettle: {error}", file=sys.stderr)
        status = 1
    finally:
        if handled:
            signal.signal(signal.SIGTERM, previous)
        if fresh is None:
            os.environ.pop(runner.FRESH, None)
    sys.exit(status)
