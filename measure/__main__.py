# ============================================================================
# __main__.py  command line, one figure per line
# ============================================================================

import sys

import numpy as np

from . import benches
from .errors import CommandParser, MeasureError
from .figures import format_figure


def _parser():
    parser = CommandParser(prog="measure", description="Print the figures of a testbench run.")
    commands = parser.add_subparsers(dest="bench", required=True, metavar="BENCH")

    for bench in ("ac", "offset"):
        commands.add_parser(bench).add_argument("rundir")

    wakeup = commands.add_parser("wakeup")
    wakeup.add_argument("rundir")
    wakeup.add_argument("--after", type=float, default=0.0, metavar="T")
    wakeup.add_argument("--figure", default="t_wake_us", metavar="NAME")
    wakeup.add_argument("--disturbance", default=None, metavar="NAME",
                        help="also print the largest |OUT - final| after EN rises, in mV")
    wakeup.add_argument("--departure-from", type=float, default=None, metavar="T",
                        help="take that departure from time T instead of the EN edge")
    wakeup.add_argument("--probe", type=float, default=None, metavar="T",
                        help="check that OUT follows the input step after T, and measure before it")

    supply = commands.add_parser("supply")
    supply.add_argument("rundir")
    supply.add_argument("--on", nargs=2, type=float, required=True, metavar=("T1", "T2"))
    supply.add_argument("--off", nargs=2, type=float, required=True, metavar=("T3", "T4"))

    buffer = commands.add_parser("buffer")
    buffer.add_argument("rundir")
    buffer.add_argument("--from", dest="start", type=float, default=0.0, metavar="T")
    return parser


def _figures(args):
    if args.bench == "supply":
        return benches.supply(args.rundir, args.on, args.off)
    if args.bench == "wakeup":
        if args.departure_from is not None and not args.disturbance:
            raise MeasureError("--departure-from needs --disturbance")
        return benches.wakeup(args.rundir, args.after, args.figure, args.disturbance,
                              args.departure_from, args.probe)
    if args.bench == "buffer":
        return benches.buffer(args.rundir, args.start)
    return getattr(benches, args.bench)(args.rundir)


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        # NaN and infinity are caught by the checks, so numpy need not warn
        with np.errstate(all="ignore"):
            lines = [format_figure(name, value) for name, value in _figures(args)]
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"measure {args.bench}: internal error, {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
