# ============================================================================
# curves.py  datasheet curves drawn from the characterisation runs
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from .datasheet import LOAD_LIMITS, corners, load_limit, load_runs, offset_samples, rejection_spectra
from .errors import MeasureError
from .raw import read_raw

SIZE   = (6, 4)     # inches, at 100 dpi
DPI    = 100
BEFORE = 0.2e-6     # s of a step shown ahead of the input edge
AFTER  = 1.0e-6     # s shown after it


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8})
    return pyplot


def _save(figure, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    _pyplot().close(figure)


# ---------------------------------------------------------------- open loop

def open_loop(output, label, raw_path):
    """Gain and phase of OUT / (INP - INN), one ac step."""
    raw = read_raw(raw_path, ["frequency", "v(out)", "v(inp)", "v(inn)", "vcm"], "ac")
    freq = raw["frequency"].real
    response = raw["v(out)"] / (raw["v(inp)"] - raw["v(inn)"])
    gain = 20 * np.log10(np.abs(response))
    phase = np.degrees(np.unwrap(np.angle(response)))

    pyplot = _pyplot()
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=SIZE)
    upper.semilogx(freq, gain)
    upper.axhline(0, color="grey", linestyle=":")
    upper.set_ylabel("gain (dB)")
    upper.set_title(f"Open-loop response, VCM = {raw['vcm'][0].real:.3g} V ({label})")
    lower.semilogx(freq, phase)
    lower.axhline(-180, color="grey", linestyle=":")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3, which="both")
    _save(figure, output)


# ---------------------------------------------------------------- offset

def offset_histogram(output, label, benchdir, systematic_dir=None):
    """Mid common-mode offset of every mismatch sample."""
    values, failed = offset_samples(benchdir)
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.hist(values, bins=30, color="#4c72b0", alpha=0.85)
    if systematic_dir is not None:
        raw = read_raw(Path(systematic_dir) / "op_mid.raw", ["v(inp)", "v(inn)"], "op")
        systematic = (raw["v(inp)"][0] - raw["v(inn)"][0]) * 1e3
        axes.axvline(systematic, color="black", linestyle="--", label=f"no mismatch, {systematic:.3g} mV")
        axes.legend()
    count = f"{values.size} samples" + (f", {len(failed)} failed" if failed else "")
    axes.set_title(f"Input offset at VCM = VDD/2, {count} ({label})\n"
                   f"mean {np.mean(values):.3g} mV, sigma {np.std(values, ddof=1):.3g} mV")
    axes.set_xlabel("offset (mV)")
    axes.set_ylabel("samples")
    axes.grid(alpha=0.3)
    _save(figure, output)


# ---------------------------------------------------------------- wake-up

def wakeup(output, label, rundir, end=8e-6):
    """EN, OUT and the supply current from EN low to settled."""
    raw = read_raw(Path(rundir) / "wakeup_tran.raw", ["time", "v(out)", "v(en)", "i(vdd)"], "tran")
    keep = raw["time"] <= end
    if keep.sum() < 2:
        raise MeasureError(f"{rundir}: the run holds no points before {end * 1e6:g} us")
    time = raw["time"][keep] * 1e6

    pyplot = _pyplot()
    figure, panels = pyplot.subplots(3, 1, sharex=True, figsize=SIZE)
    signals = [
        (raw["v(en)"], 1, "EN (V)"),
        (raw["v(out)"], 1, "OUT (V)"),
        (-raw["i(vdd)"], 1e6, "IDD (uA)"),
    ]
    for axes, (signal, scale, name) in zip(panels, signals):
        axes.plot(time, signal[keep] * scale)
        axes.set_ylabel(name)
        axes.grid(alpha=0.3)
    panels[0].set_title(f"Wake-up of the unity-gain buffer at VDD/2 ({label})")
    panels[-1].set_xlabel("time (us)")
    _save(figure, output)


# ---------------------------------------------------------------- large-signal step

def step(output, label, rundir):
    """Input and output around the rising and the falling input edge."""
    raw = read_raw(Path(rundir) / "slew_tran.raw", ["time", "v(out)", "v(inp)"], "tran")
    time, out, inp = raw["time"], raw["v(out)"], raw["v(inp)"]
    above = inp >= 0.5 * (inp.min() + inp.max())
    edges = np.nonzero(above[1:] != above[:-1])[0] + 1
    rising = [k for k in edges if above[k]]
    falling = [k for k in edges if not above[k]]
    if not rising or not falling:
        raise MeasureError(f"{rundir}: the input has no rising and falling edge")

    pyplot = _pyplot()
    figure, panels = pyplot.subplots(1, 2, sharey=True, figsize=SIZE)
    for axes, k, name in ((panels[0], rising[0], "rising"), (panels[1], falling[0], "falling")):
        keep = (time >= time[k] - BEFORE) & (time <= time[k] + AFTER)
        shown = (time[keep] - time[k]) * 1e6
        axes.plot(shown, inp[keep], color="grey", label="INP")
        axes.plot(shown, out[keep], label="OUT")
        axes.set_title(f"{name} step")
        axes.set_xlabel("time from input edge (us)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("voltage (V)")
    panels[0].legend()
    figure.suptitle(f"Unity-gain buffer, 10 pF || 50 kOhm, step through 1 kOhm ({label})")
    _save(figure, output)


# ---------------------------------------------------------------- capacitive load

def load(output, label, root, config="benches/datasheet.toml"):
    """Phase margin and buffer overshoot against load capacitance, every corner."""
    corner_table = corners(config)
    curves = load_runs(root, corner_table)
    pyplot = _pyplot()
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner in (name for name in corner_table if name in curves):
        points = curves[corner]
        loads = np.array([point[0] for point in points])
        margins = [point[1]["pm_deg"] for point in points]
        overshoots = [max(point[2]["overshoot_rise_pct"], point[2]["overshoot_fall_pct"]) for point in points]
        name = f"{corner}, {corner_table[corner][0]:g} V"
        line, = upper.semilogx(loads * 1e12, margins, marker="o", label=name)
        lower.semilogx(loads * 1e12, overshoots, marker="o", color=line.get_color(), label=name)
        for degrees in LOAD_LIMITS:
            limit = load_limit(loads, margins, degrees)
            upper.plot([limit * 1e12], [degrees], marker="x", markersize=8, color=line.get_color())
    for degrees in LOAD_LIMITS:
        upper.axhline(degrees, color="grey", linestyle=":")
    upper.set_ylabel("phase margin (deg)")
    upper.set_title(f"Phase margin (OUT at VDD/2) and buffer overshoot against load\n({label})")
    upper.legend()
    lower.set_ylabel("overshoot, 50 mV step (%)")
    lower.set_xlabel("load capacitance in parallel with 50 kOhm to VDD/2 (pF)")
    ticks = sorted({point[0] * 1e12 for points in curves.values() for point in points})
    lower.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    lower.minorticks_off()
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    _save(figure, output)


# ---------------------------------------------------------------- rejection

def rejection(output, label, rundir, low=10.0, high=10e6):
    """PSRR of both supplies and CMRR against frequency, with the open-loop gain."""
    freq, spectra = rejection_spectra(rundir)
    # ngspice ends a decade sweep a few ulps either side of its stop
    if freq[0] > low * (1 + 1e-6) or freq[-1] < high * (1 - 1e-6):
        raise MeasureError(f"{rundir}: the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover "
                           f"{low:g} to {high:g} Hz")
    keep = (freq >= low * (1 - 1e-6)) & (freq <= high * (1 + 1e-6))
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=SIZE)
    for key, name, style in (("psrr_vdd", "PSRR+ (VDD)", "-"), ("psrr_vss", "PSRR- (VSS)", "-"),
                             ("cmrr", "CMRR", "--"), ("gain", "open-loop gain", ":")):
        axes.semilogx(freq[keep], 20 * np.log10(spectra[key][keep]), linestyle=style, label=name)
    axes.set_title(f"Supply and common-mode rejection, VCM = VDD/2\n({label})")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dB")
    axes.grid(alpha=0.3, which="both")
    axes.legend()
    _save(figure, output)


# ---------------------------------------------------------------- command line

CURVES = {
    "open_loop":        (open_loop, 1, 1),
    "offset_histogram": (offset_histogram, 1, 2),
    "wakeup":           (wakeup, 1, 1),
    "step":             (step, 1, 1),
    "load":             (load, 1, 1),
    "rejection":        (rejection, 1, 1),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.curves")
    parser.add_argument("name", choices=sorted(CURVES))
    parser.add_argument("output")
    parser.add_argument("inputs", nargs="+")
    parser.add_argument("--label", required=True, help="corner and netlist, as shown in the title")
    args = parser.parse_args(argv)

    draw, least, most = CURVES[args.name]
    if not least <= len(args.inputs) <= most:
        parser.error(f"{args.name} takes {least} to {most} inputs")
    try:
        draw(args.output, args.label, *args.inputs)
    except MeasureError as error:
        print(f"measure.curves {args.name}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
