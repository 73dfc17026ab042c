# ============================================================================
# model.py  model parameters from block runs, and model agreement
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import benches
from .errors import MeasureError
from .figures import format_figure, settle_time
from .raw import read_raw

ROOT   = Path(__file__).resolve().parent.parent
DECKS  = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "sibrail.va"

SPICEINIT = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
]

BOOST     = 3.0         # boost mirror ratio, as drawn
R_LOAD    = 50e3        # rated load
C_LOAD    = 10e-12
I_BIAS    = 2e-6        # bench IBIAS
RUN_LIMIT = 1800        # s, one ngspice run

BIAS_BAND = 0.01        # of the bias swing, settled
SENSE_FIT = (0.1, 0.9)  # share range for a sense pair's fade fit
PAIR_FIT  = (0.02, 0.5) # share range for a main pair's fade, its cut-off alone
LAW_FIT   = 0.25        # least tail fraction for the gm law fit


# ---------------------------------------------------------------- input stage equations
# The same equations as model/sibrail.va, for fitting and for tests

def logistic(x, width):
    return 0.5 * (1.0 + np.tanh(x / width))


def fades(vcm, vdd, p):
    """Share of each pair that survives: (NMOS, PMOS, NMOS sense, PMOS sense).

    A sense pair carries a quarter of It by design, so its share is 1 at
    VDD/2, and drifts across mid-range because its tail's drain moves with
    the common mode.
    """
    return (logistic(vcm - p["on_n"], p["width_n"]),
            logistic(vdd - vcm - p["on_p"], p["width_p"]),
            logistic(vcm - p["sense_n"], p["sense_width_n"])
            * (1 + p["sense_slope_n"] * (vcm - 0.5 * vdd)),
            logistic(vdd - vcm - p["sense_p"], p["sense_width_p"])
            * (1 + p["sense_slope_p"] * (0.5 * vdd - vcm)))


def input_stage(vcm, vdd, p, boost=BOOST):
    """Tail currents and pair gm across common mode: (i_tp, i_tn, gm_p, gm_n)."""
    on_nmos, on_pmos, sense_nmos, sense_pmos = fades(np.asarray(vcm, dtype=float), vdd, p)
    i_tp = p["tail_p"] * on_pmos * (1.0 + boost * (1.0 - sense_nmos))
    i_tn = p["tail_n"] * on_nmos * (1.0 + boost * (1.0 - sense_pmos))
    gm_p = p["gm_p"] * (np.clip(i_tp, 0, None) / p["tail_p"] + 1e-12) ** p["law_p"]
    gm_n = p["gm_n"] * (np.clip(i_tn, 0, None) / p["tail_n"] + 1e-12) ** p["law_n"]
    return i_tp, i_tn, gm_p, gm_n


# ---------------------------------------------------------------- fits

def fit_fade(distance, fraction, window=SENSE_FIT):
    """Centre and width of a logistic fade from the surviving share."""
    distance = np.asarray(distance, dtype=float)
    fraction = np.asarray(fraction, dtype=float)
    low, high = window
    keep = (fraction > low) & (fraction < high)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(
            f"only {np.count_nonzero(keep)} points with the share between {low:g} and {high:g}, "
            "too few to fit a fade")
    slope, offset = np.polyfit(distance[keep], np.arctanh(2.0 * fraction[keep] - 1.0), 1)
    if not slope > 0:
        raise MeasureError("the fade runs the wrong way")
    return -offset / slope, 1.0 / slope


def fit_law(current, gm, reference):
    """gm at the reference tail current and its exponent: gm = g0 (I/Iref)^law."""
    current = np.asarray(current, dtype=float)
    gm = np.asarray(gm, dtype=float)
    keep = (current > LAW_FIT * reference) & (gm > 0)
    if np.count_nonzero(keep) < 3:
        raise MeasureError("too few points with current and gm to fit the pair's gm law")
    if np.ptp(np.log(current[keep])) < 0.1:
        raise MeasureError("the tail current hardly changes, so the pair's gm law cannot be fitted")
    law, offset = np.polyfit(np.log(current[keep] / reference), np.log(gm[keep]), 1)
    if not 0 < law <= 1:
        raise MeasureError(f"gm rises as tail current to the power {law:.3g}, outside 0..1")
    return float(np.exp(offset)), float(law)


def fit_sense(distance, share, middle):
    """Logistic fade of a sense pair's share, and its drift across mid-range.

    The share is held at 1 at VDD/2, the design's quarter of It, so that the
    boost ratio as drawn, and not a fitted level, sets the mid-range tails.
    The fade is fitted on the share over its own mid-range level, and the
    fade and the drift are fitted in turn, twice, each with the other
    divided out.
    """
    distance = np.asarray(distance, dtype=float)
    share = np.asarray(share, dtype=float)
    plateau = np.median(share[distance > 0.75 * middle])
    if not plateau > 0:
        raise MeasureError("the sense pair gives no boost share at mid-range")
    slope, level = 0.0, plateau
    for _ in range(2):
        centre, width = fit_fade(distance, share / (level * (1 + slope * (distance - middle))))
        flat = distance > centre + 2 * width
        if np.count_nonzero(flat) < 2:
            raise MeasureError("too few mid-range points to fit the sense pair's drift")
        drift = share[flat] / logistic(distance[flat] - centre, width)
        slope, level = np.polyfit(distance[flat] - middle, drift, 1)
        slope /= level
    return centre, width, slope


def _holding(current, middle, direction):
    """Steps on the tail's own side of VDD/2, and past it while the tail
    keeps 95 % of its current at VDD/2 (direction +1 runs toward VDD)."""
    keep = np.zeros(current.size, dtype=bool)
    if direction > 0:
        keep[:middle + 1] = True
        k = middle + 1
        while k < current.size and current[k] >= 0.95 * current[middle]:
            keep[k] = True
            k += 1
    else:
        keep[middle:] = True
        k = middle - 1
        while k >= 0 and current[k] >= 0.95 * current[middle]:
            keep[k] = True
            k -= 1
    return keep


def fit_input(vcm, vdd, i_tp, i_tn, gm_p, gm_n, boost=BOOST):
    """Input stage parameters from its currents and gm across common mode.

    Each tail is taken at the rail where it works alone and fully boosted,
    so the boost ratio as drawn sets its mid-range value.
    """
    vcm = np.asarray(vcm, dtype=float)
    order = np.argsort(vcm)
    vcm, i_tp, i_tn, gm_p, gm_n = (np.asarray(a, dtype=float)[order]
                                   for a in (vcm, i_tp, i_tn, gm_p, gm_n))
    if np.any(i_tp < -1e-9) or np.any(i_tn < -1e-9):
        raise MeasureError("a tail current is negative: the pair currents are read with the wrong sign")
    tail_p, tail_n = i_tp[0] / (1 + boost), i_tn[-1] / (1 + boost)
    if not (tail_p > 0 and tail_n > 0):
        raise MeasureError("a pair carries no current at its own rail")
    low, high = vcm < 0.5 * vdd, vcm > 0.5 * vdd
    p = {"tail_p": tail_p, "tail_n": tail_n}

    # gm law of each pair over It..4 It, on the side where it does not fade
    p["gm_p"], p["law_p"] = fit_law(i_tp[low], gm_p[low], tail_p)
    p["gm_n"], p["law_n"] = fit_law(i_tn[high], gm_n[high], tail_n)

    # sense pairs, from the boost they give the other tail wherever that
    # tail does not fade itself: its own half, and on into the other half
    # while it holds 95 % of its current at VDD/2
    middle = np.argmin(np.abs(vcm - 0.5 * vdd))
    held_p = _holding(i_tp, middle, +1)
    held_n = _holding(i_tn, middle, -1)
    p["sense_n"], p["sense_width_n"], p["sense_slope_n"] = fit_sense(
        vcm[held_p], 1 - (i_tp[held_p] / tail_p - 1) / boost, 0.5 * vdd)
    p["sense_p"], p["sense_width_p"], p["sense_slope_p"] = fit_sense(
        vdd - vcm[held_n], 1 - (i_tn[held_n] / tail_n - 1) / boost, 0.5 * vdd)

    # main pairs, from their gm against that of their boosted tail
    p.update(on_n=0.0, width_n=1.0, on_p=0.0, width_p=1.0)
    _, _, sense_nmos, sense_pmos = fades(vcm, vdd, p)
    boosted_p = 1 + boost * (1 - sense_nmos)
    boosted_n = 1 + boost * (1 - sense_pmos)
    share_p = (np.clip(gm_p, 0, None) / p["gm_p"]) ** (1 / p["law_p"]) / boosted_p
    share_n = (np.clip(gm_n, 0, None) / p["gm_n"]) ** (1 / p["law_n"]) / boosted_n
    p["on_n"], p["width_n"] = fit_fade(vcm[low], share_n[low], PAIR_FIT)
    p["on_p"], p["width_p"] = fit_fade(vdd - vcm[high], share_p[high], PAIR_FIT)
    return p


def fit_offset(vcm, vdd, vos, p):
    """Systematic offset: mid-range value and its change as each pair fades."""
    on_nmos, on_pmos, _, _ = fades(np.asarray(vcm, dtype=float), vdd, p)
    basis = np.column_stack([np.ones_like(on_nmos), 1.0 - on_nmos, 1.0 - on_pmos])
    (mid, low, high), *_ = np.linalg.lstsq(basis, np.asarray(vos, dtype=float), rcond=None)
    return {"vos_mid": mid, "vos_low": low, "vos_high": high}


def fit_poles(freq, gm):
    """Mirror pole, fold pole and right-half-plane zero of the gm into OUT1.

    Half the signal reaches OUT1 directly and half through the bottom mirror,
    and the gate-drain capacitances feed a little forward, so the response is
    (1/2 + 1/2 / (1 + jf/fm)) (1 - jf/fz) / (1 + jf/ff). The fit is a grid
    search from 100 kHz to 50 MHz, the band that sets bandwidth and margin.
    """
    freq = np.asarray(freq, dtype=float)
    gm = np.asarray(gm, dtype=complex)
    if freq.size < 10 or freq[0] > 1e4:
        raise MeasureError("the gm sweep must start at 10 kHz or lower, with ten points or more")
    h = gm / gm[0]
    keep = (freq >= 1e5) & (freq <= 50e6)
    s = 1j * freq[keep]
    h = h[keep]
    mirror = np.logspace(6, 8.5, 76)
    fold = np.logspace(6.5, 9.5, 91)
    zero = np.logspace(7, 10, 91)
    best = (np.inf, 0, 0, 0)
    lag = 1 / (1 + s[None, :] / fold[:, None])
    lead = 1 - s[None, :] / zero[:, None]
    for fm in mirror:
        split = 0.5 + 0.5 / (1 + s / fm)
        model = split[None, None, :] * lag[:, None, :] * lead[None, :, :]
        cost = np.sum(np.abs(model - h) ** 2, axis=2)
        j, k = np.unravel_index(np.argmin(cost), cost.shape)
        if cost[j, k] < best[0]:
            best = (cost[j, k], fm, fold[j], zero[k])
    _, fm, ff, fz = best
    return float(fm), float(ff), float(fz)


def rest_level(v_out1, i_out):
    """OUT1 level where the driver balances the sink, and the slope there."""
    v_out1 = np.asarray(v_out1, dtype=float)
    i_out = np.asarray(i_out, dtype=float)
    sign = np.sign(i_out)
    crossings = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if crossings.size != 1:
        raise MeasureError(f"the output current crosses zero {crossings.size} times over the OUT1 sweep")
    k = crossings[0]
    v_rest = v_out1[k] - i_out[k] * (v_out1[k + 1] - v_out1[k]) / (i_out[k + 1] - i_out[k])
    slope = np.gradient(i_out, v_out1)
    return float(v_rest), float(abs(np.interp(v_rest, v_out1, slope)))


def ugb_error_pct(model_ugb, transistor_ugb):
    """Largest |model - transistors| / transistors over the steps, in %."""
    model_ugb = np.asarray(model_ugb, dtype=float)
    transistor_ugb = np.asarray(transistor_ugb, dtype=float)
    if model_ugb.shape != transistor_ugb.shape or model_ugb.size == 0:
        raise MeasureError(
            f"{model_ugb.size} model steps against {transistor_ugb.size} transistor steps")
    if not np.all(transistor_ugb > 0) or not np.all(np.isfinite(model_ugb)):
        raise MeasureError("a bandwidth is missing or not positive")
    return float(100 * np.max(np.abs(model_ugb - transistor_ugb) / transistor_ugb))


# ---------------------------------------------------------------- top-level wiring

WIRED = {               # nets between the blocks, and the blocks that own them
    "OUT1": ("sibrail_fold", "sibrail_output"),
    "TOP1": ("sibrail_input", "sibrail_fold"),
    "TOP2": ("sibrail_input", "sibrail_fold"),
    "BOT1": ("sibrail_input", "sibrail_fold"),
    "BOT2": ("sibrail_input", "sibrail_fold"),
}


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    """A SPICE value, with its scale suffix and any unit letters after it."""
    text = word.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        head, _, tail = text.partition(suffix)
        if tail.isalpha() or tail == "":
            if head and head != text:
                try:
                    return float(head) * SUFFIXES[suffix]
                except ValueError:
                    pass
    return float(text)


def net_capacitance(text):
    """{subcircuit: {net: total capacitance of the C lines on it}}, net names upper-case."""
    totals, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            totals[current] = {}
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("c") and current is not None:
            if len(words) < 4:
                raise MeasureError(f"netlist line {number}: capacitor without a value: {line.strip()}")
            try:
                value = spice_number(words[3])
            except ValueError as error:
                raise MeasureError(f"netlist line {number}: unreadable capacitance: {line.strip()}") from error
            for net in {words[1].upper(), words[2].upper()}:
                totals[current][net] = totals[current].get(net, 0.0) + value
    return totals


def wire_capacitance(text, top="sibrail"):
    """Capacitance of each net between the blocks that the top cell adds."""
    totals = net_capacitance(text)
    if top not in totals:
        raise MeasureError(f"the netlist holds no subcircuit {top}")
    wires = {}
    for net, owners in WIRED.items():
        missing = [owner for owner in owners if owner not in totals]
        if missing:
            raise MeasureError(f"the netlist holds no subcircuit {missing[0]}")
        inside = sum(totals[owner].get(net, 0.0) for owner in owners)
        wires[net] = max(totals[top].get(net, 0.0) - inside, 0.0)
    return wires


# ---------------------------------------------------------------- block runs

def _deck(name, folder, includes, params):
    text = (DECKS / f"{name}.sp").read_text().splitlines()
    lines = [text[0]]
    lines += [f".include {path}" for path in includes]
    lines += [f".param {key}={value:.9g}" for key, value in params.items()]
    lines += text[1:]
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")


def _ngspice(folder, deck):
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_LIMIT)
    except FileNotFoundError as error:
        raise MeasureError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"{folder / deck}: ngspice ran past {RUN_LIMIT} s") from error
    log = result.stdout + result.stderr
    (folder / (Path(deck).stem + ".log")).write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "singular matrix" in line.lower()
           or "timestep too small" in line.lower()]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit status {result.returncode}"
        raise MeasureError(f"{folder / deck}: ngspice failed ({detail})")


def run_block(name, folder, includes, params):
    folder.mkdir(parents=True, exist_ok=True)
    _deck(name, folder, includes, params)
    _ngspice(folder, f"{name}.sp")
    return folder


def output_fit(folder, vdd):
    raw = read_raw(folder / "output_transfer.raw", ["v(out1)", "i(vout)", "i(vddo)"], "dc")
    v_rest, gm_out = rest_level(raw["v(out1)"].real, raw["i(vout)"].real)
    i_sink = -float(np.interp(v_rest, raw["v(out1)"].real, raw["i(vddo)"].real))
    if not i_sink > 0:
        raise MeasureError("the output stage draws no current at its rest level")
    return {"vsg_out": vdd - v_rest, "gm_out": gm_out, "i_sink": i_sink}, v_rest


def fit_branch(f, branch, band=(1e3, 3e7)):
    """Cc and Rz in series from OUT1 to OUT, from the branch's transadmittance.

    The driver's current reaches OUT through the output switch, whose
    resistance and the capacitance of the drain node D delay it by about
    0.1 ns. That adds a term j w gm tau to the transadmittance, which looks
    like 0.1 pF beside Cc at every frequency and is fitted apart here, since
    a pole near 1 GHz plays no part in the loop.
    """
    keep = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(keep) < 10:
        raise MeasureError("too few points of the compensation branch to fit")
    w, y = 2 * np.pi * f[keep], branch[keep]

    def solve(extra):
        z = 1 / (y - 1j * w * extra)
        rz = float(np.median(z.real))
        cc = float(np.median(-1 / (w * z.imag)))
        model = 1j * w * cc / (1 + 1j * w * rz * cc) + 1j * w * extra
        return float(np.max(np.abs(model - y) / np.abs(y))), cc, rz

    # golden-section search on the extra term, Cc and Rz solved at each step
    low, high = 0.0, 0.5 * float(np.median(y.imag[:5] / w[:5]))
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        a, b = high - ratio * (high - low), low + ratio * (high - low)
        if solve(a)[0] < solve(b)[0]:
            high = b
        else:
            low = a
    error, cc, rz = solve(0.5 * (low + high))
    if error > 0.05:
        raise MeasureError(f"the compensation branch fits Cc in series with Rz only to {error:.1%}")
    if not (cc > 0 and rz > 0):
        raise MeasureError(f"the compensation branch gives Cc {cc:.4g} F and Rz {rz:.4g} Ohm, not positive")
    return cc, rz


def network_fit(folder, vdd, p):
    raw = read_raw(folder / "output_conductance.raw", ["v(out)", "i(vout)"], "dc")
    g_total = -np.polyfit(raw["v(out)"].real, raw["i(vout)"].real, 1)[0]
    g_out = max(g_total - 1 / R_LOAD, 0.0)

    # compensation branch: the current into OUT from an AC drive at OUT1
    drive = read_raw(folder / "output_ac_out1.raw", ["frequency", "i(vo1)", "i(vout)"], "ac")
    f = drive["frequency"].real
    w = 2 * np.pi * f
    y21 = drive["i(vout)"]
    branch = y21 - y21[0].real
    cc, rz = fit_branch(f, branch)
    c1_out = float(np.median((-drive["i(vo1)"]).imag[f <= 1e5] / w[f <= 1e5])) - cc

    held = read_raw(folder / "output_ac_out.raw", ["frequency", "i(vo1)", "i(vout)"], "ac")
    y22 = -held["i(vout)"]
    c2 = float(np.median(y22.imag[f <= 1e5] / w[f <= 1e5])) - C_LOAD - cc

    # swing into the rated load, solved for the saturation voltages of the model
    high = read_raw(folder / "output_high.raw", ["v(out)", "i(vddo)"], "op")["v(out)"][0].real
    low = read_raw(folder / "output_low.raw", ["v(out)", "i(vddo)"], "op")["v(out)"][0].real
    lam = g_out / (2 * p["i_sink"])
    load_low = (0.5 * vdd - low) / R_LOAD
    sat_n = low / np.arctanh(min(load_low / (p["i_sink"] * (1 + lam * (low - 0.5 * vdd))), 0.999))
    over_rest = 2 * p["i_sink"] / p["gm_out"]
    over = 0.02 * np.log1p(np.exp((vdd - p["vsg_out"] + over_rest) / 0.02))
    full = p["i_sink"] * (over / over_rest) ** 2 * (1 + lam * (vdd - high - 0.5 * vdd))
    needed = (p["i_sink"] * np.tanh(high / sat_n) * (1 + lam * (high - 0.5 * vdd))
              + (high - 0.5 * vdd) / R_LOAD)
    sat_p = (vdd - high) / np.arctanh(min(needed / full, 0.999)) * over_rest / over
    for name, value in (("Cc", cc), ("Rz", rz), ("sink saturation", sat_n), ("driver saturation", sat_p)):
        if not value > 0:
            raise MeasureError(f"{name} fitted as {value:.4g}, not positive")
    return {"g_out": g_out, "cc": cc, "rz": rz, "c2": max(c2, 0.0),
            "sat_p": float(sat_p), "sat_n": float(sat_n)}, c1_out, high, low


def input_fit(folder, vdd, steps):
    vcm, i_tp, i_tn, gm_p, gm_n, vos = ([] for _ in range(6))
    for k in range(steps):
        op = read_raw(folder / f"input_op_{k}.raw",
                      ["v(inp)", "i(vb1)", "i(vb2)", "i(vt1)", "i(vt2)", "i(vo1)"], "op")
        ac = read_raw(folder / f"input_gm_{k}.raw",
                      ["frequency", "v(inp)", "v(inn)", "i(vb1)", "i(vb2)", "i(vt1)", "i(vt2)", "i(vo1)"],
                      "ac")
        vd = (ac["v(inp)"] - ac["v(inn)"])[0]
        if vd == 0:
            raise MeasureError(f"{folder}/input_gm_{k}.raw: no differential drive")
        vcm.append(op["v(inp)"][0].real)
        i_tp.append(op["i(vb1)"][0].real + op["i(vb2)"][0].real)
        i_tn.append(op["i(vt1)"][0].real + op["i(vt2)"][0].real)
        gm_p.append(((ac["i(vb1)"] - ac["i(vb2)"])[0] / vd).real)
        gm_n.append(((ac["i(vt2)"] - ac["i(vt1)"])[0] / vd).real)
        vos.append(-op["i(vo1)"][0].real / (ac["i(vo1)"][0] / vd).real)

    p = fit_input(vcm, vdd, i_tp, i_tn, gm_p, gm_n)
    p.update(fit_offset(vcm, vdd, vos, p))

    # poles at each rail and at VDD/2
    for place, suffix in (("low", "_low"), ("mid", ""), ("high", "_high")):
        poles = read_raw(folder / f"input_poles_{place}.raw",
                         ["frequency", "v(inp)", "v(inn)", "i(vo1)"], "ac")
        gm = poles["i(vo1)"] / (poles["v(inp)"] - poles["v(inn)"])
        (p[f"f_mirror{suffix}"], p[f"f_fold{suffix}"],
         p[f"f_zero{suffix}"]) = fit_poles(poles["frequency"].real, gm)

    # OUT1 resistance and capacitance at VDD/2
    out1 = read_raw(folder / "input_out1.raw", ["frequency", "i(vo1)"], "ac")
    f = out1["frequency"].real
    y = -out1["i(vo1)"]
    p["r1"] = 1 / y[0].real
    c1_fold = float(np.interp(1e6, f, y.imag / (2 * np.pi * f)))
    if not (p["r1"] > 0 and c1_fold > 0):
        raise MeasureError("the OUT1 admittance of the fold is not that of a resistor and capacitor")
    curves = np.column_stack([vcm, i_tp, i_tn, gm_p, gm_n, vos])
    return p, c1_fold, curves


def wake_fit(folder, vdd):
    raw = read_raw(folder / "wake_tran.raw", ["time", "v(en)", "v(vbp)", "v(vbn)", "v(eni)", "i(vdd)"],
                   "tran")
    t = raw["time"].real
    en = raw["v(en)"].real
    start = t[np.argmax(en >= 0.5 * vdd)]
    if not en[-1] >= 0.5 * vdd:
        raise MeasureError("EN never rose in the wake-up run")

    settled = []
    for name in ("v(vbp)", "v(vbn)"):
        y = raw[name].real
        final = y[-1]
        swing = abs(final - y[0])
        moment = settle_time(t, y, final, BIAS_BAND * swing)
        if moment is None or swing == 0:
            raise MeasureError(f"{name} did not settle in the wake-up run")
        settled.append(moment)
    tau_wake = (max(settled) - start) / np.log(1 / BIAS_BAND)

    # the release state reaches half at the moment ENI does
    eni = raw["v(eni)"].real
    after = (t > start) & (eni >= 0.5 * vdd)
    if not after.any():
        raise MeasureError("ENI never rose in the wake-up run")
    release = t[np.argmax(after)] - start

    supply = -raw["i(vdd)"].real
    idd = float(np.mean(supply[t >= t[-1] - 1e-6]))

    enable = read_raw(folder / "wake_enable.raw", ["v(en)", "v(vbn)"], "dc")
    v_en, vbn = enable["v(en)"].real, enable["v(vbn)"].real
    share = (vbn - vbn[0]) / (vbn[-1] - vbn[0])
    edges = [np.interp(level, share, v_en) for level in (0.1, 0.5, 0.9)]
    if np.any(np.diff(share) < -0.05):
        raise MeasureError("VBN does not rise monotonically with EN")

    ibias = read_raw(folder / "wake_ibias.raw", ["i(i-sweep)", "v(ibias)"], "dc")
    slope, threshold = np.polyfit(ibias["i(i-sweep)"].real, ibias["v(ibias)"].real, 1)
    return {
        "tau_wake": tau_wake, "tau_ready": release / np.log(2), "idd": idd,
        "en_level": edges[1] / vdd, "en_width": (edges[2] - edges[0]) / (2 * np.arctanh(0.8)),
        "v_ibias": threshold + slope * I_BIAS, "vt_ibias": threshold,
    }, release


def off_fit(folder):
    raw = read_raw(folder / "off_op.raw", ["v(out)", "i(vdd)"], "op")
    return max(-float(raw["i(vdd)"][0].real), 0.0)


# ---------------------------------------------------------------- model against transistors

def _ac_deck(folder, includes, osdi=None):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "benches" / "fixture.spice", folder / "fixture.spice")
    text = (ROOT / "benches" / "ac.sp").read_text().splitlines()
    lines = [text[0]] + [f".include {path}" for path in includes]
    for line in text[1:]:
        lines.append(line)
        if osdi and line.strip() == ".control":
            lines.append(f"pre_osdi {osdi}")
    (folder / "ac.sp").write_text("\n".join(lines) + "\n")
    _ngspice(folder, "ac.sp")
    figures = dict(benches.ac(folder))
    points = np.loadtxt(folder / "ac_points.csv", delimiter=",", skiprows=1, ndmin=2)
    return figures, points


def card(p):
    body = "\n".join(f"+ {name:<13} = {value:.6g}" for name, value in p.items())
    return f".model sibrail_fit sibrail\n{body}\n"


WRAPPER = """* SIBRAIL model as the amplifier's subcircuit, parameters fitted by measure/model.py
.subckt sibrail INP INN OUT EN IBIAS VDD VSS
N1 INP INN OUT EN IBIAS VDD VSS sibrail_fit
.ends sibrail
"""


def run(folder, header, netlist, vdd):
    folder = Path(folder)
    osdi = folder / "sibrail.osdi"
    try:
        result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)],
                                capture_output=True, text=True, timeout=300)
    except FileNotFoundError as error:
        raise MeasureError("openvaf is not on PATH") from error
    if result.returncode != 0 or not osdi.is_file():
        raise MeasureError(f"openvaf failed on {SOURCE}:\n{result.stdout}{result.stderr}")

    cells = [header, netlist]
    steps = 101
    wires = wire_capacitance(Path(netlist).read_text())

    # output stage first: its rest level holds OUT1 in the other block runs
    rest, v_rest = output_fit(run_block("rest", folder / "rest", cells, {}), vdd)
    network, c1_out, high, low = network_fit(
        run_block("output", folder / "output", cells, {"vop": v_rest}), vdd, rest)
    first, c1_fold, curves = input_fit(
        run_block("input", folder / "input", cells,
                  {"vop": v_rest, **{f"wire_{net.lower()}": wires[net] for net in WIRED if net != "OUT1"}}),
        vdd, steps)
    wake, release = wake_fit(run_block("wake", folder / "wake", cells, {"vop": v_rest}), vdd)
    wake["ipd"] = off_fit(run_block("off", folder / "off", cells, {}))

    p = {**first, "boost": BOOST, "c1": c1_out + c1_fold + wires["OUT1"], **rest, **network, **wake, "ibias": I_BIAS}
    (folder / "sibrail_fit.spice").write_text(card(p))
    np.savetxt(folder / "input_curves.csv", curves, delimiter=",", fmt="%.9g",
               header="vcm_v,i_tp_a,i_tn_a,gm_p_s,gm_n_s,vos_v", comments="")

    wrapper = folder / "sibrail_model.spice"
    wrapper.write_text(WRAPPER + card(p))
    modelled, model_points = _ac_deck(folder / "model_ac", [header, wrapper], osdi)
    measured, transistor_points = _ac_deck(folder / "transistor_ac", [header, netlist])
    if model_points.shape != transistor_points.shape:
        raise MeasureError("the model and the transistors ran different common-mode steps")

    return [
        ("ugb_error_pct",          ugb_error_pct(model_points[:, 1], transistor_points[:, 1])),
        ("pm_error_deg",           float(np.max(np.abs(model_points[:, 2] - transistor_points[:, 2])))),
        ("model_ugb_min_mhz",      modelled["ugb_min_mhz"]),
        ("transistor_ugb_min_mhz", measured["ugb_min_mhz"]),
        ("model_ugb_ratio",        modelled["ugb_ratio"]),
        ("model_pm_min_deg",       modelled["pm_min_deg"]),
        ("transistor_pm_min_deg",  measured["pm_min_deg"]),
        ("model_aol_min_db",       modelled["aol_min_db"]),
        ("transistor_aol_min_db",  measured["aol_min_db"]),
        ("fit_tail_p_ua",          p["tail_p"] * 1e6),
        ("fit_tail_n_ua",          p["tail_n"] * 1e6),
        ("fit_gm_p_us",            p["gm_p"] * 1e6),
        ("fit_gm_n_us",            p["gm_n"] * 1e6),
        ("fit_on_n_v",             p["on_n"]),
        ("fit_on_p_v",             p["on_p"]),
        ("fit_vos_mid_mv",         p["vos_mid"] * 1e3),
        ("fit_r1_mohm",            p["r1"] / 1e6),
        ("fit_c1_ff",              p["c1"] * 1e15),
        ("wire_out1_ff",           wires["OUT1"] * 1e15),
        ("wire_top1_ff",           wires["TOP1"] * 1e15),
        ("fit_cc_pf",              p["cc"] * 1e12),
        ("fit_rz_kohm",            p["rz"] / 1e3),
        ("fit_f_mirror_mhz",       p["f_mirror"] / 1e6),
        ("fit_gm_out_ms",          p["gm_out"] * 1e3),
        ("fit_i_sink_ua",          p["i_sink"] * 1e6),
        ("fit_voh_v",              high),
        ("fit_vol_v",              low),
        ("fit_idd_ua",             p["idd"] * 1e6),
        ("fit_tau_wake_us",        p["tau_wake"] * 1e6),
        ("fit_release_us",         release * 1e6),
    ]


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"measure.model: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        with np.errstate(all="ignore"):
            lines = [format_figure(name, value) for name, value in run(folder, header, netlist, vdd)]
    except MeasureError as error:
        print(f"measure.model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
