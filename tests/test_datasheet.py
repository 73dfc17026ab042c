# ============================================================================
# test_datasheet.py  datasheet figures, table and curves
# ============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, figures, run_deck, two_pole
from measure import MeasureError
from measure import curves, datasheet
from measure.datasheet import (
    enable_thresholds,
    full_power_bandwidth,
    gain_margin,
    load_limit,
    noise_figures,
    pick_worst,
    poly_noise_ratio,
    rejection_ratios,
    slew_rates,
    step_overshoots,
)

BOLTZMANN = 1.380649e-23
FREQ      = np.logspace(0, 8, 161)     # 1 Hz to 100 MHz, 20 points a decade


def cli(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "measure.datasheet", *map(str, args)],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def run(*args):
    result = cli(*args)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    return figures(result.stdout)


def fails(*args, message):
    result = cli(*args)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr and result.stderr.count("\n") == 1, result.stderr


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    """One folder per test deck, run once."""
    root = tmp_path_factory.mktemp("datasheet")
    return {name: run_deck(f"datasheet_{name}", root / name)
            for name in ("margin", "rejection", "slew", "enable", "swing", "noise",
                         "load_margin", "load_step", "buffer_margin")}


# ---------------------------------------------------------------- gain margin

def three_poles(a0, poles, freq=FREQ):
    h = np.full(freq.shape, a0, dtype=complex)
    for pole in poles:
        h /= 1 + 1j * freq / pole
    return h


def test_gain_margin_three_equal_poles():
    # -180 deg at sqrt(3) times the pole, where |H| = A0 / 8
    margin, crossover = gain_margin(FREQ, three_poles(4.0, [1e3] * 3))
    assert margin == pytest.approx(20 * np.log10(8 / 4.0), abs=0.05)
    assert crossover == pytest.approx(np.sqrt(3) * 1e3, rel=2e-3)


def test_gain_margin_unequal_poles():
    # poles at 1, 10 and 100 kHz: -180 deg where f^2 = 1e3 * 1e4 + 1e3 * 1e5 + 1e4 * 1e5
    poles = [1e3, 1e4, 1e5]
    crossing = np.sqrt(poles[0] * poles[1] + poles[0] * poles[2] + poles[1] * poles[2])
    gain = 100 / np.prod([np.hypot(1, crossing / pole) for pole in poles])
    margin, crossover = gain_margin(FREQ, three_poles(100.0, poles))
    assert margin == pytest.approx(-20 * np.log10(gain), abs=0.05)
    assert crossover == pytest.approx(crossing, rel=2e-3)


def test_gain_margin_doubled_gain_loses_six_db():
    base, _ = gain_margin(FREQ, three_poles(4.0, [1e3] * 3))
    doubled, _ = gain_margin(FREQ, three_poles(8.0, [1e3] * 3))
    assert base - doubled == pytest.approx(6.0206, abs=0.01)


def test_gain_margin_needs_a_crossing():
    with pytest.raises(MeasureError, match="never reaches -180"):
        gain_margin(FREQ, three_poles(100.0, [1e3, 1e6]))


def test_gain_margin_inverting():
    with pytest.raises(MeasureError, match="inverting"):
        gain_margin(FREQ, -three_poles(4.0, [1e3] * 3))


def test_gain_margin_cli(decks):
    values = run("margin", decks["margin"])
    assert values["gain_margin_min_db"] == pytest.approx(20 * np.log10(8 / 4), abs=0.05)
    assert values["phase_crossover_mhz"] == pytest.approx(np.sqrt(3) * 1e-3, rel=2e-3)


def test_gain_margin_worst_in_both_orders(decks, tmp_path):
    # ac_0 has A0 = 4 (6.0 dB) and ac_1 A0 = 2 (12.0 dB); swapped, the worst stays 6.0 dB
    folder = run_deck("datasheet_margin", tmp_path)
    (folder / "ac_0.raw").rename(folder / "swap.raw")
    (folder / "ac_1.raw").rename(folder / "ac_0.raw")
    (folder / "swap.raw").rename(folder / "ac_1.raw")
    assert run("margin", folder) == run("margin", decks["margin"])
    assert run("margin", folder)["gain_margin_min_db"] == pytest.approx(6.02, abs=0.05)


# ---------------------------------------------------------------- output swing

def test_swing(decks):
    values = run("swing", decks["swing"])
    assert values == pytest.approx(
        {"voh_v": 3.28, "vol_v": 0.04, "voh_drop_mv": 20.0, "vol_mv": 40.0}, abs=1e-6)


def test_swing_levels_swapped(tmp_path):
    folder = run_deck("datasheet_swing", tmp_path, replace=[
        ("vout out 0 3.28", "vout out 0 0.04"), ("alter vout dc = 0.04", "alter vout dc = 3.28")])
    fails("swing", folder, message="wrong side of VDD/2")


def test_swing_overdrive_swapped(tmp_path):
    folder = run_deck("datasheet_swing", tmp_path, replace=[
        ("vinp inp cm 50m", "vinp inp cm -50m"), ("vinn inn cm -50m", "vinn inn cm 50m")])
    fails("swing", folder, message="input overdrive")


# ---------------------------------------------------------------- slew rate

def ramp_waveform(edges, end=10e-6, step=1e-9):
    """Input steps and an output that ramps after each, at its own slope.

    edges: (time, level after, slope in V/s) for each input edge.
    """
    t = np.arange(0, end, step)
    level = 0.5
    inp, out = np.full(t.size, level), np.full(t.size, level)
    for time, after, slope in edges:
        inp[t >= time] = after
        moving = t >= time + 20e-9
        start = out[np.argmax(moving) - 1]
        target = start + np.sign(after - start) * slope * (t[moving] - time - 20e-9)
        out[moving] = np.minimum(target, after) if after > start else np.maximum(target, after)
    return t, out, inp


def test_slew_known_ramps():
    t, out, inp = ramp_waveform([(1e-6, 2.8, 10e6), (5e-6, 0.5, 5e6)])
    rising, falling = slew_rates(t, out, inp)
    assert rising == pytest.approx(10e6, rel=1e-3)
    assert falling == pytest.approx(5e6, rel=1e-3)


def test_slew_directions_kept_apart():
    # the same ramps with the slopes exchanged, so a mix-up shows
    t, out, inp = ramp_waveform([(1e-6, 2.8, 5e6), (5e-6, 0.5, 10e6)])
    assert slew_rates(t, out, inp) == pytest.approx((5e6, 10e6), rel=1e-3)


@pytest.mark.parametrize("first, second", [(4e6, 9e6), (9e6, 4e6)])
def test_slew_slowest_edge_in_both_orders(first, second):
    t, out, inp = ramp_waveform(
        [(1e-6, 2.8, first), (3e-6, 0.5, 7e6), (5e-6, 2.8, second), (7e-6, 0.5, 7e6)])
    rising, falling = slew_rates(t, out, inp)
    assert rising == pytest.approx(4e6, rel=1e-3)
    assert falling == pytest.approx(7e6, rel=1e-3)


def test_slew_input_ringing():
    # The pin overshoots each new level by 30 mV for 20 ns, above the later
    # plateau, so the start of the next edge must come from that plateau.
    t, out, inp = ramp_waveform([(1e-6, 2.8, 10e6), (5e-6, 0.5, 5e6)])
    for time, sign in ((1e-6, 1), (5e-6, -1)):
        inp[(t >= time) & (t < time + 20e-9)] += sign * 0.03
    assert slew_rates(t, out, inp) == pytest.approx((10e6, 5e6), rel=1e-3)


def test_slew_swapped_edge():
    # the output falls when the input rises
    t, out, inp = ramp_waveform([(1e-6, 2.8, 10e6), (5e-6, 0.5, 5e6)])
    with pytest.raises(MeasureError, match="rising input edge"):
        slew_rates(t, 3.3 - out, inp)


def test_slew_no_step():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="no step"):
        slew_rates(t, np.full(t.size, 1.0), np.full(t.size, 1.0))


def test_slew_cli(decks):
    values = run("slew", decks["slew"])
    assert values["slew_rise_v_us"] == pytest.approx(10.0, rel=2e-3)
    assert values["slew_fall_v_us"] == pytest.approx(5.0, rel=2e-3)


def test_slew_cli_swapped_edge(tmp_path):
    folder = run_deck("datasheet_slew", tmp_path, replace=[
        ("vout out 0 pwl(0 0.5 1.02u 0.5 1.25u 2.8 6.02u 2.8 6.48u 0.5 11u 0.5)",
         "vout out 0 pwl(0 2.8 1.02u 2.8 1.25u 0.5 6.02u 0.5 6.48u 2.8 11u 2.8)")])
    fails("slew", folder, message="rising input edge")


# ---------------------------------------------------------------- full-power bandwidth

def test_full_power_bandwidth():
    # 1 V/us into a 2 V peak-to-peak sine: 1e6 / (2 pi 1) Hz
    assert full_power_bandwidth(1e6, 2.65, 0.65) == pytest.approx(1e6 / (2 * np.pi), rel=1e-9)
    assert full_power_bandwidth(2e6, 2.65, 0.65) == pytest.approx(2e6 / (2 * np.pi), rel=1e-9)
    with pytest.raises(MeasureError, match="not above"):
        full_power_bandwidth(1e6, 0.65, 2.65)


def test_fpbw_cli(decks):
    # slower slew 5 V/us, swing 3.28 V - 0.04 V
    values = run("fpbw", decks["slew"], decks["swing"])
    assert values["fpbw_khz"] == pytest.approx(5e6 / (np.pi * 3.24) / 1e3, rel=2e-3)


# ---------------------------------------------------------------- rejection

def linear_runs(freq, differential, common, supply, leak=0.05):
    """Three runs of a linear amplifier whose pins carry some of each mode."""
    def run_of(vd, vc, vdd=0):
        vd, vc = np.broadcast_to(vd, freq.shape), np.broadcast_to(vc, freq.shape)
        out = differential * vd + common * vc + supply * vdd
        return {"out": out, "inp": vc + vd / 2, "inn": vc - vd / 2, "vdd": np.full(freq.shape, vdd)}
    return (run_of(1.0, leak), run_of(-leak, 1.0),
            run_of(leak * (1 + 1j * freq / 1e4), leak, vdd=1.0))


def test_rejection_known_ratios():
    freq = np.logspace(-1, 6, 71)
    differential = 1e5 / (1 + 1j * freq / 10)
    common = 1.0 + 1j * freq / 1e5
    supply = 10.0
    cmrr, psrr = rejection_ratios(freq, *linear_runs(freq, differential, common, supply))
    assert 20 * np.log10(cmrr) == pytest.approx(20 * np.log10(np.abs(differential / common)), abs=1e-9)
    assert 20 * np.log10(psrr) == pytest.approx(20 * np.log10(np.abs(differential / supply)), abs=1e-9)


def test_rejection_factor_two():
    freq = np.logspace(-1, 6, 71)
    base, _ = rejection_ratios(freq, *linear_runs(freq, 1e5, 1.0, 10.0))
    doubled, _ = rejection_ratios(freq, *linear_runs(freq, 1e5, 2.0, 10.0))
    assert 20 * np.log10(base / doubled) == pytest.approx(6.0206, abs=1e-6)


def test_rejection_same_mode_twice():
    freq = np.logspace(-1, 6, 71)
    first, _, supply = linear_runs(freq, 1e5, 1.0, 10.0)
    with pytest.raises(MeasureError, match="same mode"):
        rejection_ratios(freq, first, first, supply)


def test_rejection_cli(decks):
    # CMRR 80 dB, PSRR 60 dB from VDD and 40 dB from VSS at DC, each falling
    # with the 10 kHz pole of the differential gain
    values = run("rejection", decks["rejection"])
    pole = {name: 10 * np.log10(1 + (hertz / 1e4) ** 2)
            for name, hertz in (("dc", 1.0), ("1khz", 1e3), ("10khz", 1e4), ("100khz", 1e5))}
    expected = {"cmrr_dc_db": 80.0, "cmrr_100khz_db": 80.0 - pole["100khz"]}
    for name, loss in pole.items():
        expected[f"psrr_{name}_db"] = 60.0 - loss
        expected[f"psrr_vss_{name}_db"] = 40.0 - loss
    assert values == pytest.approx(expected, abs=0.01)


def test_rejection_cli_missing_run(decks, tmp_path):
    folder = run_deck("datasheet_rejection", tmp_path)
    (folder / "rej_cm.raw").unlink()
    fails("rejection", folder, message="rej_cm.raw: raw file not found")


def test_rejection_cli_missing_negative_supply(tmp_path):
    folder = run_deck("datasheet_rejection", tmp_path)
    (folder / "rej_ns.raw").unlink()
    fails("rejection", folder, message="rej_ns.raw: raw file not found")


def test_rejection_cli_no_ripple_on_vss(tmp_path):
    folder = run_deck("datasheet_rejection", tmp_path, replace=[("alter @vss[acmag] = 1", "")])
    fails("rejection", folder, message="no AC on VSS")


# ---------------------------------------------------------------- capacitive load

def second_order_step(t, start, level, step, damping, natural=2 * np.pi * 1e6):
    """Unit step response of a second-order system, from `start` on."""
    after = np.clip(t - start, 0, None)
    damped = natural * np.sqrt(1 - damping ** 2)
    decay = np.exp(-damping * natural * after) / np.sqrt(1 - damping ** 2)
    return level + step * (1 - decay * np.sin(damped * after + np.arccos(damping)))


def stepped(dampings, edge=6e-6, step=0.05):
    """Input steps up and down in turn, each answered with its own damping."""
    t = np.arange(0, edge * (len(dampings) + 1), 0.5e-9)
    inp = np.full(t.size, 1.625)
    out = np.full(t.size, 1.625)
    for number, damping in enumerate(dampings):
        start = edge * (number + 1)
        sign = 1 if number % 2 == 0 else -1
        inp[t >= start] = 1.625 + (step if sign > 0 else 0)
        later = t >= start
        out[later] = second_order_step(t[later], start, out[later][0], sign * step, damping)
    return t, out, inp


def overshoot_of(damping):
    return np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2))


def test_overshoot_known_damping():
    # 16.3 % rising at 0.5 and 4.6 % falling at 0.7
    rising, falling = step_overshoots(*stepped([0.5, 0.7]))
    assert rising == pytest.approx(overshoot_of(0.5), abs=2e-4)
    assert falling == pytest.approx(overshoot_of(0.7), abs=2e-4)


@pytest.mark.parametrize("first, second", [(0.3, 0.6), (0.6, 0.3)])
def test_overshoot_worst_edge_in_both_orders(first, second):
    rising, falling = step_overshoots(*stepped([first, 0.5, second, 0.8]))
    assert rising == pytest.approx(overshoot_of(0.3), abs=2e-4)
    assert falling == pytest.approx(overshoot_of(0.5), abs=2e-4)


def test_overshoot_inverted_output():
    t, out, inp = stepped([0.5, 0.5])
    with pytest.raises(MeasureError, match="rising input edge"):
        step_overshoots(t, 3.3 - out, inp)


def test_overshoot_unsettled():
    # so little damping that the ringing outlasts the span after each edge
    with pytest.raises(MeasureError, match="not settled"):
        step_overshoots(*stepped([0.01, 0.5]))


def test_load_step_cli(decks):
    values = run("load_step", decks["load_step"])
    capacitance = 1 / ((2 * np.pi * 1e6) ** 2 * 1e-3)
    assert values["cload_pf"] == pytest.approx(capacitance * 1e12, rel=1e-6)
    for name in ("overshoot_rise_pct", "overshoot_fall_pct", "overshoot_pct"):
        assert values[name] == pytest.approx(overshoot_of(0.5) * 100, abs=0.05)


def test_load_step_cli_other_damping(tmp_path):
    folder = run_deck("datasheet_load_step", tmp_path, replace=[(".param damping=0.5", ".param damping=0.7")])
    assert run("load_step", folder)["overshoot_pct"] == pytest.approx(overshoot_of(0.7) * 100, abs=0.05)


def test_load_step_cli_garbled(tmp_path):
    folder = run_deck("datasheet_load_step", tmp_path)
    data = (folder / "load_step.raw").read_bytes()
    (folder / "load_step.raw").write_bytes(data[:-64])
    fails("load_step", folder, message="data bytes")


def test_load_margin_cli(decks):
    # second pole at 1 / (2 pi 10k 10p), 1.59 MHz
    ugb, margin = two_pole(1000, 1e3, 1 / (2 * np.pi * 1e4 * 10e-12))
    values = run("load_margin", decks["load_margin"])
    assert values["cload_pf"] == pytest.approx(10.0)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.1)
    assert values["ugb_mhz"] == pytest.approx(ugb / 1e6, rel=2e-3)
    assert values["aol_db"] == pytest.approx(60.0, abs=0.01)


def test_load_margin_cli_servo_off(tmp_path):
    folder = run_deck("datasheet_load_margin", tmp_path, replace=[
        ("let out_dc = 0*frequency + 1.65", "let out_dc = 0*frequency + 1.7")])
    fails("load_margin", folder, message="the servo held OUT at 1.7 V")


def test_load_margin_cli_missing(tmp_path):
    fails("load_margin", tmp_path, message="load_ac.raw: raw file not found")


def test_load_limit_known():
    # margin linear in log load: 60 deg at 10 pF, 40 deg at 100 pF
    loads, margins = [10e-12, 100e-12], [60.0, 40.0]
    assert load_limit(loads, margins, 50) == pytest.approx(np.sqrt(10 * 100) * 1e-12, rel=1e-9)
    assert load_limit(loads, margins, 45) == pytest.approx(10 ** 1.75 * 1e-12, rel=1e-9)


def test_load_limit_any_order():
    loads = np.array([10, 22, 47, 100]) * 1e-12
    margins = np.array([76.0, 61.0, 45.1, 32.0])
    forward = load_limit(loads, margins, 55)
    assert load_limit(loads[::-1], margins[::-1], 55) == forward
    assert load_limit(loads[[2, 0, 3, 1]], margins[[2, 0, 3, 1]], 55) == forward
    assert 22e-12 < forward < 47e-12


def test_load_limit_first_fall_below():
    # a margin that dips under the limit and recovers gives the dip
    loads = np.array([10, 22, 47, 100]) * 1e-12
    limit = load_limit(loads, [70.0, 40.0, 60.0, 30.0], 55)
    assert 10e-12 < limit < 22e-12


@pytest.mark.parametrize("margins, message", [
    ([70.0, 60.0], "no crossing"),
    ([40.0, 30.0], "already"),
    ([70.0, float("nan")], "NaN"),
])
def test_load_limit_refused(margins, message):
    with pytest.raises(MeasureError, match=message):
        load_limit([10e-12, 100e-12], margins, 50)


LOADS = ("10p", "22p", "47p", "100p")


def load_folder(root, corners):
    """A signoff sim folder of load runs, the second pole's resistor per corner."""
    for corner, resistance in corners.items():
        for load in LOADS:
            folder = f"{corner}_cload_{load}"
            run_deck("datasheet_load_margin", root / "spec" / "load_margin" / folder, replace=[
                (".param cload=10p", f".param cload={load}"),
                ("r2    out 0 10k", f"r2    out 0 {resistance}"),
                ("g2    0 out x1 0    0.1m", f"g2    0 out x1 0    {1 / resistance}")])
            run_deck("datasheet_load_step", root / "spec" / "load_step" / folder,
                     replace=[("cload out   0    {capacitance}", f"cload out   0    {load}")])
    return root


def limit_of(resistance, degrees):
    loads = np.array([10, 22, 47, 100]) * 1e-12
    margins = [two_pole(1000, 1e3, 1 / (2 * np.pi * resistance * load))[1] for load in loads]
    return load_limit(loads, margins, degrees)


@pytest.mark.parametrize("resistances", [(10e3, 5e3), (5e3, 10e3)])
def test_load_table_least_limit_in_both_orders(tmp_path, resistances):
    root = load_folder(tmp_path, dict(zip(("tt", "ff_hot"), resistances)))
    lines = datasheet.load_table(root, {"tt": (3.3, 27.0), "ff_hot": (5.5, 125.0)})
    rows = {line.split(" | ")[0].lstrip("| "): line for line in lines if line.count("|") == 4}
    assert rows["every corner"] == (f"| every corner | {limit_of(10e3, 45) * 1e12:.3g} | "
                                    f"{limit_of(10e3, 55) * 1e12:.3g} |")
    for corner, resistance in zip(("tt", "ff_hot"), resistances):
        assert rows[corner] == (f"| {corner} | {limit_of(resistance, 45) * 1e12:.3g} | "
                                f"{limit_of(resistance, 55) * 1e12:.3g} |")


def test_loads_cli_unpaired_run(tmp_path):
    root = load_folder(tmp_path, {"tt": 10e3})
    for path in (root / "spec" / "load_step" / "tt_cload_47p").iterdir():
        path.unlink()
    (root / "spec" / "load_step" / "tt_cload_47p").rmdir()
    result = cli("loads", root, "--out", tmp_path / "load.md")
    assert result.returncode == 1
    assert "tt_cload_47p has a margin or a step run, not both" in result.stderr


# ---------------------------------------------------------------- buffer use

def test_buffer_margin_cli(decks):
    values = run("buffer_margin", decks["buffer_margin"])
    expected = {"low": (0.5, 2e6), "mid": (1.65, 4e6), "high": (2.8, 1e6)}
    assert values["ibias_ua"] == pytest.approx(1.6)
    for name, (level, pole) in expected.items():
        ugb, margin = two_pole(1000, 1e3, pole)
        assert values[f"out_{name}_v"] == pytest.approx(level)
        assert values[f"pm_{name}_deg"] == pytest.approx(margin, abs=0.1)
        assert values[f"ugb_{name}_mhz"] == pytest.approx(ugb / 1e6, rel=2e-3)
    assert values["pm_min_deg"] == values["pm_high_deg"]


def test_buffer_margin_cli_missing_level(tmp_path):
    folder = run_deck("datasheet_buffer_margin", tmp_path)
    (folder / "buffer_margin_1.raw").unlink()
    fails("buffer_margin", folder, message="buffer_margin_1.raw is missing")


def test_buffer_margin_cli_servo_off(tmp_path):
    folder = run_deck("datasheet_buffer_margin", tmp_path, replace=[
        ("let out_dc = 0*frequency + $held_level", "let out_dc = 0*frequency + $held_level + 0.01")])
    fails("buffer_margin", folder, message="mV off")


def test_buffers_table(tmp_path):
    for current in ("2u", "1.6u"):
        run_deck("datasheet_buffer_margin", tmp_path / "spec" / "buffer_margin" / f"ff_hot_ibias_{current}",
                 replace=[("iib     0   nb dc 1.6u", f"iib     0   nb dc {current}")])
    lines = datasheet.buffer_table(tmp_path, {"ff_hot": (5.5, 125.0)})
    margins = [two_pole(1000, 1e3, pole)[1] for pole in (2e6, 4e6, 1e6)]
    cells = " | ".join(f"{margin:.1f}" for margin in margins)
    assert lines[-2:] == [f"| ff_hot | 5.5 | 2 | {cells} |", f"| ff_hot | 5.5 | 1.6 | {cells} |"]


# ---------------------------------------------------------------- noise

def test_noise_known_resistors(decks):
    values = run("noise", decks["noise"], "--temp", 27)
    divider = np.sqrt(4 * BOLTZMANN * 300.15 * 2e3) * 1e9
    assert values["en_schematic_1khz_nv"] == pytest.approx(divider, rel=1e-3)
    assert values["en_schematic_10khz_nv"] == pytest.approx(divider, rel=1e-3)
    assert values["negative_psd_ppm"] == 0
    assert values["negative_generators"] == 0
    assert values["poly_noise_ratio"] == pytest.approx(1.0, rel=1e-3)
    assert values["poly_kohm"] == pytest.approx(10.0, rel=1e-6)


def test_noise_wrong_temperature(decks):
    # 4kTR taken at 200 K against noise simulated at 300 K
    values = run("noise", decks["noise"], "--temp", 200 - 273.15)
    assert values["poly_noise_ratio"] == pytest.approx(300.15 / 200, rel=1e-3)


def test_noise_negative_generator():
    # leaves of 3 and 4 units and one negative PSD of 9: total 4, a 9/16 share lost
    freq = np.logspace(2, 5, 31)
    ones = np.ones(freq.size)
    generators = {"a": 3 * ones, "b": 4 * ones, "switch.id": np.full(freq.size, np.nan)}
    densities, shares, negative = noise_figures(freq, 4 * ones, 2 * ones, generators)
    assert densities == pytest.approx([2, 2])
    assert shares == pytest.approx([9 / 16, 9 / 16])
    assert negative == ["switch.id"]


def test_noise_generators_missing():
    freq = np.logspace(2, 5, 31)
    ones = np.ones(freq.size)
    with pytest.raises(MeasureError, match="some are missing"):
        noise_figures(freq, 5 * ones, ones, {"a": 3 * ones})
    with pytest.raises(MeasureError, match="more than the total"):
        noise_figures(freq, 5 * ones, ones, {"a": 3 * ones, "b": 4 * ones, "c": ones})


def test_poly_ratio_factor_two():
    freq = np.logspace(2, 5, 31)
    thermal = np.sqrt(4 * BOLTZMANN * 300.15 * 1e4)
    ratio, resistance = poly_noise_ratio(freq, np.full(freq.size, thermal),
                                         np.full(freq.size, thermal / 1e4), 27)
    assert ratio == pytest.approx(1.0, rel=1e-9)
    assert resistance == pytest.approx(1e4)
    doubled, _ = poly_noise_ratio(freq, np.full(freq.size, thermal * np.sqrt(2)),
                                  np.full(freq.size, thermal * np.sqrt(2) / 1e4), 27)
    assert doubled == pytest.approx(2.0, rel=1e-9)


def test_noise_garbled_raw(decks, tmp_path):
    folder = run_deck("datasheet_noise", tmp_path)
    data = (folder / "noise_amp.raw").read_bytes()
    (folder / "noise_amp.raw").write_bytes(data[:-100])
    fails("noise", folder, "--temp", 27, message="data bytes")

    (folder / "noise_amp.raw").write_bytes(b"")
    fails("noise", folder, "--temp", 27, message="empty")


def test_noise_wrong_plot(decks):
    with pytest.raises(MeasureError, match="expected noise spectral density curves"):
        datasheet.read_noise(decks["margin"] / "ac_0.raw", ["frequency"])


# ---------------------------------------------------------------- enable thresholds

def enable_waveform(rising_v, falling_v, top=3.0, rate=1e4):
    """EN ramp up and down, the supply current switching at the given EN."""
    t = np.linspace(0, 700e-6, 70001)
    en = np.interp(t, [0, 20e-6, 20e-6 + top / rate, 360e-6, 360e-6 + top / rate, 700e-6],
                   [0, 0, top, top, 0, 0])
    idd = np.full(t.size, 0.1e-6)
    peak = np.argmax(en)
    idd[:peak][en[:peak] >= rising_v] = 200e-6
    after = np.arange(t.size) >= peak
    idd[after & (en >= falling_v)] = 200e-6
    return t, en, idd


def test_enable_known_thresholds():
    rising, falling = enable_thresholds(*enable_waveform(1.5, 1.3))
    assert rising == pytest.approx(1.5, abs=1e-3)
    assert falling == pytest.approx(1.3, abs=1e-3)


def test_enable_thresholds_kept_apart():
    rising, falling = enable_thresholds(*enable_waveform(1.2, 1.6))
    assert (rising, falling) == pytest.approx((1.2, 1.6), abs=1e-3)


def test_enable_never_wakes():
    t, en, idd = enable_waveform(1.5, 1.3)
    with pytest.raises(MeasureError, match="never woke"):
        enable_thresholds(t, en, np.full(t.size, 1e-7))


def test_enable_current_on_at_the_end():
    t, en, idd = enable_waveform(1.5, 1.3)
    idd[-10:] = 200e-6
    with pytest.raises(MeasureError, match="start or the end"):
        enable_thresholds(t, en, idd)


def test_enable_cli(decks):
    values = run("enable", decks["enable"])
    assert values["en_on_v"] == pytest.approx(1.5, abs=1e-3)
    assert values["en_off_v"] == pytest.approx(1.3, abs=1e-3)
    assert values["en_hysteresis_mv"] == pytest.approx(200, abs=2)


def test_enable_cli_garbled(decks, tmp_path):
    folder = run_deck("datasheet_enable", tmp_path)
    (folder / "enable_tran.raw").write_bytes(np.random.default_rng(3).bytes(3000))
    fails("enable", folder, message="unreadable")


# ---------------------------------------------------------------- offset samples

@pytest.fixture(scope="module")
def samples(tmp_path_factory):
    """Four sample runs with mid offsets of 0.25, 1.25, -0.75 and 2.25 mV."""
    root = tmp_path_factory.mktemp("samples")
    for number, offset in enumerate(["0.25m", "1.25m", "-0.75m", "2.25m"], start=1):
        run_deck("offset_ops", root / f"tt_sample_{number}",
                 replace=[("alter vinp dc = 0.25m", f"alter vinp dc = {offset}")])
    return root


def test_offset_samples(samples):
    values = run("offsets", samples)
    known = np.array([0.25, 1.25, -0.75, 2.25])
    assert values["vos_mid_mean_mv"] == pytest.approx(known.mean(), abs=1e-6)
    assert values["vos_mid_sigma_mv"] == pytest.approx(known.std(ddof=1), rel=1e-5)
    assert values["samples"] == 4 and values["failed"] == 0


def test_offset_sample_missing(samples, tmp_path):
    folder = tmp_path / "offset"
    for number in (1, 2, 3):
        (folder / f"tt_sample_{number}").mkdir(parents=True)
        for level in ("low", "mid", "high"):
            source = samples / f"tt_sample_{number}" / f"op_{level}.raw"
            (folder / f"tt_sample_{number}" / source.name).write_bytes(source.read_bytes())
    (folder / "tt_sample_2" / "op_mid.raw").unlink()

    result = cli("offsets", folder)
    assert result.returncode == 0
    assert "sample 2 left out" in result.stderr
    values = figures(result.stdout)
    assert values["samples"] == 2 and values["failed"] == 1
    assert values["vos_mid_mean_mv"] == pytest.approx((0.25 - 0.75) / 2, abs=1e-6)


# ---------------------------------------------------------------- worst case and table

@pytest.mark.parametrize("sense, values, expected", [
    ("min", {"a": 2.0, "b": 1.0}, "b"),
    ("min", {"a": 1.0, "b": 2.0}, "a"),
    ("max", {"a": 2.0, "b": 1.0}, "a"),
    ("max", {"a": 1.0, "b": 2.0}, "b"),
    ("abs", {"a": -3.0, "b": 2.0}, "a"),
    ("abs", {"a": 2.0, "b": -3.0}, "b"),
    ("one", {"a": 0.9, "b": 1.05}, "a"),
    ("one", {"a": 1.05, "b": 0.9}, "b"),
])
def test_pick_worst(sense, values, expected):
    assert pick_worst(values, sense) == expected


def test_pick_worst_refuses_nan():
    with pytest.raises(MeasureError, match="NaN"):
        pick_worst({"a": 1.0, "b": float("nan")}, "max")


@pytest.mark.parametrize("levels, worst_corner", [(("0.04", "0.06"), "ss_cold"), (("0.06", "0.04"), "tt")])
def test_table_worst_corner(tmp_path, levels, worst_corner):
    corners = {"tt": (3.3, 27.0), "ss_cold": (3.0, -40.0)}
    for corner, level in zip(corners, levels):
        run_deck("datasheet_swing", tmp_path / "extracted" / "spec" / "swing" / corner,
                 replace=[("alter vout dc = 0.04", f"alter vout dc = {level}")])
    lines, gaps = datasheet.table(tmp_path, corners)
    row = next(line for line in lines if line.startswith("| Output low, VOL "))
    assert row == f"| Output low, VOL | mV | {float(levels[0]) * 1e3:.4g} | 60 | {worst_corner} | extracted |"
    # every other bench is missing, and says so
    assert any("Slew rate, rising" in gap and "not run" in gap for gap in gaps)
    assert not any("Output low" in gap for gap in gaps)
    noise_row = next(line for line in lines if line.startswith("| Input noise density at 1 kHz "))
    assert "incomplete" in noise_row and noise_row.endswith("| schematic |")


def test_table_cli_fails_on_gaps(tmp_path):
    result = cli("table", tmp_path, "--out", tmp_path / "characteristics.md")
    assert result.returncode == 1
    assert (tmp_path / "characteristics.md").read_text().startswith("# SIBRAIL characteristics")


# ---------------------------------------------------------------- curves

def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big"), len(data)


def test_curves(decks, samples, tmp_path):
    good_wakeup = run_deck("wakeup_rc", tmp_path / "wakeup")
    drawn = [
        (curves.open_loop, [decks["margin"] / "ac_0.raw"]),
        (curves.step, [decks["slew"]]),
        (curves.wakeup, [good_wakeup]),
        (curves.offset_histogram, [samples, samples / "tt_sample_1"]),
        (curves.rejection, [decks["rejection"], 1.0, 1e5]),
        (curves.load, [load_folder(tmp_path / "load", {"tt": 10e3, "ff_hot": 5e3})]),
    ]
    for draw, inputs in drawn:
        output = tmp_path / f"{draw.__name__}.png"
        draw(output, "tt, test deck", *inputs)
        width, height, size = png_size(output)
        assert (width, height) == (600, 400)
        assert size < 100_000


def test_rejection_curve_short_sweep(decks, tmp_path):
    with pytest.raises(MeasureError, match="does not cover"):
        curves.rejection(tmp_path / "rejection.png", "tt", decks["rejection"])


def test_curves_missing_input(tmp_path):
    assert curves.main(["step", str(tmp_path / "step.png"), str(tmp_path), "--label", "tt"]) == 1
    assert not (tmp_path / "step.png").exists()
