# ============================================================================
# figures.py  figures from sampled responses and waveforms
# ============================================================================

import math
from typing import NamedTuple

import numpy as np

from .errors import MeasureError

OUT_BAND    = 1e-3      # of |out_final|
IDD_BAND    = 0.1       # of idd_final
IDD_AWAKE   = 10e-6     # A
PROBE_TOLERANCE = 0.1   # of the probe step


class Loop(NamedTuple):
    dc_gain_db: float
    ugb_hz:     float
    pm_deg:     float


class Wake(NamedTuple):
    seconds:   float
    unsettled: str      # signals still outside their band at the end, "" if none


# ---------------------------------------------------------------- worst case

def worst(values, kind):
    """Lowest ("min") or highest ("max") of the values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick the worst from")
    if not np.all(np.isfinite(values)):
        raise MeasureError("NaN among the values to pick the worst from")
    if kind == "min":
        return float(values.min())
    if kind == "max":
        return float(values.max())
    raise ValueError(f"unknown kind {kind!r}")


# ---------------------------------------------------------------- loop gain

def loop_figures(freq, h):
    """DC gain, unity-gain frequency and phase margin of an open-loop H(f)."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    _check_same_length(freq=freq, h=h)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not positive and strictly increasing")

    magnitude = np.abs(h)
    if magnitude[0] < 1:
        raise MeasureError(f"|H| is {magnitude[0]:.4g} at the lowest frequency, below 1")
    if h[0].real <= 0:
        raise MeasureError(
            f"H is inverting at the lowest frequency (phase {np.degrees(np.angle(h[0])):.1f} deg), "
            "check the input polarity")
    if magnitude[-1] >= 1:
        raise MeasureError(
            f"|H| is still {magnitude[-1]:.4g} at the highest frequency ({freq[-1]:.4g} Hz), "
            "no unity-gain crossing")

    # downward crossings, log |H| against log f
    phase = np.degrees(np.unwrap(np.angle(h)))
    down = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    with np.errstate(divide="ignore"):
        log_magnitude = np.log(magnitude)
    log_freq = np.log(freq)
    fraction = log_magnitude[down] / (log_magnitude[down] - log_magnitude[down + 1])
    crossing_hz = np.exp(log_freq[down] + fraction * (log_freq[down + 1] - log_freq[down]))
    margin_deg = 180 + phase[down] + fraction * (phase[down + 1] - phase[down])

    return Loop(
        dc_gain_db=float(20 * np.log10(magnitude[0])),
        ugb_hz=worst(crossing_hz, "max"),
        pm_deg=worst(margin_deg, "min"),
    )


# ---------------------------------------------------------------- transients

def rise_time(t, en, after=0.0):
    """First time after `after` that EN rises through half of its maximum."""
    t, en = _waveform(t, en)
    high = en.max()
    if high <= 0:
        raise MeasureError(f"EN never rises (maximum {high:.4g} V)")
    level = 0.5 * high
    start = int(np.searchsorted(t, after))
    if start >= t.size:
        raise MeasureError(f"the run ends before {after:.6g} s")
    if en[start] >= level:
        raise MeasureError(f"EN is already high at {t[start]:.6g} s ({en[start]:.4g} V)")
    rising = np.nonzero(en[start:] >= level)[0]
    if rising.size == 0:
        raise MeasureError(f"EN never rises after {after:.6g} s")
    k = start + rising[0]
    return _cross(t[k - 1], t[k], en[k - 1], en[k], level)


def settle_time(t, y, final, band):
    """Time of the last entry of y into final +/- band, None if it ends outside."""
    t, y = _waveform(t, y)
    inside = np.abs(y - final) <= band
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    if outside.size == 0:
        return float(t[0])
    k = outside[-1]
    edge = final + band if y[k] > final else final - band
    return _cross(t[k], t[k + 1], y[k], y[k + 1], edge)


def wake_time(t, out, idd, en, out_final, idd_final, after=0.0):
    """Time from EN rising to OUT and the supply current both settling."""
    if not idd_final >= IDD_AWAKE:
        raise MeasureError(
            f"supply current with EN high is {idd_final * 1e6:.4g} uA, under "
            f"{IDD_AWAKE * 1e6:g} uA, the amplifier never woke")
    t_en = rise_time(t, en, after)
    t_out = settle_time(t, out, out_final, OUT_BAND * abs(out_final))
    t_idd = settle_time(t, idd, idd_final, IDD_BAND * idd_final)

    # A signal still outside its band when the run ends has not woken within
    # the run, so the run's length after EN is returned as a lower bound.
    unsettled = " and ".join(name for name, settled in (("OUT", t_out), ("supply current", t_idd))
                             if settled is None)
    if unsettled:
        return Wake(float(np.asarray(t, dtype=float)[-1]) - t_en, unsettled)

    settled = max(t_out, t_idd)
    if settled <= t_en:
        raise MeasureError("OUT and the supply current were settled before EN rose")
    return Wake(settled - t_en, "")


def follows(t, inp, out, probe):
    """Whether OUT follows the input step made after `probe`, as an awake buffer does."""
    t, inp = _waveform(t, inp)
    _, out = _waveform(t, out)
    if not t[0] < probe < t[-1]:
        raise MeasureError(f"the probe step at {probe:.6g} s lies outside the run")
    step_in = inp[-1] - np.interp(probe, t, inp)
    step_out = out[-1] - np.interp(probe, t, out)
    if abs(step_in) < 1e-3:
        raise MeasureError(f"the input moves {step_in * 1e3:.3g} mV after {probe:.6g} s, no probe step")
    return bool(abs(step_out / step_in - 1) <= PROBE_TOLERANCE)


def departure(t, out, en, out_final, after=0.0, start=None):
    """Largest |OUT - out_final| from EN rising (after `after`), or from `start`, to the end."""
    t_from = rise_time(t, en, after) if start is None else start
    t, out = _waveform(t, out)
    keep = t >= t_from
    if not keep.any():
        raise MeasureError(f"no samples after {t_from:.6g} s")
    return float(np.max(np.abs(out[keep] - out_final)))


def window(t, y, t1, t2):
    """Samples of y within t1..t2, with interpolated end points."""
    t, y = _waveform(t, y)
    if not t1 < t2:
        raise MeasureError(f"window {t1:.6g}..{t2:.6g} s is empty")
    # ngspice can stop an ulp short of tstop, so accept a window end a hair outside
    slack = 1e-9 * (t[-1] - t[0])
    if t1 < t[0] - slack or t2 > t[-1] + slack:
        raise MeasureError(
            f"window {t1:.6g}..{t2:.6g} s lies outside the run ({t[0]:.6g}..{t[-1]:.6g} s)")
    inner = (t > t1) & (t < t2)
    times = np.concatenate(([t1], t[inner], [t2]))
    values = np.concatenate(([np.interp(t1, t, y)], y[inner], [np.interp(t2, t, y)]))
    return times, values


def window_mean(t, y, t1, t2):
    """Time average of y over t1..t2 (trapezoidal)."""
    times, values = window(t, y, t1, t2)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t2 - t1))


def max_error(t, a, b, start=0.0):
    """Largest |a - b| at time >= start."""
    t, a = _waveform(t, a)
    t, b = _waveform(t, b)
    keep = t >= start
    if not keep.any():
        raise MeasureError(f"no samples at or after {start:.6g} s (run ends at {t[-1]:.6g} s)")
    return float(np.max(np.abs(a[keep] - b[keep])))


def format_figure(name, value):
    """One printed figure, 'name = number', refused unless finite."""
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    text = np.format_float_positional(value, precision=6, unique=False, fractional=False, trim="0")
    return f"{name} = {text}"


# ---------------------------------------------------------------- helpers

def _check_same_length(**arrays):
    lengths = {name: np.size(array) for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise MeasureError(f"vectors differ in length: {lengths}")
    if min(lengths.values()) < 2:
        raise MeasureError("fewer than two points")
    for name, array in arrays.items():
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name} holds NaN or infinite values")


def _waveform(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    _check_same_length(time=t, signal=y)
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not increasing")
    return t, y


def _cross(t0, t1, y0, y1, level):
    return float(t0 + (level - y0) / (y1 - y0) * (t1 - t0))
