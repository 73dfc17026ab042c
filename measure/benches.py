# ============================================================================
# benches.py  figures of each testbench run folder
# ============================================================================

import csv
import re
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from .errors import MeasureError
from .figures import (Wake, departure, follows, loop_figures, max_error, rise_time, wake_time, window,
                      window_mean, worst)
from .raw import read_raw

SERVO_LIMIT = 10e-3     # V, |v(out) - v(mid)| at an offset point
DC_LIMIT    = 0.1e-3    # V, |v(inp) - v(inn) - v(err)| at an offset point
EN_HIGH     = 0.5       # of max v(en), on window
EN_LOW      = 0.1       # of max v(en), off window

AC_FILE     = re.compile(r"ac_(\d+)\.raw")
AC_COLUMNS  = ["vcm_v", "ugb_mhz", "pm_deg", "aol_db"]


# ---------------------------------------------------------------- ac

def ac(rundir):
    rundir = _folder(rundir)
    rows = []
    for path in _ac_files(rundir):
        raw = read_raw(path, ["frequency", "v(out)", "v(inp)", "v(inn)", "vcm"], "ac")
        differential = raw["v(inp)"] - raw["v(inn)"]
        if np.any(differential == 0):
            raise MeasureError(f"{path}: v(inp) - v(inn) is zero, no AC drive")
        with _about(path):
            loop = loop_figures(raw["frequency"].real, raw["v(out)"] / differential)
        rows.append([raw["vcm"][0].real, loop.ugb_hz / 1e6, loop.pm_deg, loop.dc_gain_db])

    _write_csv(rundir / "ac_points.csv", AC_COLUMNS, rows)

    _, ugb, pm, aol = zip(*rows)
    ugb_min = worst(ugb, "min")
    return [
        ("ugb_min_mhz", ugb_min),
        ("ugb_ratio",   worst(ugb, "max") / ugb_min),
        ("pm_min_deg",  worst(pm, "min")),
        ("aol_min_db",  worst(aol, "min")),
    ]


def _ac_files(rundir):
    steps = {}
    for path in rundir.glob("ac_*.raw"):
        match = AC_FILE.fullmatch(path.name)
        if match:
            number = int(match.group(1))
            if number in steps:
                raise MeasureError(f"{rundir}: {steps[number].name} and {path.name} are the same step")
            steps[number] = path
    if len(steps) < 2:
        raise MeasureError(f"{rundir}: found {len(steps)} ac_N.raw files, need at least two steps")
    missing = sorted(set(range(len(steps))) - set(steps))
    if missing:
        raise MeasureError(f"{rundir}: ac_{missing[0]}.raw is missing from the steps")
    return [steps[number] for number in sorted(steps)]


def _write_csv(path, columns, rows):
    try:
        with open(path, "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(columns)
            writer.writerows([[f"{value:.9g}" for value in row] for row in rows])
    except OSError as error:
        raise MeasureError(f"{path}: cannot write ({error.strerror})") from error


# ---------------------------------------------------------------- offset

def offset(rundir):
    rundir = _folder(rundir)
    figures = []
    for level in ("low", "mid", "high"):
        path = rundir / f"op_{level}.raw"
        raw = read_raw(path, ["v(inp)", "v(inn)", "v(out)", "v(mid)", "v(err)"], "op")
        drift = raw["v(out)"][0] - raw["v(mid)"][0]
        if abs(drift) > SERVO_LIMIT:
            raise MeasureError(
                f"{path}: v(out) is {drift * 1e3:.4g} mV off v(mid), the servo did not hold the output")

        # At a DC solution no current flows in the input resistors, so the
        # inputs differ by exactly the servo's error. An unsettled transient
        # fallback can hold OUT near VDD/2 and still break this.
        unsettled = raw["v(inp)"][0] - raw["v(inn)"][0] - raw["v(err)"][0]
        if abs(unsettled) > DC_LIMIT:
            raise MeasureError(
                f"{path}: the inputs differ by {unsettled * 1e3:.4g} mV more than the servo's error, "
                "so the point is no DC solution")
        figures.append((f"vos_{level}_mv", (raw["v(inp)"][0] - raw["v(inn)"][0]) * 1e3))
    return figures


# ---------------------------------------------------------------- wakeup

def wakeup(rundir, after=0.0, figure="t_wake_us", disturbance=None, departure_from=None, probe=None):
    rundir = _folder(rundir)
    op = read_raw(rundir / "wakeup_op.raw", ["v(out)", "i(vdd)"], "op")
    path = rundir / "wakeup_tran.raw"
    names = ["time", "v(out)", "v(en)", "i(vdd)"] + (["v(inp)"] if probe is not None else [])
    tran = read_raw(path, names, "tran")

    # With the input at VDD/2 a held output and an awake one look alike, and
    # so can their supply currents, so a small input step after `probe` must
    # reach OUT. The wake-up figures are taken before it.
    awake = True
    if probe is not None:
        with _about(path):
            awake = follows(tran["time"], tran["v(inp)"], tran["v(out)"], probe)
        keep = tran["time"] <= probe
        tran = {name: values[keep] for name, values in tran.items()}

    # An output that does not follow the probe has not woken before it, so
    # the time from EN to the probe is a lower bound. Otherwise the final
    # values come from the EN-high operating point, not from the run's end.
    with _about(path):
        if awake:
            wake = wake_time(
                tran["time"], tran["v(out)"], -tran["i(vdd)"], tran["v(en)"],
                out_final=op["v(out)"][0], idd_final=-op["i(vdd)"][0], after=after)
        else:
            wake = Wake(probe - rise_time(tran["time"], tran["v(en)"], after), "")
            print(f"measure wakeup: {path}: OUT does not follow the input step at {probe:.6g} s, "
                  f"so {figure} is only a lower bound", file=sys.stderr)
    if wake.unsettled:
        print(f"measure wakeup: {path}: {wake.unsettled} ends outside its band around the EN-high "
              f"operating point, so {figure} is only a lower bound", file=sys.stderr)
    figures = [(figure, wake.seconds * 1e6)]
    if disturbance:
        with _about(path):
            step = departure(tran["time"], tran["v(out)"], tran["v(en)"], op["v(out)"][0], after,
                             departure_from)
        figures.append((disturbance, step * 1e3))
    return figures


# ---------------------------------------------------------------- supply

def supply(rundir, on, off):
    rundir = _folder(rundir)
    path = rundir / "supply_tran.raw"
    raw = read_raw(path, ["time", "v(en)", "i(vdd)"], "tran")
    time, en, idd = raw["time"], raw["v(en)"], -raw["i(vdd)"]

    high = en.max()
    with _about(path):
        if np.any(window(time, en, *on)[1] <= EN_HIGH * high):
            raise MeasureError(f"EN is not high throughout the on window {on[0]:.6g}..{on[1]:.6g} s")
        if np.any(window(time, en, *off)[1] >= EN_LOW * high):
            raise MeasureError(f"EN is not low throughout the off window {off[0]:.6g}..{off[1]:.6g} s")
        return [
            ("idd_ua", window_mean(time, idd, *on) * 1e6),
            ("ipd_ua", window_mean(time, idd, *off) * 1e6),
        ]


# ---------------------------------------------------------------- buffer

def buffer(rundir, start=0.0):
    rundir = _folder(rundir)
    path = rundir / "buffer_tran.raw"
    raw = read_raw(path, ["time", "v(out)", "v(inp)"], "tran")
    with _about(path):
        error = max_error(raw["time"], raw["v(out)"], raw["v(inp)"], start)
    return [("err_max_mv", error * 1e3)]


# ---------------------------------------------------------------- helpers

def _folder(rundir):
    rundir = Path(rundir)
    if not rundir.is_dir():
        raise MeasureError(f"{rundir}: run folder not found")
    return rundir


@contextmanager
def _about(path):
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
