# ============================================================================
# test_loop.py  open-loop gain, bandwidth and phase margin
# ============================================================================

import numpy as np
import pytest

from conftest import two_pole
from measure import MeasureError, loop_figures

FREQ = np.logspace(0, 10, 201)     # 1 Hz to 10 GHz, 20 points a decade


def single_pole(a0, fp, freq=FREQ):
    return a0 / (1 + 1j * freq / fp)


def double_pole(a0, f1, f2, freq=FREQ):
    return a0 / ((1 + 1j * freq / f1) * (1 + 1j * freq / f2))


# ---------------------------------------------------------------- known responses

def test_single_pole():
    a0, fp = 1e4, 100.0
    loop = loop_figures(FREQ, single_pole(a0, fp))

    assert loop.dc_gain_db == pytest.approx(80.0, abs=1e-3)
    assert loop.ugb_hz == pytest.approx(a0 * fp, rel=1e-3)
    assert loop.pm_deg == pytest.approx(90.0, abs=0.1)


def test_two_pole_sixty_degrees():
    # poles placed so that they take 89.5 and 30.5 deg at 10 MHz, where |H| = 1
    ugb, first, second = 10e6, np.radians(89.5), np.radians(30.5)
    a0 = 1 / (np.cos(first) * np.cos(second))
    f1, f2 = ugb / np.tan(first), ugb / np.tan(second)
    assert two_pole(a0, f1, f2) == pytest.approx((ugb, 60.0))

    loop = loop_figures(FREQ, double_pole(a0, f1, f2))
    assert loop.pm_deg == pytest.approx(60.0, abs=0.5)
    assert loop.ugb_hz == pytest.approx(ugb, rel=1e-2)
    assert loop.dc_gain_db == pytest.approx(20 * np.log10(a0), abs=1e-3)


def test_gain_error_moves_figures():
    # twice the gain doubles a single-pole bandwidth, beyond any tolerance above
    base = loop_figures(FREQ, single_pole(1e4, 100.0))
    doubled = loop_figures(FREQ, 2 * single_pole(1e4, 100.0))
    assert doubled.ugb_hz / base.ugb_hz == pytest.approx(2.0, rel=1e-3)
    assert doubled.dc_gain_db - base.dc_gain_db == pytest.approx(6.0206, abs=1e-3)


def test_several_crossings():
    # |H| falls through 1 near 10^5.22 Hz, rises again, then falls at 10^6.37 Hz.
    # The phase dips at the first crossing, so it sets the margin and the last
    # crossing sets the bandwidth.
    decades = np.log10(FREQ)
    gain_db = np.interp(decades, [0, 6, 6.3, 6.6, 10], [40, -6, 6, -20, -100])
    phase = np.interp(decades, [0, 5, 5.3, 6, 6.6, 10], [0, -100, -150, -110, -130, -200])
    h = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))

    first = 6 * 40 / 46
    last = 6.3 + 0.3 * 6 / 26
    loop = loop_figures(FREQ, h)
    assert loop.ugb_hz == pytest.approx(10 ** last, rel=1e-6)
    assert loop.pm_deg == pytest.approx(180 + np.interp(first, decades, phase), abs=1e-6)
    assert loop.pm_deg == pytest.approx(43.77, abs=0.01)


def test_phase_unwrapped_past_minus_180():
    # three poles put the phase below -180 deg before unity gain: negative margin
    a0, f1, f2, f3 = 1e4, 100.0, 1e5, 2e5
    h = a0 / ((1 + 1j * FREQ / f1) * (1 + 1j * FREQ / f2) * (1 + 1j * FREQ / f3))
    loop = loop_figures(FREQ, h)
    assert loop.pm_deg < 0
    dense = np.logspace(0, 10, 200001)
    exact = a0 / ((1 + 1j * dense / f1) * (1 + 1j * dense / f2) * (1 + 1j * dense / f3))
    k = np.argmax(np.abs(exact) < 1)
    assert loop.pm_deg == pytest.approx(180 + np.degrees(np.unwrap(np.angle(exact)))[k], abs=0.5)


# ---------------------------------------------------------------- undecided or wrong

def test_inverted_input_is_an_error():
    # inp and inn swapped negate H
    with pytest.raises(MeasureError, match="inverting"):
        loop_figures(FREQ, -single_pole(1e4, 100.0))


def test_gain_below_one_at_lowest_frequency():
    with pytest.raises(MeasureError, match="below 1"):
        loop_figures(FREQ, single_pole(0.5, 100.0))


def test_no_crossing_within_sweep():
    with pytest.raises(MeasureError, match="no unity-gain crossing"):
        loop_figures(FREQ, single_pole(1e12, 100.0))


def test_nan_in_response():
    h = single_pole(1e4, 100.0)
    h[50] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        loop_figures(FREQ, h)


def test_frequency_not_increasing():
    with pytest.raises(MeasureError, match="increasing"):
        loop_figures(FREQ[::-1], single_pole(1e4, 100.0))
