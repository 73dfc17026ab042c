# ============================================================================
# plots.py  small PNG curves and the layout picture for the README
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

def _ac_points(path):
    try:
        with open(path, newline="") as stream:
            rows = [[float(value) for value in row] for row in list(csv.reader(stream))[1:]]
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from error
    if not rows:
        raise MeasureError(f"{path}: no points")
    return list(zip(*rows))


def bandwidth(output, runs):
    """Unity-gain bandwidth and phase margin against common mode.

    A run is an ac_points.csv file, or a model bench run folder, whose
    transistor sweep is drawn solid and whose model sweep is dashed.
    """
    pyplot = _pyplot()
    figure, (ugb, margin) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=100)
    for label, path in runs:
        path = Path(path)
        if path.is_dir():
            sweeps = [(path / "transistor_ac" / "ac_points.csv", "-", label),
                      (path / "model_ac" / "ac_points.csv", "--", None)]
        else:
            sweeps = [(path, "-", label)]
        colour = None
        for points, style, name in sweeps:
            common, mhz, degrees, _ = _ac_points(points)
            line, = ugb.plot(common, mhz, style, color=colour, label=name)
            colour = line.get_color()
            margin.plot(common, degrees, style, color=colour)

    ugb.set_ylabel("unity-gain bandwidth (MHz)")
    ugb.axhline(3.0, color="grey", linestyle=":")
    ugb.legend(fontsize=7, ncol=2)
    ugb.grid(alpha=0.3)
    margin.set_xlabel("common-mode input (V)")
    margin.set_ylabel("phase margin (deg)")
    margin.axhline(55, color="grey", linestyle=":")
    margin.grid(alpha=0.3)
    if any(Path(path).is_dir() for _, path in runs):
        ugb.set_title("extracted transistors (solid) and model (dashed)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


# ---------------------------------------------------------------- layout

LAYOUT_LAYERS = [    # GDS layer, datatype, colour, opacity, name
    (64, 18, "#c8a2c8", 0.35, "deep n-well"),
    (64, 20, "#9ccc65", 0.35, "n-well"),
    (65, 20, "#2e7d32", 0.8, "diffusion"),
    (66, 20, "#d32f2f", 0.8, "poly"),
    (68, 20, "#1e88e5", 0.35, "met1"),
    (69, 20, "#8e24aa", 0.3, "met2"),
    (70, 20, "#00897b", 0.3, "met3"),
    (71, 20, "#f9a825", 0.35, "met4"),
    (89, 44, "#5d4037", 0.5, "MIM"),
]


def layout(output, runs):
    """The drawn cell, a few layers, merged, with the block outlines."""
    import klayout.db as db
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Patch, Rectangle

    if len(runs) != 1:
        raise MeasureError("layout takes one CELL=GDS")
    name, path = runs[0]
    if not Path(path).is_file():
        raise MeasureError(f"{path}: GDS not found")
    library = db.Layout()
    library.read(path)
    cell = library.cell(name)
    if cell is None:
        raise MeasureError(f"{path}: no cell {name}")
    pyplot = _pyplot()
    box = cell.dbbox()
    figure, axes = pyplot.subplots(figsize=(6.4, 6.4 * box.height() / box.width() + 0.6), dpi=100)
    handles = []
    for number, datatype, colour, alpha, label in LAYOUT_LAYERS:
        region = db.Region(cell.begin_shapes_rec(library.layer(number, datatype))).merged()
        # keyhole polygons, so that rings and other holed shapes fill right
        shapes = [[(point.x * library.dbu, point.y * library.dbu)
                   for point in polygon.to_simple_polygon().each_point()]
                  for polygon in region.each()]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
            handles.append(Patch(facecolor=colour, alpha=alpha, label=label))
    for instance in cell.each_inst():
        frame = instance.dbbox()
        axes.add_patch(Rectangle((frame.left, frame.bottom), frame.width(), frame.height(),
                                 fill=False, edgecolor="black", linewidth=0.6))
        axes.text(frame.left + 1, frame.top - 1, instance.cell.name.replace("sibrail_", ""),
                  fontsize=7, va="top")
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(handles=handles, fontsize=6, ncol=5, loc="upper center", bbox_to_anchor=(0.5, -0.12))
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.plots")
    parser.add_argument("kind", choices=["tail", "bandwidth", "layout"])
    parser.add_argument("output")
    parser.add_argument("runs", nargs="+", metavar="LABEL=FILE")
    args = parser.parse_args(argv)
    runs = [tuple(run.split("=", 1)) for run in args.runs]
    if any(len(run) != 2 for run in runs):
        parser.error("each run is LABEL=FILE")
    try:
        {"tail": tail, "bandwidth": bandwidth, "layout": layout}[args.kind](Path(args.output), runs)
    except MeasureError as error:
        print(f"measure.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
