# ============================================================================
# plots.py  small PNG curves for the README
# ============================================================================

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from .errors import MeasureError


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def _wrdata(path, columns):
    """Columns of an ngspice wrdata file, which repeats the scale before each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from error
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise MeasureError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    return [data[:, 2 * k + 1] for k in range(columns)]


# ---------------------------------------------------------------- input stage

def tail(output, runs):
    """Tail currents and gm of the input stage against common mode."""
    pyplot = _pyplot()
    figure, (currents, transconductance) = pyplot.subplots(2, 1, sharex=True, figsize=(5, 4.6), dpi=100)
    for label, path in runs:
        common, ptail, ntail, gm = _wrdata(path, 4)
        line, = currents.plot(common, ptail * 1e6, label=f"PMOS tail, {label}")
        currents.plot(common, ntail * 1e6, "--", color=line.get_color(), label=f"NMOS tail, {label}")
        transconductance.plot(common, gm * 1e6, color=line.get_color(), label=label)

    currents.set_ylabel("tail current (uA)")
    currents.legend(fontsize=7)
    currents.grid(alpha=0.3)
    transconductance.set_xlabel("common-mode input (V)")
    transconductance.set_ylabel("gm of both pairs (uS)")
    transconductance.legend(fontsize=7)
    transconductance.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


# ---------------------------------------------------------------- open loop

def bandwidth(output, runs):
    """Unity-gain bandwidth and phase margin against common mode."""
    pyplot = _pyplot()
    figure, (ugb, margin) = pyplot.subplots(2, 1, sharex=True, figsize=(5, 4.6), dpi=100)
    for label, path in runs:
        try:
            with open(path, newline="") as stream:
                rows = [[float(value) for value in row] for row in list(csv.reader(stream))[1:]]
        except (OSError, ValueError) as error:
            raise MeasureError(f"{path}: cannot read ({error})") from error
        if not rows:
            raise MeasureError(f"{path}: no points")
        common, mhz, degrees, _ = zip(*rows)
        ugb.plot(common, mhz, label=label)
        margin.plot(common, degrees, label=label)

    ugb.set_ylabel("unity-gain bandwidth (MHz)")
    ugb.axhline(3.0, color="grey", linestyle=":")
    ugb.legend(fontsize=7)
    ugb.grid(alpha=0.3)
    margin.set_xlabel("common-mode input (V)")
    margin.set_ylabel("phase margin (deg)")
    margin.axhline(55, color="grey", linestyle=":")
    margin.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.plots")
    parser.add_argument("kind", choices=["tail", "bandwidth"])
    parser.add_argument("output")
    parser.add_argument("runs", nargs="+", metavar="LABEL=FILE")
    args = parser.parse_args(argv)
    runs = [tuple(run.split("=", 1)) for run in args.runs]
    if any(len(run) != 2 for run in runs):
        parser.error("each run is LABEL=FILE")
    try:
        {"tail": tail, "bandwidth": bandwidth}[args.kind](Path(args.output), runs)
    except MeasureError as error:
        print(f"measure.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
