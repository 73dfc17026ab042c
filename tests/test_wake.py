# ============================================================================
# test_wake.py  wake-up time from EN to settled OUT and supply
# ============================================================================

import numpy as np
import pytest

from measure import MeasureError, departure, follows, rise_time, settle_time, wake_time

T        = np.linspace(0, 10e-6, 20001)    # 0.5 ns steps
T_EN     = 1.0005e-6                       # EN crosses half of 3.3 V here
EN       = 3.3 * np.clip((T - 1e-6) / 1e-9, 0, 1)
OUT_HIGH = 1.65
IDD_HIGH = 40e-6


def exponential(start, final, tau, t0=T_EN):
    rise = np.where(T >= t0, 1 - np.exp(-(T - t0) / tau), 0.0)
    return start + (final - start) * rise


# ---------------------------------------------------------------- settling

def test_enable_crossing():
    assert rise_time(T, EN) == pytest.approx(T_EN, rel=1e-9)


@pytest.mark.parametrize("start", [0.0, 2 * OUT_HIGH], ids=["rising", "falling"])
def test_exponential_settles_at_ln_1000_tau(start):
    tau = 100e-9
    out = exponential(start, OUT_HIGH, tau)
    settled = settle_time(T, out, OUT_HIGH, 1e-3 * OUT_HIGH)
    assert settled - T_EN == pytest.approx(np.log(1000) * tau, rel=1e-3)


@pytest.mark.parametrize("tau_idd, expected", [
    (20e-9,  np.log(1000) * 100e-9),     # supply earlier, OUT sets the figure
    (800e-9, np.log(10) * 800e-9),       # supply later, it sets the figure
], ids=["out_later", "supply_later"])
def test_later_of_out_and_supply(tau_idd, expected):
    out = exponential(0.0, OUT_HIGH, 100e-9)
    idd = exponential(0.0, IDD_HIGH, tau_idd)
    wake = wake_time(T, out, idd, EN, OUT_HIGH, IDD_HIGH)
    assert wake.unsettled == ""
    assert wake.seconds == pytest.approx(expected, rel=1e-3)


def test_output_already_at_mid_supply():
    # a disabled output parked at its final value leaves the supply to decide
    out = np.full_like(T, OUT_HIGH)
    idd = exponential(0.0, IDD_HIGH, 300e-9)
    wake = wake_time(T, out, idd, EN, OUT_HIGH, IDD_HIGH)
    assert wake.seconds == pytest.approx(np.log(10) * 300e-9, rel=1e-3)


def test_late_glitch_timed_at_final_entry():
    tau, glitch, t_glitch, tau_glitch = 100e-9, 10e-3, 6e-6, 50e-9
    out = exponential(0.0, OUT_HIGH, tau)
    out += np.where(T >= t_glitch, glitch * np.exp(-(T - t_glitch) / tau_glitch), 0.0)
    idd = exponential(0.0, IDD_HIGH, 20e-9)

    wake = wake_time(T, out, idd, EN, OUT_HIGH, IDD_HIGH)
    expected = t_glitch + tau_glitch * np.log(glitch / (1e-3 * OUT_HIGH)) - T_EN
    assert wake.seconds == pytest.approx(expected, rel=1e-3)
    assert wake.seconds > 4 * np.log(1000) * tau


# ---------------------------------------------------------------- not woken
# A run that ends outside a band gives the run's length after EN as a lower
# bound, flagged, which fails any limit shorter than the run.

def assert_lower_bound(wake, unsettled):
    assert wake.unsettled == unsettled
    assert wake.seconds == pytest.approx(T[-1] - T_EN, rel=1e-9)


def test_never_wakes_gives_no_figure():
    out = exponential(0.0, OUT_HIGH, 100e-9)
    idd = exponential(0.0, 5e-6, 100e-9)
    with pytest.raises(MeasureError, match="never woke"):
        wake_time(T, out, idd, EN, OUT_HIGH, 5e-6)


def test_output_stage_dead():
    # OUT sinks to VSS while the EN-high operating point holds it at VDD/2
    out = exponential(OUT_HIGH, 0.002, 100e-9)
    idd = exponential(0.0, IDD_HIGH, 100e-9)
    assert_lower_bound(wake_time(T, out, idd, EN, OUT_HIGH, IDD_HIGH), "OUT")


def test_output_ends_outside_band():
    out = exponential(0.0, OUT_HIGH, 100e-9) + np.where(T > 9e-6, 5e-3, 0.0)
    idd = exponential(0.0, IDD_HIGH, 100e-9)
    assert_lower_bound(wake_time(T, out, idd, EN, OUT_HIGH, IDD_HIGH), "OUT")


def test_supply_ends_outside_band():
    out = exponential(0.0, OUT_HIGH, 100e-9)
    idd = exponential(0.0, IDD_HIGH, 100e-9) * np.where(T > 9e-6, 0.8, 1.0)
    assert_lower_bound(wake_time(T, out, idd, EN, OUT_HIGH, IDD_HIGH), "supply current")


def test_band_is_a_tenth_of_a_percent():
    # 0.15 % off at the end is inside a 0.2 % band but outside 0.1 %
    out = exponential(0.0, OUT_HIGH * 1.0015, 100e-9)
    idd = exponential(0.0, IDD_HIGH, 100e-9)
    assert_lower_bound(wake_time(T, out, idd, EN, OUT_HIGH, IDD_HIGH), "OUT")


def test_enable_never_rises():
    out = exponential(0.0, OUT_HIGH, 100e-9)
    idd = exponential(0.0, IDD_HIGH, 100e-9)
    with pytest.raises(MeasureError, match="EN never rises"):
        wake_time(T, out, idd, np.zeros_like(T), OUT_HIGH, IDD_HIGH)
    with pytest.raises(MeasureError, match="already high"):
        wake_time(T, out, idd, np.full_like(T, 3.3), OUT_HIGH, IDD_HIGH)


def test_settled_before_enable():
    out = np.full_like(T, OUT_HIGH)
    idd = np.full_like(T, IDD_HIGH)
    with pytest.raises(MeasureError, match="before EN rose"):
        wake_time(T, out, idd, EN, OUT_HIGH, IDD_HIGH)


# ---------------------------------------------------------------- enable pulse
# EN starts high, falls at 1 us and rises again at 3 us. Only the second
# rise counts once the search starts inside the low pulse.

T_BACK   = 3.0005e-6
EN_PULSE = 3.3 * (1 - np.clip((T - 1e-6) / 1e-9, 0, 1) + np.clip((T - 3e-6) / 1e-9, 0, 1))


def test_enable_pulse_rise_after():
    assert rise_time(T, EN_PULSE, after=2e-6) == pytest.approx(T_BACK, rel=1e-9)
    assert rise_time(T, EN, after=0.5e-6) == pytest.approx(T_EN, rel=1e-9)


def test_enable_pulse_wake_counts_from_second_rise():
    tau = 200e-9
    out = exponential(OUT_HIGH, 0.9 * OUT_HIGH, 20e-9, t0=1e-6)
    out = np.where(T >= T_BACK, exponential(0.9 * OUT_HIGH, OUT_HIGH, tau, t0=T_BACK), out)
    idd = np.where((T > 1e-6) & (T < T_BACK), 0.0, IDD_HIGH)
    wake = wake_time(T, out, idd, EN_PULSE, OUT_HIGH, IDD_HIGH, after=2e-6)
    assert wake.seconds == pytest.approx(np.log(0.1 / 1e-3) * tau, rel=1e-3)


def test_enable_pulse_search_start_must_be_low():
    with pytest.raises(MeasureError, match="already high"):
        rise_time(T, EN_PULSE, after=4e-6)
    with pytest.raises(MeasureError, match="never rises after"):
        rise_time(T, EN_PULSE * (T < 2e-6), after=2e-6)
    with pytest.raises(MeasureError, match="ends before"):
        rise_time(T, EN_PULSE, after=20e-6)


# ---------------------------------------------------------------- disturbance
# A dip of 0.2 V and a bump of 0.1 V after EN, in both orders, then settled;
# a larger excursion before EN rises must not count.

def pulse(t0, height, width=50e-9):
    return np.where((T >= t0) & (T < t0 + width), height, 0.0)


@pytest.mark.parametrize("first, second", [(-0.2, 0.1), (0.1, -0.2)], ids=["dip_first", "bump_first"])
def test_departure_takes_largest_magnitude(first, second):
    out = OUT_HIGH + pulse(1.5e-6, first) + pulse(2.5e-6, second)
    assert departure(T, out, EN, OUT_HIGH) == pytest.approx(0.2, abs=1e-12)


def test_departure_ignores_time_before_enable():
    out = OUT_HIGH + pulse(0.5e-6, 0.8) + pulse(2e-6, -0.05)
    assert departure(T, out, EN, OUT_HIGH) == pytest.approx(0.05, abs=1e-12)


def test_departure_counts_from_second_rise():
    out = OUT_HIGH + pulse(1.5e-6, -0.6) + pulse(3.5e-6, 0.03)
    assert departure(T, out, EN_PULSE, OUT_HIGH, after=2e-6) == pytest.approx(0.03, abs=1e-12)


def test_departure_against_final_not_start():
    out = exponential(1.5, OUT_HIGH, 100e-9)
    assert departure(T, out, EN, OUT_HIGH) == pytest.approx(OUT_HIGH - 1.5, rel=1e-3)


def test_departure_from_fixed_time():
    out = OUT_HIGH + pulse(1.5e-6, -0.6) + pulse(3.5e-6, 0.03)
    assert departure(T, out, EN, OUT_HIGH, start=2e-6) == pytest.approx(0.03, abs=1e-12)


def test_departure_from_after_the_run():
    with pytest.raises(MeasureError, match="no samples after"):
        departure(T, np.full_like(T, OUT_HIGH), EN, OUT_HIGH, start=20e-6)


def test_departure_needs_enable_edge():
    with pytest.raises(MeasureError, match="never rises"):
        departure(T, np.full_like(T, OUT_HIGH), np.zeros_like(T), OUT_HIGH)


# ---------------------------------------------------------------- probe step

STEP = 10e-3 * np.clip((T - 8e-6) / 10e-9, 0, 1)


def test_awake_buffer_follows_the_probe():
    assert follows(T, OUT_HIGH + STEP, OUT_HIGH + exponential(0, 1, 0.1e-6, 8e-6) * 10e-3, 8e-6)


def test_held_output_does_not_follow():
    assert not follows(T, OUT_HIGH + STEP, np.full_like(T, OUT_HIGH), 8e-6)


def test_inverted_follower_is_not_awake():
    assert not follows(T, OUT_HIGH + STEP, OUT_HIGH - STEP, 8e-6)


def test_probe_needs_an_input_step():
    with pytest.raises(MeasureError, match="no probe step"):
        follows(T, np.full_like(T, OUT_HIGH), np.full_like(T, OUT_HIGH), 8e-6)


def test_probe_outside_the_run():
    with pytest.raises(MeasureError, match="outside the run"):
        follows(T, OUT_HIGH + STEP, OUT_HIGH + STEP, 20e-6)
