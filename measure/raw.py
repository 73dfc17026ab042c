# ============================================================================
# raw.py  ngspice raw file reader
# ============================================================================

import logging
from pathlib import Path

import numpy as np
from spicelib import RawRead

from .errors import MeasureError

# Silence spicelib's own logging, because every problem it meets is raised
# here as a single MeasureError and stderr must carry one line only.
logging.getLogger("spicelib").setLevel(logging.CRITICAL + 1)

PLOT_NAMES = {
    "op":   "operating point",
    "ac":   "ac analysis",
    "tran": "transient analysis",
    "dc":   "dc transfer characteristic",
    "noise": "noise spectral density curves",
}

REAL_BYTES    = 8
COMPLEX_BYTES = 16


# ---------------------------------------------------------------- reading

def open_plot(path, analysis):
    """The one plot of a raw file, its name, vector count and size checked."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: raw file not found")
    if path.stat().st_size == 0:
        raise MeasureError(f"{path}: raw file is empty")

    try:
        plots = RawRead(path, dialect="ngspice", verbose=False).plots
    except Exception as error:
        raise MeasureError(f"{path}: unreadable raw file ({_one_line(error)})") from error
    if not plots:
        raise MeasureError(f"{path}: no plot with data (header incomplete or missing)")
    if len(plots) > 1:
        raise MeasureError(f"{path}: holds {len(plots)} plots, expected one")
    plot = plots[0]

    plot_name = plot.get_plot_name()
    if plot_name.lower() != PLOT_NAMES[analysis]:
        raise MeasureError(f"{path}: plot is '{plot_name}', expected {PLOT_NAMES[analysis]}")

    trace_names = plot.get_trace_names()
    if plot.nVariables != len(trace_names):
        raise MeasureError(
            f"{path}: header declares {plot.nVariables} vectors but lists {len(trace_names)}")
    if plot.raw_type == "binary:":
        complex_data = "complex" in " ".join(plot.flags).lower() or analysis == "ac"
        width = COMPLEX_BYTES if complex_data else REAL_BYTES
        _check_size(path, plot.nPoints * len(trace_names) * width)
    return plot


def read_raw(path, names, analysis):
    """Return {lower-case name: array} for the named vectors of one plot."""
    path = Path(path)
    plot = open_plot(path, analysis)
    trace_names = plot.get_trace_names()
    points = plot.nPoints

    lookup = {}
    for name in trace_names:
        if name.lower() in lookup:
            raise MeasureError(
                f"{path}: vector {name} is listed twice (ngspice adds the operating point's "
                "scale, its first node, ahead of the written vectors)")
        lookup[name.lower()] = name
    vectors = {}
    for name in names:
        key = name.lower()
        if key not in lookup:
            raise MeasureError(f"{path}: no vector {name} (has {', '.join(trace_names)})")
        try:
            data = np.asarray(plot.get_wave(lookup[key]))
        except Exception as error:
            raise MeasureError(f"{path}: cannot read {name} ({_one_line(error)})") from error
        if data.shape != (points,):
            raise MeasureError(f"{path}: {name} has {data.size} points, header says {points}")
        if not np.all(np.isfinite(data)):
            raise MeasureError(f"{path}: {name} holds NaN or infinite values")
        vectors[key] = data
    return vectors


# ---------------------------------------------------------------- checks

def _check_size(path, data_bytes):
    # spicelib fails on a short binary section only when the data is read,
    # and it ignores bytes past the declared points, so check both here.
    start = _data_start(path)
    actual = path.stat().st_size - start
    if actual < data_bytes:
        raise MeasureError(
            f"{path}: file is cut short ({actual} of {data_bytes} data bytes)")
    if actual > data_bytes:
        raise MeasureError(
            f"{path}: {actual - data_bytes} bytes follow the declared points "
            "(header point count wrong, or a second plot)")


def _data_start(path):
    with open(path, "rb") as stream:
        for line in iter(stream.readline, b""):
            if line.rstrip(b"\r\n").lower() == b"binary:":
                return stream.tell()
    raise MeasureError(f"{path}: no Binary: line in the header")


def _one_line(error):
    text = " ".join(str(error).split())
    return f"{type(error).__name__}: {text}" if text else type(error).__name__
