# ============================================================================
# crossover.py  model buffer error and distortion through the transitions
# ============================================================================

import argparse
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .errors import MeasureError
from .figures import format_figure
from .raw import read_raw

LOW_LEVEL          = 1.2      # V above VSS, NMOS pair fading
HIGH_LEVEL         = 1.4      # V below VDD, PMOS pair fading
HARMONICS          = 10       # highest harmonic in the THD
POINTS_PER_CYCLE   = 1024     # FFT points, rectangular window
MIN_CYCLES         = 2
MIN_CYCLE_POINTS   = 64
COHERENCE          = 1e-6     # of a cycle
RESIDUAL_MAX_DBC   = -60.0    # outside the harmonic bins
STEP_SLACK         = 1e-6     # of the FFT spacing

RUN_NAME   = re.compile(r"(?P<corner>\w+?)_vdd_(?P<vdd>\d+(?:\.\d+)?)_(?P<stimulus>\w+)")
FREQUENCY  = re.compile(r"(?P<number>\d+(?:\.\d+)?)(?P<suffix>k|meg)?")
LOG_ERROR  = re.compile(r"^\s*(error|fatal)\b|timestep too small|ngspice exited", re.IGNORECASE | re.MULTILINE)
SUFFIXES   = {None: 1.0, "k": 1e3, "meg": 1e6}

SINE_RAW        = "sine_tran.raw"
TRIANGLE_RAW    = "triangle_tran.raw"
TRANSISTORS_RAW = "buffer_tran.raw"


class Distortion(NamedTuple):
    thd_db:        float
    thd_pct:       float
    harmonics_dbc: tuple      # second to tenth
    residual_dbc:  float


class ErrorFigures(NamedTuple):
    max_mv:  float
    low_mv:  float            # mean of rising and falling crossings
    high_mv: float


class Row(NamedTuple):
    corner:     str
    vdd:        float
    stimulus:   str
    amplifier:  str
    error:      ErrorFigures = None
    distortion: Distortion = None
    note:       str = ""
    curve:      tuple = None  # input and error (V) for the figure


# ---------------------------------------------------------------- spectrum

def distortion(samples, sample_rate, freq):
    """THD of harmonics 2..10 over the fundamental, from whole cycles."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise MeasureError("samples are not one finite vector")
    count = samples.size
    cycles = count * freq / sample_rate
    whole = round(cycles)
    if abs(cycles - whole) > COHERENCE:
        raise MeasureError(
            f"the record holds {cycles:.6g} cycles of {freq:.6g} Hz, not a whole number, "
            "so the sampling is not coherent")
    if whole < MIN_CYCLES:
        raise MeasureError(f"the record holds {whole} cycle(s), fewer than {MIN_CYCLES}")
    if count < whole * MIN_CYCLE_POINTS:
        raise MeasureError(
            f"{count / whole:.6g} points a cycle, fewer than {MIN_CYCLE_POINTS}")

    power = np.abs(np.fft.rfft(samples)) ** 2
    fundamental = power[whole]
    if fundamental <= 0 or fundamental < power[1:].max():
        peak = int(np.argmax(power[1:])) + 1
        raise MeasureError(
            f"the largest component is at {peak * sample_rate / count:.6g} Hz, not at the "
            f"fundamental {freq:.6g} Hz")

    harmonics = power[whole * np.arange(2, HARMONICS + 1)] / fundamental
    outside = np.ones(power.size, dtype=bool)
    outside[::whole] = False
    residual = power[outside].sum() / fundamental
    residual_dbc = 10 * np.log10(residual) if residual > 0 else -np.inf
    if residual_dbc > RESIDUAL_MAX_DBC:
        raise MeasureError(
            f"{residual_dbc:.1f} dBc lies outside the harmonic bins, so the record is not "
            "periodic (not settled, or not coherent)")

    total = harmonics.sum()
    with np.errstate(divide="ignore"):
        return Distortion(
            thd_db=float(10 * np.log10(total)),
            thd_pct=float(100 * np.sqrt(total)),
            harmonics_dbc=tuple(float(level) for level in 10 * np.log10(harmonics)),
            residual_dbc=float(residual_dbc),
        )


def resample(time, signals, freq):
    """The last whole cycles of a run on an even grid, and its sample rate."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    cycles = int(np.floor((time[-1] - time[0]) * freq + COHERENCE))
    if cycles < MIN_CYCLES:
        raise MeasureError(
            f"the record spans {(time[-1] - time[0]) * freq:.4g} cycles, fewer than {MIN_CYCLES}")

    # Linear interpolation is exact enough only where the run's own step is
    # no coarser than the grid, so a coarser run is refused.
    spacing = 1 / (freq * POINTS_PER_CYCLE)
    step = np.diff(time).max()
    if step > spacing * (1 + STEP_SLACK):
        raise MeasureError(
            f"the run's largest step {step:.4g} s is coarser than the FFT spacing {spacing:.4g} s")

    rate = freq * POINTS_PER_CYCLE
    grid = time[-1] - cycles / freq + np.arange(cycles * POINTS_PER_CYCLE) / rate
    return [np.interp(grid, time, np.asarray(signal, dtype=float)) for signal in signals], rate


# ---------------------------------------------------------------- error

def level_error(vin, error, level):
    """Error where the input crosses a level, rising and falling averaged."""
    vin = np.asarray(vin, dtype=float)
    error = np.asarray(error, dtype=float)
    above = vin >= level
    means = []
    for rising in (True, False):
        edges = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising))[0]
        if edges.size == 0:
            direction = "rising" if rising else "falling"
            raise MeasureError(f"the input never crosses {level:.4g} V {direction}")
        fraction = (level - vin[edges]) / (vin[edges + 1] - vin[edges])
        means.append(np.mean(error[edges] + fraction * (error[edges + 1] - error[edges])))
    return float(np.mean(means))


def buffer_error(vin, vout, vdd):
    """Largest |OUT - IN| and OUT - IN at the two transition levels, in mV."""
    vin = np.asarray(vin, dtype=float)
    error = np.asarray(vout, dtype=float) - vin
    return ErrorFigures(
        max_mv=float(np.abs(error).max() * 1e3),
        low_mv=level_error(vin, error, LOW_LEVEL) * 1e3,
        high_mv=level_error(vin, error, vdd - HIGH_LEVEL) * 1e3,
    )


# ---------------------------------------------------------------- runs

def parse_name(folder):
    """Corner, VDD and stimulus from a run folder named CORNER_vdd_V_STIMULUS."""
    match = RUN_NAME.fullmatch(Path(folder).name)
    if not match:
        raise MeasureError(f"{folder}: run folder name is not CORNER_vdd_V_STIMULUS")
    return match["corner"], float(match["vdd"]), match["stimulus"]


def frequency(text):
    match = FREQUENCY.fullmatch(text)
    if not match:
        raise MeasureError(f"'{text}' is not a frequency (1k, 20k)")
    return float(match["number"]) * SUFFIXES[match["suffix"]]


def check_log(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path}: run log not found")
    text = path.read_text(errors="replace")
    match = LOG_ERROR.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:].splitlines()[0].strip()
        raise MeasureError(f"{path}: {line}")


def sine_run(folder):
    folder = Path(folder)
    corner, vdd, stimulus = parse_name(folder)
    row = Row(corner, vdd, f"{stimulus} sine", "model")
    try:
        freq = frequency(stimulus)
        row = row._replace(stimulus=f"{freq / 1e3:g} kHz sine")
        check_log(folder)
        path = folder / SINE_RAW
        raw = read_raw(path, ["time", "v(inp)", "v(out)"], "tran")
        try:
            (vin, vout), rate = resample(raw["time"], [raw["v(inp)"], raw["v(out)"]], freq)
            error = buffer_error(vin, vout, vdd)
            spectrum = distortion(vout, rate, freq)
        except MeasureError as failure:
            raise MeasureError(f"{path}: {failure}") from None
    except MeasureError as failure:
        return row._replace(note=str(failure))
    last = slice(-POINTS_PER_CYCLE, None)
    return row._replace(error=error, distortion=spectrum, curve=(vin[last], (vout - vin)[last]))


def triangle(row, path):
    """A triangle run's row, and its vectors unless it failed."""
    try:
        raw = read_raw(path, ["time", "v(inp)", "v(out)"], "tran")
        error = raw["v(out)"] - raw["v(inp)"]
        try:
            figures = buffer_error(raw["v(inp)"], raw["v(out)"], row.vdd)
        except MeasureError as failure:
            raise MeasureError(f"{path}: {failure}") from None
    except MeasureError as failure:
        return row._replace(note=str(failure)), None
    return row._replace(error=figures, curve=(raw["v(inp)"], error)), raw


def held(model_folder, transistor_folder):
    """The model and the transistors through the same triangle, and their difference."""
    model_folder = Path(model_folder)
    corner, vdd, _ = parse_name(model_folder)
    model_row = Row(corner, vdd, "triangle", "model")
    try:
        check_log(model_folder)
    except MeasureError as failure:
        model_row, model = model_row._replace(note=str(failure)), None
    else:
        model_row, model = triangle(model_row, model_folder / TRIANGLE_RAW)
    transistor_row, transistors = triangle(
        Row(corner, vdd, "triangle", "transistors"), Path(transistor_folder) / TRANSISTORS_RAW)

    difference = None
    if model is not None and transistors is not None:
        try:
            difference = error_difference(
                model["time"], model_row.curve[1], transistors["time"], transistor_row.curve[1])
        except MeasureError as failure:
            model_row = model_row._replace(note=f"against the transistors: {failure}")
        else:
            model_row = model_row._replace(
                note=f"differs from the transistors by at most {difference * 1e3:.3f} mV")
    return model_row, transistor_row, difference


def error_difference(time_a, error_a, time_b, error_b):
    """Largest |error_a - error_b| on the time points of b, both runs spanning the same time."""
    time_a = np.asarray(time_a, dtype=float)
    time_b = np.asarray(time_b, dtype=float)
    span = time_b[-1] - time_b[0]
    slack = 1e-6 * span
    if abs(time_a[0] - time_b[0]) > slack or abs(time_a[-1] - time_b[-1]) > slack:
        raise MeasureError(
            f"the runs span {time_a[0]:.6g}..{time_a[-1]:.6g} s and "
            f"{time_b[0]:.6g}..{time_b[-1]:.6g} s")
    return float(np.abs(np.interp(time_b, time_a, error_a) - np.asarray(error_b)).max())


# ---------------------------------------------------------------- table

COLUMNS = ["Corner", "VDD (V)", "Input", "Amplifier", "Largest \\|OUT - IN\\| (mV)",
           "OUT - IN at 1.2 V (mV)", "OUT - IN at VDD - 1.4 V (mV)", "THD (dB)", "THD (%)", "Note"]


def table(rows):
    lines = [
        "The unity-gain buffer with the rated load, its input through 1 kOhm. The sine "
        "runs from 0.5 V to VDD - 0.5 V, and its last "
        "eight cycles are taken at 1024 points a cycle with a rectangular window. The error at "
        "a level is the mean of the rising and falling crossings, so the lag of the loop "
        "drops out, while the largest error includes it. THD takes harmonics 2 to 10.",
        "",
        "| " + " | ".join(COLUMNS) + " |",
        "|" + "---|" * len(COLUMNS),
    ]
    for row in rows:
        cells = [row.corner, f"{row.vdd:.1f}", row.stimulus, row.amplifier]
        if row.error:
            cells += [f"{row.error.max_mv:.3f}", f"{row.error.low_mv:+.3f}", f"{row.error.high_mv:+.3f}"]
        else:
            cells += ["", "", ""]
        if row.distortion:
            cells += [f"{row.distortion.thd_db:.1f}", f"{row.distortion.thd_pct:.3g}"]
        else:
            cells += ["", ""]
        note = row.note if row.error or not row.note else f"failed: {row.note}"
        cells.append(note.replace("|", "\\|"))
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- figure

def figure(path, sines, model_row, transistor_row):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    plot = pyplot.figure(figsize=(6, 4), dpi=100)
    grid = plot.add_gridspec(2, 2)
    top = plot.add_subplot(grid[0, 0])
    bottom = plot.add_subplot(grid[1, 0], sharex=top)
    held_axes = plot.add_subplot(grid[:, 1])
    plot.suptitle("sibrail Verilog-A model, unity-gain buffer", fontsize=10)

    # sines, a panel for each of the first two frequencies and a colour for each fit
    panels = {}
    colours = {}
    for row in sines:
        if row.curve is None:
            continue
        if row.stimulus not in panels:
            if len(panels) == 2:
                continue
            panels[row.stimulus] = (top, bottom)[len(panels)]
        colour = colours.setdefault((row.corner, row.vdd), f"C{len(colours)}")
        panels[row.stimulus].plot(row.curve[0], row.curve[1] * 1e3, color=colour, linewidth=0.8,
                                  label=f"{row.corner} {row.vdd:.1f} V")
    for stimulus, axes in panels.items():
        axes.set_title(stimulus, fontsize=8)
    for axes in (top, bottom):
        axes.set_ylabel("OUT - IN (mV)", fontsize=8)
    bottom.set_xlabel("input (V)", fontsize=8)
    if panels:
        handles, labels = top.get_legend_handles_labels()
        plot.legend(handles, labels, loc="lower center", ncol=6, fontsize=6, frameon=False)

    # triangle against the transistors
    for row, colour in ((transistor_row, "black"), (model_row, "C3")):
        if row is not None and row.curve is not None:
            held_axes.plot(row.curve[0], row.curve[1] * 1e3, color=colour, linewidth=0.8,
                           label=row.amplifier)
    if model_row is not None:
        held_axes.set_title(f"triangle, {model_row.corner} {model_row.vdd:.1f} V", fontsize=8)
    held_axes.set_xlabel("input (V)", fontsize=8)
    held_axes.legend(fontsize=6)

    for axes in (top, bottom, held_axes):
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3)
    # room for the fits' legend under the panels
    plot.tight_layout(rect=(0, 0.05, 1, 1))
    plot.savefig(path)
    pyplot.close(plot)


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.crossover", description="Tabulate and plot the model buffer runs.")
    parser.add_argument("runs", nargs="*", metavar="RUN", help="sine run folders, CORNER_vdd_V_FREQ")
    parser.add_argument("--held", nargs=2, metavar=("MODEL_RUN", "TRANSISTOR_RUN"),
                        help="triangle run of the model and the transistors' buffer run folder")
    parser.add_argument("--table", type=Path, metavar="FILE")
    parser.add_argument("--png", type=Path, metavar="FILE")
    args = parser.parse_args(argv)

    # sine runs
    sines = []
    for folder in args.runs:
        try:
            sines.append(sine_run(folder))
        except MeasureError as failure:
            sines.append(Row(Path(folder).name, float("nan"), "sine", "model", note=str(failure)))
    rows = list(sines)

    # triangle against the transistors
    model_row = transistor_row = None
    difference = None
    if args.held:
        try:
            model_row, transistor_row, difference = held(*args.held)
            rows.append(transistor_row)
        except MeasureError as failure:
            model_row = Row(Path(args.held[0]).name, float("nan"), "triangle", "model", note=str(failure))
        rows.append(model_row)

    if args.table:
        args.table.parent.mkdir(parents=True, exist_ok=True)
        args.table.write_text(table(rows))
    if args.png:
        args.png.parent.mkdir(parents=True, exist_ok=True)
        figure(args.png, sines, model_row, transistor_row)

    lines = []
    for name, row in (("held_model_err_max_mv", model_row), ("held_transistors_err_max_mv", transistor_row)):
        if row is not None and row.error:
            lines.append(format_figure(name, row.error.max_mv))
    if difference is not None:
        lines.append(format_figure("held_diff_max_mv", difference * 1e3))
    if lines:
        print("\n".join(lines))

    failures = [f"{row.corner} {row.vdd:g} V {row.stimulus}, {row.amplifier}: {row.note}"
                for row in rows if row.error is None]
    if args.held and model_row.error and transistor_row.error and difference is None:
        failures.append(f"triangle: {model_row.note}")
    for failure in failures:
        print(f"measure.crossover: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
