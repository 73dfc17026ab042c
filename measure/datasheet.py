# ============================================================================
# datasheet.py  datasheet figures of the characterisation runs
# ============================================================================

import math
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import benches
from .errors import CommandParser, MeasureError
from .figures import format_figure, loop_figures, worst
from .raw import open_plot, read_raw

BOLTZMANN   = 1.380649e-23  # J/K
KELVIN      = 273.15

DC_HZ       = 1.0           # "DC" rejection point
HIGH_HZ     = 100e3
NOISE_HZ    = (1e3, 10e3)
POLY_HZ     = 1e3
ROUNDING    = 1e-6          # of the output PSD

SLEW_FROM   = 0.2           # of the output step
SLEW_TO     = 0.8
EDGE_REST   = 0.01          # of the input step, input still at its old level
STEP_LEAST  = 0.1           # V, least input step
EN_TOP      = 0.99          # of max v(en), enabled plateau
IDD_AWAKE   = 10e-6         # A

SMALL_LEAST = 10e-3         # V, least input step for overshoot
SETTLED     = 0.2           # of the span after an edge, taken as the final level
SETTLED_PP  = 0.01          # of the output step, peak to peak allowed there
HOLD_LIMIT  = 5e-3          # V, OUT from the servo's target
LOAD_LIMITS = (45.0, 55.0)  # deg
LEVELS      = ("low", "mid", "high")

SUPPLY_ON   = (10e-6, 19e-6)
SUPPLY_OFF  = (30e-6, 40e-6)
WAKEUP_PROBE = 25e-6       # s, the wake-up deck's input step

AC_FILE     = re.compile(r"ac_(\d+)\.raw")
BUFFER_FILE = re.compile(r"buffer_margin_(\d+)\.raw")
SAMPLE_RUN  = re.compile(r".*_sample_(\d+)")


# ---------------------------------------------------------------- gain margin

def gain_margin(freq, h):
    """Gain margin (dB) and phase crossover (Hz), the worst -180 deg crossing."""
    freq, h = _response(freq, h)
    if h[0].real <= 0:
        raise MeasureError(
            f"H is inverting at the lowest frequency (phase {np.degrees(np.angle(h[0])):.1f} deg), "
            "check the input polarity")

    phase = np.degrees(np.unwrap(np.angle(h)))
    down = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    if down.size == 0:
        raise MeasureError(
            f"the phase never reaches -180 deg up to {freq[-1]:.4g} Hz (least {phase.min():.1f} deg)")

    fraction = (-180 - phase[down]) / (phase[down + 1] - phase[down])
    gain_db = 20 * np.log10(np.abs(h))
    margins = -(gain_db[down] + fraction * (gain_db[down + 1] - gain_db[down]))
    log_freq = np.log(freq)
    crossovers = np.exp(log_freq[down] + fraction * (log_freq[down + 1] - log_freq[down]))
    k = int(np.argmin(margins))
    return float(margins[k]), float(crossovers[k])


def margin(rundir):
    rundir = _folder(rundir)
    results = []
    for path in _numbered(rundir, AC_FILE, "ac"):
        raw = read_raw(path, ["frequency", "v(out)", "v(inp)", "v(inn)"], "ac")
        differential = raw["v(inp)"] - raw["v(inn)"]
        if np.any(differential == 0):
            raise MeasureError(f"{path}: v(inp) - v(inn) is zero, no AC drive")
        with _about(path):
            results.append(gain_margin(raw["frequency"].real, raw["v(out)"] / differential))

    margins = [gain for gain, _ in results]
    least = worst(margins, "min")
    return [
        ("gain_margin_min_db",  least),
        ("phase_crossover_mhz", results[margins.index(least)][1] / 1e6),
    ]


# ---------------------------------------------------------------- output swing

def swing(rundir):
    rundir = _folder(rundir)
    levels = {}
    for side, sign in (("high", 1), ("low", -1)):
        path = rundir / f"swing_{side}.raw"
        raw = read_raw(path, ["v(out)", "v(inp)", "v(inn)", "v(supply)"], "op")
        out, supply = raw["v(out)"][0], raw["v(supply)"][0]
        overdrive = raw["v(inp)"][0] - raw["v(inn)"][0]
        if sign * overdrive <= 0:
            raise MeasureError(
                f"{path}: input overdrive is {overdrive * 1e3:.4g} mV, it must drive OUT {side}")
        if sign * (out - supply / 2) <= 0:
            raise MeasureError(f"{path}: OUT is {out:.4g} V, on the wrong side of VDD/2 ({supply / 2:.4g} V)")
        levels[side] = (out, supply)

    (high, supply), (low, _) = levels["high"], levels["low"]
    return [
        ("voh_v",       high),
        ("vol_v",       low),
        ("voh_drop_mv", (supply - high) * 1e3),
        ("vol_mv",      low * 1e3),
    ]


# ---------------------------------------------------------------- slew rate

def slew_rates(t, out, inp):
    """Slowest rising and falling slew (V/s), 20 % to 80 % of each output step."""
    t, out = _waveform(t, out)
    rates = {"rising": [], "falling": []}
    for edge in input_edges(t, inp):
        first, last = out[edge.start], out[edge.end]
        moved = _output_step(t, edge, first, last)
        t_from = _first_crossing(t, out, edge.start, edge.end, first + SLEW_FROM * moved, edge.direction)
        t_to = _first_crossing(t, out, edge.start, edge.end, first + SLEW_TO * moved, edge.direction)
        rates[edge.kind].append((SLEW_TO - SLEW_FROM) * abs(moved) / (t_to - t_from))

    for kind, found in rates.items():
        if not found:
            raise MeasureError(f"no {kind} input edge")
    return worst(rates["rising"], "min"), worst(rates["falling"], "min")


class Edge(NamedTuple):
    kind:      str          # rising or falling
    direction: int
    time:      float        # s, input through mid-level
    start:     int          # last settled input sample before the edge
    end:       int          # last sample before the next edge, or of the run
    old_level: float
    new_level: float


def input_edges(t, inp, least=STEP_LEAST):
    """Every edge of a stepped input, with the span it governs."""
    t, inp = _waveform(t, inp)
    low, high = inp.min(), inp.max()
    step = high - low
    if step < least:
        raise MeasureError(f"the input moves {step:.4g} V, no step")

    above = inp >= 0.5 * (low + high)
    crossings = np.nonzero(above[1:] != above[:-1])[0] + 1
    bounds = [0, *crossings, t.size]
    edges = []
    for number, crossing in enumerate(crossings):
        rising = bool(above[crossing])
        kind = "rising" if rising else "falling"

        # The edge starts where the input last sat at its level before it;
        # the levels are medians, since the pins ring a little at each edge.
        before = inp[bounds[number]:crossing]
        old_level, new_level = np.median(before), np.median(inp[crossing:bounds[number + 2]])
        resting = np.nonzero(np.abs(before - old_level) <= EDGE_REST * abs(new_level - old_level))[0]
        if resting.size == 0:
            raise MeasureError(
                f"the input has no settled level before its {kind} edge at {t[crossing]:.6g} s")
        edges.append(Edge(kind, 1 if rising else -1, float(t[crossing]), bounds[number] + resting[-1],
                          bounds[number + 2] - 1, float(old_level), float(new_level)))
    return edges


def _output_step(t, edge, first, last):
    moved = last - first
    if edge.direction * moved < 0.5 * abs(edge.new_level - edge.old_level):
        raise MeasureError(
            f"OUT moves {moved:+.4g} V after the {edge.kind} input edge at {edge.time:.6g} s, "
            f"against an input step of {edge.new_level - edge.old_level:+.4g} V")
    return moved


def slew(rundir):
    rundir = _folder(rundir)
    path = rundir / "slew_tran.raw"
    raw = read_raw(path, ["time", "v(out)", "v(inp)"], "tran")
    with _about(path):
        rising, falling = slew_rates(raw["time"], raw["v(out)"], raw["v(inp)"])
    return [
        ("slew_rise_v_us", rising / 1e6),
        ("slew_fall_v_us", falling / 1e6),
    ]


# ---------------------------------------------------------------- small step

def step_overshoots(t, out, inp):
    """Largest overshoot of OUT past its settled level after a rising and
    after a falling input step, as a fraction of the output step."""
    t, out = _waveform(t, out)
    found = {"rising": [], "falling": []}
    edges = input_edges(t, inp, least=SMALL_LEAST)

    # Each span ends where the next input edge starts, ahead of its
    # mid-level crossing, by which time OUT has begun to follow it.
    ends = [following.start for following in edges[1:]] + [edges[-1].end]
    for edge, end in zip(edges, ends):
        span = out[edge.start:end + 1]
        tail = span[-max(2, int(SETTLED * span.size)):]
        final = float(np.mean(tail))
        moved = _output_step(t, edge, out[edge.start], final)
        if np.ptp(tail) > SETTLED_PP * abs(moved):
            raise MeasureError(
                f"OUT has not settled after the {edge.kind} input edge at {edge.time:.6g} s "
                f"({np.ptp(tail) * 1e3:.4g} mV over the last {SETTLED:.0%} of its span)")
        found[edge.kind].append(float(np.max(edge.direction * (span - final))) / abs(moved))

    for kind, values in found.items():
        if not values:
            raise MeasureError(f"no {kind} input edge")
    return worst(found["rising"], "max"), worst(found["falling"], "max")


def load_step(rundir):
    rundir = _folder(rundir)
    path = rundir / "load_step.raw"
    raw = read_raw(path, ["time", "v(out)", "v(inp)", "cload_f"], "tran")
    with _about(path):
        rising, falling = step_overshoots(raw["time"], raw["v(out)"], raw["v(inp)"])
        load = _constant(raw["cload_f"], "cload_f")
    return [
        ("cload_pf",           load * 1e12),
        ("overshoot_rise_pct", rising * 100),
        ("overshoot_fall_pct", falling * 100),
        ("overshoot_pct",      max(rising, falling) * 100),
    ]


def full_power_bandwidth(slew_rate, voh, vol):
    """Highest full-swing sine frequency (Hz): SR / (2 pi Vpeak), Vpeak = (VOH - VOL) / 2."""
    if not slew_rate > 0:
        raise MeasureError(f"slew rate {slew_rate:.4g} V/s is not positive")
    if not voh > vol:
        raise MeasureError(f"VOH {voh:.4g} V is not above VOL {vol:.4g} V")
    return slew_rate / (2 * math.pi * (voh - vol) / 2)


def fpbw(slew_dir, swing_dir):
    rates = dict(slew(slew_dir))
    levels = dict(swing(swing_dir))
    rate = min(rates["slew_rise_v_us"], rates["slew_fall_v_us"]) * 1e6
    return [("fpbw_khz", full_power_bandwidth(rate, levels["voh_v"], levels["vol_v"]) / 1e3)]


# ---------------------------------------------------------------- rejection

def rejection_ratios(freq, differential, common, supply):
    """CMRR and PSRR against frequency, as linear magnitudes.

    Each run is a dict of complex arrays: out, inp, inn, and vdd for the
    supply run. The pins of every run carry some of each mode through the
    bench's source resistors, so the differential and common-mode gains are
    solved from the first two runs together, and the supply gain is what
    remains of the third.
    """
    gain_dm, gain_cm = mode_gains(freq, differential, common)
    gain_ps = supply_gain(freq, "supply", supply, "vdd", gain_dm, gain_cm)
    return np.abs(gain_dm / gain_cm), np.abs(gain_dm / gain_ps)


def mode_gains(freq, differential, common):
    """Differential and common-mode gains from the two input runs."""
    freq = np.asarray(freq, dtype=float)
    for name, run in (("differential", differential), ("common-mode", common)):
        _check_run(f"{name} run", run, ("out", "inp", "inn"), freq.size)

    vd1, vc1 = _modes(differential)
    vd2, vc2 = _modes(common)
    determinant = vd1 * vc2 - vd2 * vc1
    if np.any(np.abs(determinant) <= 1e-6 * (np.abs(vd1 * vc2) + np.abs(vd2 * vc1))):
        raise MeasureError("the differential and common-mode runs drive the same mode, no solution")

    out1 = np.asarray(differential["out"], complex)
    out2 = np.asarray(common["out"], complex)
    gain_dm = (out1 * vc2 - out2 * vc1) / determinant
    gain_cm = (vd1 * out2 - vd2 * out1) / determinant
    if np.any(gain_cm == 0):
        raise MeasureError("the common-mode gain is zero, the ratio is unbounded")
    return gain_dm, gain_cm


def supply_gain(freq, name, run, source, gain_dm, gain_cm):
    """Gain from the named supply pin to OUT, less what its pins carried."""
    freq = np.asarray(freq, dtype=float)
    _check_run(f"{name} run", run, ("out", "inp", "inn", source), freq.size)
    ripple = np.asarray(run[source], complex)
    if np.any(ripple == 0):
        raise MeasureError(f"the {name} run has no AC on {source.upper()}")
    vd, vc = _modes(run)
    gain = (np.asarray(run["out"], complex) - gain_dm * vd - gain_cm * vc) / ripple
    if np.any(gain == 0):
        raise MeasureError(f"the {name} gain is zero, the ratio is unbounded")
    return gain


def rejection_spectra(rundir):
    """Frequency, and the open-loop gain, CMRR and both PSRRs as magnitudes."""
    rundir = _folder(rundir)
    names = ["frequency", "v(out)", "v(inp)", "v(inn)"]
    sources = {"dm": [], "cm": [], "ps": ["v(vdd)"], "ns": ["v(vss)"]}
    runs = {}
    for mode, extra in sources.items():
        path = rundir / f"rej_{mode}.raw"
        raw = read_raw(path, names + extra, "ac")
        runs[mode] = {re.sub(r"^v\((.*)\)$", r"\1", key): value for key, value in raw.items()}
    freq = runs["dm"]["frequency"].real
    for mode in ("cm", "ps", "ns"):
        if runs[mode]["frequency"].size != freq.size or np.any(runs[mode]["frequency"].real != freq):
            raise MeasureError(f"{rundir}: rej_{mode}.raw has another frequency grid than rej_dm.raw")

    with _about(rundir):
        _check_axis(freq)
        gain_dm, gain_cm = mode_gains(freq, runs["dm"], runs["cm"])
        gain_ps = supply_gain(freq, "VDD", runs["ps"], "vdd", gain_dm, gain_cm)
        gain_ns = supply_gain(freq, "VSS", runs["ns"], "vss", gain_dm, gain_cm)
    return freq, {
        "gain":     np.abs(gain_dm),
        "cmrr":     np.abs(gain_dm / gain_cm),
        "psrr_vdd": np.abs(gain_dm / gain_ps),
        "psrr_vss": np.abs(gain_dm / gain_ns),
    }


def rejection(rundir):
    freq, spectra = rejection_spectra(rundir)
    points = [("dc", DC_HZ), ("1khz", 1e3), ("10khz", 10e3), ("100khz", HIGH_HZ)]
    with _about(rundir):
        return [
            ("cmrr_dc_db",     _decibels_at(freq, spectra["cmrr"], DC_HZ)),
            ("cmrr_100khz_db", _decibels_at(freq, spectra["cmrr"], HIGH_HZ)),
            *[(f"psrr_{name}_db", _decibels_at(freq, spectra["psrr_vdd"], hertz)) for name, hertz in points],
            *[(f"psrr_vss_{name}_db", _decibels_at(freq, spectra["psrr_vss"], hertz))
              for name, hertz in points],
        ]


def _modes(run):
    inp, inn = np.asarray(run["inp"], complex), np.asarray(run["inn"], complex)
    return inp - inn, 0.5 * (inp + inn)


def _check_run(name, run, keys, size):
    for key in keys:
        if key not in run:
            raise MeasureError(f"{name} has no {key}")
        _check_vector(f"{name} {key}", run[key], size)


# ---------------------------------------------------------------- capacitive load

def held_loop(path, raw, held, target):
    """Loop figures of one open-loop sweep, once its servo is seen to have
    held OUT at the target level."""
    held, target = _constant(raw[held], held), _constant(raw[target], target)
    if abs(held - target) > HOLD_LIMIT:
        raise MeasureError(
            f"{path}: the servo held OUT at {held:.4g} V, {(held - target) * 1e3:+.4g} mV off "
            f"{target:.4g} V")
    differential = raw["v(inp)"] - raw["v(inn)"]
    if np.any(differential == 0):
        raise MeasureError(f"{path}: v(inp) - v(inn) is zero, no AC drive")
    with _about(path):
        return loop_figures(raw["frequency"].real, raw["v(out)"] / differential)


def load_margin(rundir):
    rundir = _folder(rundir)
    path = rundir / "load_ac.raw"
    raw = read_raw(path, ["frequency", "v(out)", "v(inp)", "v(inn)", "out_dc", "target_dc", "cload_f"], "ac")
    loop = held_loop(path, raw, "out_dc", "target_dc")
    with _about(path):
        load = _constant(raw["cload_f"], "cload_f")
    return [
        ("cload_pf", load * 1e12),
        ("pm_deg",   loop.pm_deg),
        ("ugb_mhz",  loop.ugb_hz / 1e6),
        ("aol_db",   loop.dc_gain_db),
    ]


def load_limit(loads, margins, degrees):
    """Largest load with at least the given phase margin, the margin taken
    as linear in log load between the loads on either side."""
    loads = np.asarray(loads, dtype=float)
    margins = np.asarray(margins, dtype=float)
    if loads.shape != margins.shape or loads.ndim != 1 or loads.size < 2:
        raise MeasureError(f"{loads.size} loads and {margins.size} margins, need two or more of each")
    if not (np.all(np.isfinite(loads)) and np.all(np.isfinite(margins))):
        raise MeasureError("NaN among the loads or the margins")
    if np.any(loads <= 0) or np.unique(loads).size != loads.size:
        raise MeasureError("the loads are not positive and distinct")
    order = np.argsort(loads)
    loads, margins = loads[order], margins[order]

    below = np.nonzero(margins < degrees)[0]
    if below.size == 0:
        raise MeasureError(
            f"the phase margin stays above {degrees:g} deg up to {loads[-1] * 1e12:.4g} pF, no crossing")
    k = int(below[0])
    if k == 0:
        raise MeasureError(
            f"the phase margin is already {margins[0]:.4g} deg, under {degrees:g} deg, "
            f"at the least load, {loads[0] * 1e12:.4g} pF")
    fraction = (margins[k - 1] - degrees) / (margins[k - 1] - margins[k])
    return float(np.exp(np.log(loads[k - 1]) + fraction * (np.log(loads[k]) - np.log(loads[k - 1]))))


def load_runs(root, corner_table):
    """{corner: [(load, margin figures, step figures)]} in rising load, from
    the load_margin and load_step runs of one signoff sim folder."""
    margins = _runs(root, "load_margin", corner_table, load_margin)
    steps = _runs(root, "load_step", corner_table, load_step)
    if set(margins) != set(steps):
        unpaired = sorted(set(margins) ^ set(steps))
        raise MeasureError(f"{root}: run {unpaired[0]} has a margin or a step run, not both")

    curves = {corner: [] for corner in corner_table}
    for name in sorted(margins):
        corner, margin_figures = margins[name]
        step_figures = steps[name][1]
        if not math.isclose(margin_figures["cload_pf"], step_figures["cload_pf"], rel_tol=1e-9):
            raise MeasureError(
                f"{root}: run {name} loads the margin run with {margin_figures['cload_pf']:.4g} pF "
                f"and the step run with {step_figures['cload_pf']:.4g} pF")
        curves[corner].append((margin_figures["cload_pf"] * 1e-12, margin_figures, step_figures))
    curves = {corner: points for corner, points in curves.items() if points}
    for corner, points in curves.items():
        points.sort(key=lambda point: point[0])
        loads = [point[0] for point in points]
        if len(set(loads)) != len(loads):
            raise MeasureError(f"{root}: two runs at {corner} have the same load")
    return curves


def load_table(root, corner_table, limits=LOAD_LIMITS):
    """Markdown lines of the margin and overshoot at each load, and the
    largest load for each margin limit."""
    curves = load_runs(root, corner_table)
    lines = [
        "# SIBRAIL against load capacitance",
        "",
        "Open-loop phase margin with the servo holding OUT at VDD/2 at a common mode of VDD/2, and the "
        "unity-gain buffer's overshoot on a 50 mV step about VDD/2, with 50 kOhm to VDD/2 in parallel "
        "with the load.",
        "",
        "| Corner | VDD (V) | Load (pF) | Phase margin (deg) | UGB (MHz) | Overshoot rising (%) | "
        "Overshoot falling (%) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, points in curves.items():
        vdd = corner_table[corner][0]
        for load, margin_figures, step_figures in points:
            lines.append(
                f"| {corner} | {vdd:g} | {load * 1e12:.4g} | {margin_figures['pm_deg']:.1f} | "
                f"{margin_figures['ugb_mhz']:.3g} | {step_figures['overshoot_rise_pct']:.1f} | "
                f"{step_figures['overshoot_fall_pct']:.1f} |")

    header = " | ".join(f"Largest load for {degrees:g} deg (pF)" for degrees in limits)
    lines += ["", f"| Corner | {header} |", "|---|" + "---|" * len(limits)]
    least = {degrees: [] for degrees in limits}
    for corner, points in curves.items():
        loads = [point[0] for point in points]
        margins = [point[1]["pm_deg"] for point in points]
        cells = []
        for degrees in limits:
            with _about(f"{root}, {corner}"):
                limit = load_limit(loads, margins, degrees)
            least[degrees].append(limit)
            cells.append(f"{limit * 1e12:.3g}")
        lines.append(f"| {corner} | {' | '.join(cells)} |")
    cells = [f"{worst(values, 'min') * 1e12:.3g}" for values in least.values()]
    lines.append(f"| every corner | {' | '.join(cells)} |")
    return lines


# ---------------------------------------------------------------- buffer use

def buffer_margin(rundir):
    rundir = _folder(rundir)
    levels = []
    for path in _numbered(rundir, BUFFER_FILE, "buffer_margin"):
        raw = read_raw(path, ["frequency", "v(out)", "v(inp)", "v(inn)", "out_dc", "vcm", "ibias_a"], "ac")
        loop = held_loop(path, raw, "out_dc", "vcm")
        with _about(path):
            levels.append((_constant(raw["vcm"], "vcm"), _constant(raw["ibias_a"], "ibias_a"), loop))
    if len(levels) != len(LEVELS):
        raise MeasureError(f"{rundir}: {len(levels)} buffer_margin_N.raw files, expected {len(LEVELS)}")
    levels.sort(key=lambda level: level[0])
    currents = [current for _, current, _ in levels]
    if not np.allclose(currents, currents[0], rtol=1e-9):
        raise MeasureError(f"{rundir}: the sweeps ran at different bias currents")

    figures = [("ibias_ua", currents[0] * 1e6)]
    for name, (level, _, loop) in zip(LEVELS, levels):
        figures += [(f"out_{name}_v", level), (f"pm_{name}_deg", loop.pm_deg),
                    (f"ugb_{name}_mhz", loop.ugb_hz / 1e6)]
    figures.append(("pm_min_deg", worst([loop.pm_deg for _, _, loop in levels], "min")))
    return figures


def buffer_table(root, corner_table):
    """Markdown lines of the buffer-use phase margin at each run."""
    runs = _runs(root, "buffer_margin", corner_table, buffer_margin)
    lines = [
        "# SIBRAIL phase margin in buffer use",
        "",
        "Open-loop phase margin with the servo holding OUT at the input common mode, as a unity-gain "
        "buffer does, with 50 kOhm to VDD/2 in parallel with 10 pF.",
        "",
        "| Corner | VDD (V) | IBIAS (uA) | OUT 0.5 V (deg) | OUT VDD/2 (deg) | OUT VDD - 0.5 V (deg) |",
        "|---|---|---|---|---|---|",
    ]
    rows = sorted(runs.values(), key=lambda run: (run[0], -run[1]["ibias_ua"]))
    for corner, figures in rows:
        lines.append(
            f"| {corner} | {corner_table[corner][0]:g} | {figures['ibias_ua']:.3g} | "
            f"{figures['pm_low_deg']:.1f} | {figures['pm_mid_deg']:.1f} | {figures['pm_high_deg']:.1f} |")
    return lines


def _runs(root, bench, corner_table, measure):
    """{run name: (corner, figures)} of every run folder of a bench."""
    bench_dir = _folder(Path(root) / "spec" / bench)
    names = "|".join(sorted(map(re.escape, corner_table), key=len, reverse=True))
    run_name = re.compile(rf"(?P<corner>{names})(?:_.+)?")
    runs = {}
    for run in sorted(path for path in bench_dir.iterdir() if path.is_dir()):
        match = run_name.fullmatch(run.name)
        if not match:
            raise MeasureError(f"{run}: no corner of the configuration names this run")
        runs[run.name] = (match["corner"], dict(measure(run)))
    if not runs:
        raise MeasureError(f"{bench_dir}: no run folders")
    return runs


# ---------------------------------------------------------------- noise

def noise_figures(freq, onoise, inoise, generators, targets=NOISE_HZ):
    """Input noise density (V/rtHz) and the share of the output PSD that
    negative generators removed, at each target frequency.

    generators maps every leaf noise source to its output density; ngspice
    writes the square root of a negative PSD as NaN, so such a leaf is only
    known through the total.
    """
    freq = np.asarray(freq, dtype=float)
    for name, vector in (("onoise_spectrum", onoise), ("inoise_spectrum", inoise)):
        _check_vector(name, vector, freq.size)
    _check_axis(freq)
    if not generators:
        raise MeasureError("no noise generators in the plot")
    negative_names = sorted(name for name, vector in generators.items() if np.any(np.isnan(vector)))

    finite = np.zeros(freq.size)
    for name, vector in generators.items():
        vector = np.asarray(vector, dtype=float)
        if vector.shape != freq.shape:
            raise MeasureError(f"generator {name} has {vector.size} points, not {freq.size}")
        if np.any(np.isinf(vector)) or np.any(vector[np.isfinite(vector)] < 0):
            raise MeasureError(f"generator {name} holds infinite or negative densities")
        finite += np.nan_to_num(vector) ** 2

    onoise = np.asarray(onoise, dtype=float)
    total = onoise ** 2
    if np.any(total <= 0):
        raise MeasureError("output noise density is zero")
    # Rounding leaves a few ppb between the total and the sum of its leaves.
    excess = (finite - total) / total
    if np.any(excess < -ROUNDING):
        raise MeasureError("the generators add up to less than the total, some are missing")
    if not negative_names:
        if np.any(excess > ROUNDING):
            raise MeasureError("the generators add up to more than the total, with no negative one")
        excess = np.zeros(freq.size)
    removed = np.clip(excess, 0, None)

    densities = [_interpolate_log(freq, inoise, target) for target in targets]
    shares = [float(np.interp(np.log(target), np.log(freq), removed)) for target in targets]
    return densities, shares, negative_names


def poly_noise_ratio(freq, onoise, inoise, temp_c, target=POLY_HZ):
    """Noise of a lone resistor driven by a test current, against 4kTR.

    The resistance is the transfer itself (onoise over the current-referred
    inoise), so the ratio is onoise * inoise / 4kT.
    """
    freq = np.asarray(freq, dtype=float)
    for name, vector in (("onoise_spectrum", onoise), ("inoise_spectrum", inoise)):
        _check_vector(name, vector, freq.size)
    _check_axis(freq)
    if not temp_c > -KELVIN:
        raise MeasureError(f"temperature {temp_c} C is below absolute zero")
    voltage = _interpolate_log(freq, onoise, target)
    current = _interpolate_log(freq, inoise, target)
    resistance = voltage / current
    return voltage ** 2 / (4 * BOLTZMANN * (temp_c + KELVIN) * resistance), resistance


def noise(rundir, temp_c):
    rundir = _folder(rundir)
    path = rundir / "noise_amp.raw"
    vectors = read_noise(path, ["frequency", "onoise_spectrum", "inoise_spectrum"])
    with _about(path):
        densities, shares, negative = noise_figures(
            vectors["frequency"], vectors["onoise_spectrum"], vectors["inoise_spectrum"],
            _leaves(vectors))
    try:
        (rundir / "noise_negative.txt").write_text("".join(f"{name}\n" for name in negative))
    except OSError as error:
        raise MeasureError(f"{rundir}: cannot write noise_negative.txt ({error.strerror})") from error

    path = rundir / "noise_res.raw"
    lone = read_noise(path, ["frequency", "onoise_spectrum", "inoise_spectrum"])
    with _about(path):
        ratio, resistance = poly_noise_ratio(
            lone["frequency"], lone["onoise_spectrum"], lone["inoise_spectrum"], temp_c)
    return [
        ("en_schematic_1khz_nv",  densities[0] * 1e9),
        ("en_schematic_10khz_nv", densities[1] * 1e9),
        ("negative_psd_ppm",      max(shares) * 1e6),
        ("negative_generators",   len(negative)),
        ("poly_noise_ratio",      ratio),
        ("poly_kohm",             resistance / 1e3),
    ]


def read_noise(path, required):
    """Vectors of an ngspice noise plot, lower-case names; required ones finite."""
    path = Path(path)
    plot = open_plot(path, "noise")
    names = plot.get_trace_names()
    points = plot.nPoints
    # One pass over the file, because a read per trace takes seconds for 2000
    try:
        plot.read_trace_data(names)
        waves = {name: np.real(np.asarray(plot.get_wave(name))) for name in names}
    except Exception as error:
        raise MeasureError(f"{path}: cannot read the vectors ({type(error).__name__})") from error
    vectors = {}
    for name, data in waves.items():
        if data.shape != (points,):
            raise MeasureError(f"{path}: {name} has {data.size} points, header says {points}")
        vectors[name.lower()] = data
    for name in required:
        if name not in vectors:
            raise MeasureError(f"{path}: no vector {name}")
        if not np.all(np.isfinite(vectors[name])):
            raise MeasureError(f"{path}: {name} holds NaN or infinite values")
    return vectors


def _leaves(vectors):
    # A generator whose name continues in another (xm1.msky... in xm1.msky....id)
    # is the sum of those and is left out.
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    parents = {name[:k] for name in names for k, char in enumerate(name) if char in "._"}
    return {name: vectors[name] for name in names if name not in parents}


# ---------------------------------------------------------------- enable thresholds

def enable_thresholds(t, en, idd):
    """EN voltage where the supply current passes half its enabled value,
    on the rising and on the falling ramp."""
    t, en = _waveform(t, en)
    t, idd = _waveform(t, idd)
    top = en >= EN_TOP * en.max()
    enabled = float(np.mean(idd[top]))
    if not enabled >= IDD_AWAKE:
        raise MeasureError(
            f"supply current with EN high is {enabled * 1e6:.4g} uA, the amplifier never woke")
    level = 0.5 * enabled
    if idd[0] >= level or idd[-1] >= level:
        raise MeasureError("the supply current is above half its enabled value at the start or the end")

    plateau = np.nonzero(top)[0]
    up = np.nonzero((idd[:-1] < level) & (idd[1:] >= level))[0]
    down = np.nonzero((idd[:-1] >= level) & (idd[1:] < level))[0]
    rise, fall = up[0], down[-1]
    if rise > plateau[-1]:
        raise MeasureError(f"the supply current rises only after EN falls, at {t[rise]:.6g} s")
    if fall < plateau[0]:
        raise MeasureError(f"the supply current falls before EN reaches its top, at {t[fall]:.6g} s")

    def en_at(k):
        fraction = (level - idd[k]) / (idd[k + 1] - idd[k])
        return float(en[k] + fraction * (en[k + 1] - en[k]))

    return en_at(rise), en_at(fall)


def enable(rundir):
    rundir = _folder(rundir)
    path = rundir / "enable_tran.raw"
    raw = read_raw(path, ["time", "v(en)", "i(vdd)"], "tran")
    with _about(path):
        rising, falling = enable_thresholds(raw["time"], raw["v(en)"], -raw["i(vdd)"])
    return [
        ("en_on_v",          rising),
        ("en_off_v",         falling),
        ("en_hysteresis_mv", (rising - falling) * 1e3),
    ]


# ---------------------------------------------------------------- offset samples

def offset_samples(benchdir):
    """Mid common-mode offsets (mV) of the sample runs, and the failed ones."""
    benchdir = _folder(benchdir)
    runs = sorted((int(match.group(1)), path) for path in benchdir.iterdir()
                  if path.is_dir() and (match := SAMPLE_RUN.fullmatch(path.name)))
    if not runs:
        raise MeasureError(f"{benchdir}: no sample run folders")
    values, failed = [], []
    for number, path in runs:
        try:
            values.append(dict(benches.offset(path))["vos_mid_mv"])
        except MeasureError as error:
            failed.append((number, str(error)))
    if len(values) < 2:
        raise MeasureError(f"{benchdir}: {len(values)} of {len(runs)} samples gave an offset")
    return np.array(values), failed


def offsets(benchdir):
    values, failed = offset_samples(benchdir)
    for number, reason in failed:
        print(f"measure.datasheet offsets: sample {number} left out: {reason}", file=sys.stderr)
    return [
        ("vos_mid_mean_mv",  float(np.mean(values))),
        ("vos_mid_sigma_mv", float(np.std(values, ddof=1))),
        ("samples",          values.size),
        ("failed",           len(failed)),
    ]


# ---------------------------------------------------------------- characteristics table

class Row(NamedTuple):
    parameter: str
    unit:      str
    group:     str
    bench:     str
    figure:    str
    sense:     str          # min, max, abs (largest magnitude) or one (farthest from 1)
    vdd:       float = None


NETLISTS = {"extracted": "extracted", "supply": "extracted", "enable": "extracted",
            "offset": "extracted", "noise": "schematic"}

ROWS = [
    *[Row(f"Supply current, enabled, VDD = {vdd} V", "uA", "supply", "supply", "idd_ua", "max", vdd)
      for vdd in (3.0, 3.3, 4.0, 5.0, 5.5)],
    Row("Supply current, EN low, 3.0 V to 5.5 V", "uA", "supply", "supply", "ipd_ua", "max"),
    Row("Open-loop DC gain, worst common mode", "dB", "extracted", "ac", "aol_min_db", "min"),
    Row("Unity-gain bandwidth, worst common mode", "MHz", "extracted", "ac", "ugb_min_mhz", "min"),
    Row("Unity-gain bandwidth, maximum over minimum", "", "extracted", "ac", "ugb_ratio", "max"),
    Row("Phase margin, worst common mode", "deg", "extracted", "ac", "pm_min_deg", "min"),
    Row("Gain margin, worst common mode", "dB", "extracted", "ac", "gain_margin_min_db", "min"),
    Row("Output high, VDD - VOH", "mV", "extracted", "swing", "voh_drop_mv", "max"),
    Row("Output low, VOL", "mV", "extracted", "swing", "vol_mv", "max"),
    Row("Slew rate, rising", "V/us", "extracted", "slew", "slew_rise_v_us", "min"),
    Row("Slew rate, falling", "V/us", "extracted", "slew", "slew_fall_v_us", "min"),
    Row("Full-power bandwidth", "kHz", "extracted", "fpbw", "fpbw_khz", "min"),
    Row("CMRR at 1 Hz", "dB", "extracted", "rejection", "cmrr_dc_db", "min"),
    Row("CMRR at 100 kHz", "dB", "extracted", "rejection", "cmrr_100khz_db", "min"),
    Row("PSRR (VDD) at 1 Hz", "dB", "extracted", "rejection", "psrr_dc_db", "min"),
    Row("PSRR (VDD) at 100 kHz", "dB", "extracted", "rejection", "psrr_100khz_db", "min"),
    Row("PSRR (VSS) at 1 Hz", "dB", "extracted", "rejection", "psrr_vss_dc_db", "min"),
    Row("PSRR (VSS) at 100 kHz", "dB", "extracted", "rejection", "psrr_vss_100khz_db", "min"),
    Row("Input noise density at 1 kHz", "nV/rtHz", "noise", "noise", "en_schematic_1khz_nv", "max"),
    Row("Input noise density at 10 kHz", "nV/rtHz", "noise", "noise", "en_schematic_10khz_nv", "max"),
    Row("Output noise PSD lost to negative generators", "ppm", "noise", "noise", "negative_psd_ppm", "max"),
    Row("Poly resistor noise over 4kTR", "", "noise", "noise", "poly_noise_ratio", "one"),
    *[Row(f"EN threshold of the supply current, {edge}, VDD = {vdd} V", "V", "enable", "enable",
          figure, sense, vdd)
      for vdd in (3.0, 5.5)
      for edge, figure, sense in (("rising", "en_on_v", "max"), ("falling", "en_off_v", "min"))],
    Row("Wake-up time to 0.1 %", "us", "extracted", "wakeup", "t_wake_us", "max"),
    Row("Offset at VDD/2, no mismatch", "mV", "extracted", "offset", "vos_mid_mv", "abs"),
]


def corners(config):
    """Corner name to (vdd, temp) from a configuration file."""
    try:
        with open(config, "rb") as stream:
            entries = tomllib.load(stream).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{config}: cannot read ({error})") from error
    if not entries:
        raise MeasureError(f"{config}: no corners")
    return {entry["name"]: (float(entry["vdd"]), float(entry["temp"])) for entry in entries}


def collect(root, corner_table):
    """{(group, bench): {(corner, vdd): figures or the error text}} of every run folder."""
    root = Path(root)
    names = "|".join(sorted(map(re.escape, corner_table), key=len, reverse=True))
    run_name = re.compile(rf"(?P<corner>{names})(?:_vdd_(?P<vdd>[0-9.]+))?")
    results = {}
    for group in NETLISTS:
        benches_dir = root / group / "spec"
        if not benches_dir.is_dir():
            continue
        for bench_dir in sorted(path for path in benches_dir.iterdir() if path.is_dir()):
            runs = results.setdefault((group, bench_dir.name), {})
            for run in sorted(path for path in bench_dir.iterdir() if path.is_dir()):
                match = run_name.fullmatch(run.name)
                if not match:
                    continue
                corner = match["corner"]
                vdd, temp = corner_table[corner]
                if match["vdd"]:
                    vdd = float(match["vdd"])
                try:
                    runs[(corner, vdd)] = _measure(bench_dir.name, run, temp)
                except MeasureError as error:
                    runs[(corner, vdd)] = str(error)

    # full-power bandwidth from the slew and swing runs of each corner
    slews = results.get(("extracted", "slew"), {})
    levels = results.get(("extracted", "swing"), {})
    derived = results.setdefault(("extracted", "fpbw"), {})
    for key in sorted(set(slews) | set(levels)):
        rates, swing_figures = slews.get(key), levels.get(key)
        if isinstance(rates, dict) and isinstance(swing_figures, dict):
            rate = min(rates["slew_rise_v_us"], rates["slew_fall_v_us"]) * 1e6
            try:
                derived[key] = {"fpbw_khz": full_power_bandwidth(
                    rate, swing_figures["voh_v"], swing_figures["vol_v"]) / 1e3}
            except MeasureError as error:
                derived[key] = str(error)
        else:
            derived[key] = "slew or swing run gave no value"
    return results


def _measure(bench, rundir, temp):
    if bench == "ac":
        return dict(benches.ac(rundir)) | dict(margin(rundir))
    if bench == "supply":
        return dict(benches.supply(rundir, SUPPLY_ON, SUPPLY_OFF))
    if bench == "wakeup":
        return dict(benches.wakeup(rundir, probe=WAKEUP_PROBE))
    if bench == "offset":
        return dict(benches.offset(rundir))
    if bench == "noise":
        return dict(noise(rundir, temp))
    if bench in OWN_BENCHES:
        return dict(OWN_BENCHES[bench](rundir))
    raise MeasureError(f"{rundir}: no measurement for bench {bench}")


def pick_worst(values, sense):
    """Key of the worst of {key: value}."""
    if not values:
        raise MeasureError("no values to pick the worst from")
    keys = list(values)
    numbers = np.array([values[key] for key in keys], dtype=float)
    if not np.all(np.isfinite(numbers)):
        raise MeasureError("NaN among the values to pick the worst from")
    badness = {"min": -numbers, "max": numbers, "abs": np.abs(numbers),
               "one": np.abs(numbers - 1)}[sense]
    return keys[int(np.argmax(badness))]


def table(root, corner_table, samples_dir=None):
    """Markdown lines of the characteristics table and the list of gaps."""
    results = collect(root, corner_table)
    typical_vdd = corner_table["tt"][0]
    lines = [
        "# SIBRAIL characteristics",
        "",
        "Each figure is given at tt (3.3 V, 27 C unless a supply is named) and as the worst of tt, "
        "ss_cold, ss_hot, ff_cold and ff_hot at their own supply, with the corner that gave it. "
        "Full-power bandwidth is SR / (2 pi Vpeak), with SR the slower slew rate and "
        "Vpeak = (VOH - VOL) / 2.",
        "",
        "| Parameter | Unit | tt | Worst | Corner | Netlist |",
        "|---|---|---|---|---|---|",
    ]
    gaps = []
    for row in ROWS:
        runs = results.get((row.group, row.bench), {})
        chosen = {key: value for key, value in runs.items()
                  if row.vdd is None or math.isclose(key[1], row.vdd)}
        if row.vdd is None and row.group != "supply":
            chosen = {key: value for key, value in chosen.items()
                      if math.isclose(key[1], corner_table[key[0]][0])}
        values, missing = {}, []
        for key, figures in chosen.items():
            if isinstance(figures, dict) and row.figure in figures:
                values[key] = figures[row.figure]
            else:
                reason = figures if isinstance(figures, str) else f"no {row.figure}"
                missing.append(f"{key[0]} {key[1]:g} V: {reason}")
        absent = sorted(set(corner_table) - {corner for corner, _ in chosen})
        missing += [f"{corner}: not run" for corner in absent]

        typical_key = ("tt", row.vdd if row.vdd is not None else typical_vdd)
        typical = _cell(values.get(typical_key))
        if missing or not values:
            worst_cell, corner_cell = "incomplete", "-"
            gaps += [f"{row.parameter}: {reason}" for reason in missing]
        else:
            key = pick_worst(values, row.sense)
            worst_cell = _cell(values[key])
            corner_cell = key[0]
            if row.vdd is None and row.group == "supply":
                corner_cell += f", {key[1]:.1f} V"
        lines.append(f"| {row.parameter} | {row.unit} | {typical} | {worst_cell} | {corner_cell} | "
                     f"{NETLISTS[row.group]} |")

    if samples_dir is not None:
        try:
            values, failed = offset_samples(samples_dir)
            count = f"{values.size} of {values.size + len(failed)} samples"
            lines.append(f"| Offset sigma at VDD/2, {count} | mV | {_cell(np.std(values, ddof=1))} | "
                         "tt only | - | extracted |")
            lines.append(f"| Offset mean at VDD/2, {count} | mV | {_cell(np.mean(values))} | "
                         "tt only | - | extracted |")
            for number, reason in failed:
                print(f"measure.datasheet table: offset sample {number} left out: {reason}", file=sys.stderr)
        except MeasureError as error:
            lines.append("| Offset sigma at VDD/2 | mV | no value | - | - | extracted |")
            gaps.append(f"offset samples: {error}")
    return lines, gaps


def _cell(value):
    if value is None:
        return "no value"
    return f"{value:.4g}"


# ---------------------------------------------------------------- helpers

def _folder(rundir):
    rundir = Path(rundir)
    if not rundir.is_dir():
        raise MeasureError(f"{rundir}: run folder not found")
    return rundir


class _about:
    """Prefix a MeasureError with the file it concerns."""

    def __init__(self, path):
        self.path = path

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is MeasureError:
            raise MeasureError(f"{self.path}: {error}") from None
        return False


def _numbered(rundir, pattern, stem):
    steps = {}
    for path in rundir.iterdir():
        match = pattern.fullmatch(path.name)
        if match:
            steps[int(match.group(1))] = path
    if not steps:
        raise MeasureError(f"{rundir}: no {stem}_N.raw files")
    missing = sorted(set(range(max(steps) + 1)) - set(steps))
    if missing:
        raise MeasureError(f"{rundir}: {stem}_{missing[0]}.raw is missing from the steps")
    return [steps[number] for number in sorted(steps)]


def _check_vector(name, vector, size):
    vector = np.asarray(vector)
    if vector.shape != (size,):
        raise MeasureError(f"{name} has {vector.size} points, expected {size}")
    if not np.all(np.isfinite(vector)):
        raise MeasureError(f"{name} holds NaN or infinite values")


def _constant(vector, name):
    vector = np.real(np.asarray(vector))
    if vector.size == 0 or not np.all(np.isfinite(vector)):
        raise MeasureError(f"{name} is empty or not finite")
    if np.ptp(vector) > 1e-12 * max(abs(vector[0]), 1e-30):
        raise MeasureError(f"{name} is not constant over the run")
    return float(vector[0])


def _check_axis(freq):
    if freq.size < 2 or not np.all(np.isfinite(freq)):
        raise MeasureError("frequency has fewer than two finite points")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not positive and strictly increasing")


def _response(freq, h):
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    _check_vector("H", h, freq.size)
    _check_axis(freq)
    if np.any(h == 0):
        raise MeasureError("H is zero at some frequency")
    return freq, h


def _interpolate_log(freq, values, target):
    values = np.asarray(values, dtype=float)
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target:.4g} Hz lies outside the sweep ({freq[0]:.4g}..{freq[-1]:.4g} Hz)")
    if np.any(values <= 0):
        raise MeasureError("a density or ratio is zero or negative")
    return float(np.exp(np.interp(np.log(target), np.log(freq), np.log(values))))


def _decibels_at(freq, ratio, target):
    return 20 * math.log10(_interpolate_log(freq, ratio, target))


def _waveform(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.ndim != 1:
        raise MeasureError(f"time has {t.size} points and the signal {y.size}")
    if t.size < 2:
        raise MeasureError("fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("NaN or infinite values in the waveform")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not increasing")
    return t, y


def _first_crossing(t, y, start, end, level, direction):
    beyond = np.nonzero(direction * (y[start + 1:end + 1] - level) >= 0)[0]
    if beyond.size == 0:
        raise MeasureError(f"OUT never reaches {level:.4g} V between {t[start]:.6g} and {t[end]:.6g} s")
    k = start + 1 + beyond[0]
    return float(t[k - 1] + (level - y[k - 1]) / (y[k] - y[k - 1]) * (t[k] - t[k - 1]))


# ---------------------------------------------------------------- command line

OWN_BENCHES = {"margin": margin, "swing": swing, "slew": slew, "rejection": rejection, "enable": enable,
               "load_margin": load_margin, "load_step": load_step, "buffer_margin": buffer_margin}
SUMMARIES   = {"table": None, "loads": load_table, "buffers": buffer_table}


def _parser():
    parser = CommandParser(prog="measure.datasheet", description="Print the datasheet figures of a run.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")
    for command in OWN_BENCHES:
        commands.add_parser(command).add_argument("rundir")

    noise_parser = commands.add_parser("noise")
    noise_parser.add_argument("rundir")
    noise_parser.add_argument("--temp", type=float, required=True, metavar="C")

    commands.add_parser("offsets").add_argument("benchdir")

    fpbw_parser = commands.add_parser("fpbw")
    fpbw_parser.add_argument("slew_dir")
    fpbw_parser.add_argument("swing_dir")

    for command in SUMMARIES:
        table_parser = commands.add_parser(command)
        table_parser.add_argument("root")
        table_parser.add_argument("--config", default="benches/datasheet.toml")
        table_parser.add_argument("--out", required=True)
        if command == "table":
            table_parser.add_argument("--samples", metavar="BENCHDIR")
    return parser


def _figures(args):
    if args.command == "noise":
        return noise(args.rundir, args.temp)
    if args.command == "offsets":
        return offsets(args.benchdir)
    if args.command == "fpbw":
        return fpbw(args.slew_dir, args.swing_dir)
    return OWN_BENCHES[args.command](args.rundir)


def _write_table(args):
    if args.command == "table":
        lines, gaps = table(args.root, corners(args.config), args.samples)
    else:
        lines, gaps = SUMMARIES[args.command](args.root, corners(args.config)), []
    out = Path(args.out)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise MeasureError(f"{out}: cannot write ({error.strerror})") from error
    for gap in gaps:
        print(f"measure.datasheet table: {gap}", file=sys.stderr)
    if gaps:
        raise MeasureError(f"{len(gaps)} figures have no value at every corner, see {out}")


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        with np.errstate(all="ignore"):
            if args.command in SUMMARIES:
                _write_table(args)
                return 0
            lines = [format_figure(name, value) for name, value in _figures(args)]
    except MeasureError as error:
        print(f"measure.datasheet {args.command}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"measure.datasheet {args.command}: internal error, {type(error).__name__}: {error}",
              file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
