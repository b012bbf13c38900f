"""Command line"""

import argparse
import sys

from . import cells, characterise, kits, netlists, runner
from .cells import ROOT


def _characterise(arguments):
    command = "asyncsettle characterise " + " ".join(sys.argv[2:])
    for name in arguments.cells:
        cell = cells.load(name)
        corner = cell.kit.corner(arguments.corner) if arguments.corner else None
        reuse = None
        if name in (arguments.attributes_only or []):
            reuse = characterise.library_path(cell, corner or cell.kit.corner(next(iter(cell.kit.corners))))
        characterise.run(name, arguments.corner, arguments.out, reuse, command)


def _check(arguments):
    from . import checks
    command = "asyncsettle check " + " ".join(sys.argv[2:])
    sys.exit(checks.main(arguments.libraries, arguments.convergence, arguments.report, command, arguments.publish))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="asyncsettle", description="metastability and timing characterisation")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("characterise", help="characterise cells and write their Liberty files")
    run.add_argument("cells", nargs="+")
    run.add_argument("--corner")
    run.add_argument("--out", default=str(characterise.LIBRARY))
    run.add_argument("--attributes-only", nargs="*", metavar="CELL",
                     help="rebuild only the metastability attributes of these cells, taking tables from lib/")
    run.set_defaults(handler=_characterise)
    check = commands.add_parser("check", help="play back written libraries in ngspice")
    check.add_argument("libraries", nargs="+")
    check.add_argument("--convergence", default="sky130_fd_sc_hd__dfxtp_1:rise",
                       help="CELL:EDGE rerun at tight tolerances")
    check.add_argument("--report", default=str(ROOT / "reports" / "metastability.csv"))
    check.add_argument("--publish", help="copy the libraries that pass into this folder, and take out those that miss")
    check.set_defaults(handler=_check)
    arguments = parser.parse_args(argv)
    try:
        arguments.handler(arguments)
    except (cells.CellError, kits.KitError, netlists.NetlistError, runner.SimulationError) as error:
        print(f"asyncsettle: {error}", file=sys.stderr)
        sys.exit(2)
