# ============================================================================
# test_cli.py  command line on test deck run folders
# ============================================================================

import csv

import numpy as np
import pytest

from conftest import cli, figures, run_deck, two_pole
from measure.__main__ import main

# ac_steps.sp: first stage gain and common mode of each step
AC_STEPS = [(100e-6, 0.3), (200e-6, 1.65), (150e-6, 3.0)]
F1       = 1 / (2 * np.pi * 1e6 * 100e-12)
F2       = 1 / (2 * np.pi * 100e3 * 0.05e-12)


def ac_expected():
    rows = []
    for gm, vcm in AC_STEPS:
        a0 = gm * 1e6 * 1e-3 * 100e3
        ugb, margin = two_pole(a0, F1, F2)
        rows.append((vcm, ugb / 1e6, margin, 20 * np.log10(a0)))
    return rows


def run(*args):
    result = cli(*args)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    return figures(result.stdout), result.stdout.splitlines()


def fails(capsys, *args, message):
    assert main([str(arg) for arg in args]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert message in err and err.count("\n") == 1


# ---------------------------------------------------------------- good runs

def test_ac(good_run):
    values, lines = run("ac", good_run)
    assert [line.split(" = ")[0] for line in lines] == [
        "ugb_min_mhz", "ugb_ratio", "pm_min_deg", "aol_min_db"]

    _, ugb, margin, gain = zip(*ac_expected())
    assert values["ugb_min_mhz"] == pytest.approx(min(ugb), rel=2e-3)
    assert values["ugb_ratio"] == pytest.approx(max(ugb) / min(ugb), rel=2e-3)
    assert values["pm_min_deg"] == pytest.approx(min(margin), abs=0.3)
    assert values["aol_min_db"] == pytest.approx(min(gain), abs=0.01)


def test_ac_points_csv(good_run):
    run("ac", good_run)
    with open(good_run / "ac_points.csv", newline="") as stream:
        rows = list(csv.reader(stream))
    assert rows[0] == ["vcm_v", "ugb_mhz", "pm_deg", "aol_db"]
    for row, (vcm, ugb, margin, gain) in zip(rows[1:], ac_expected(), strict=True):
        assert [float(value) for value in row] == pytest.approx([vcm, ugb, margin, gain], rel=2e-3, abs=0.3)


def test_ac_step_order_does_not_matter(run_copy):
    before, _ = run("ac", run_copy)
    first, last = run_copy / "ac_0.raw", run_copy / "ac_2.raw"
    first.rename(run_copy / "swap.raw")
    last.rename(first)
    (run_copy / "swap.raw").rename(last)
    after, _ = run("ac", run_copy)
    assert after == before


def test_offset(good_run):
    values, lines = run("offset", good_run)
    assert len(lines) == 3
    assert values == pytest.approx({"vos_low_mv": -0.5, "vos_mid_mv": 0.25, "vos_high_mv": 1.5}, abs=1e-6)


def test_wakeup(good_run):
    # OUT steps 0.5 V towards 2.15 V with tau = 0.3 us, the supply settles sooner
    values, lines = run("wakeup", good_run)
    assert len(lines) == 1
    assert values["t_wake_us"] == pytest.approx(0.3 * np.log(0.5 / (1e-3 * 2.15)), rel=1e-2)


def test_wakeup_departure_from_fixed_time(good_run):
    # from the EN edge the whole 0.5 V step counts, from 2 us only its tail
    values, _ = run("wakeup", good_run, "--disturbance", "step_mv")
    assert values["step_mv"] == pytest.approx(500, rel=1e-2)
    values, _ = run("wakeup", good_run, "--disturbance", "step_mv", "--departure-from", 2e-6)
    assert values["step_mv"] == pytest.approx(500 * np.exp(-(2 - 1.0005) / 0.3), rel=1e-2)


def test_wakeup_departure_from_needs_disturbance(good_run, capsys):
    fails(capsys, "wakeup", good_run, "--departure-from", 2e-6, message="needs --disturbance")


def test_wakeup_probe_needs_the_input_vector(good_run, capsys):
    fails(capsys, "wakeup", good_run, "--probe", 5e-6, message="v(inp)")


PROBED = [("write wakeup_tran.raw time v(out) v(en) i(vdd)", "write wakeup_tran.raw time v(out) v(en) i(vdd) v(inp)"),
          ("co  out 0  0.3n", "co  out 0  0.3n\nvinp inp 0 dc 1.65 pwl(0 1.65 5u 1.65 5.01u 1.66)")]


def test_wakeup_probe_followed(tmp_path):
    folder = run_deck("wakeup_rc", tmp_path, replace=PROBED + [
        ("v = 1.65 + 0.5 * v(en) / 3.3", "v = 1.65 + 0.5 * v(en) / 3.3 + v(inp) - 1.65")])
    values, _ = run("wakeup", folder, "--probe", 5e-6)
    assert values["t_wake_us"] == pytest.approx(0.3 * np.log(0.5 / (1e-3 * 2.15)), rel=1e-2)


def test_wakeup_probe_not_followed_is_a_lower_bound(tmp_path):
    folder = run_deck("wakeup_rc", tmp_path, replace=PROBED)
    result = cli("wakeup", folder, "--probe", 5e-6)
    assert result.returncode == 0, result.stderr
    assert "does not follow the input step" in result.stderr and "lower bound" in result.stderr
    assert figures(result.stdout)["t_wake_us"] == pytest.approx(5 - 1.0005, rel=1e-3)


def test_wakeup_late_output_is_a_lower_bound(tmp_path):
    # OUT settles with tau = 3 us, so it is still outside its band at 6 us
    folder = run_deck("wakeup_rc", tmp_path, replace=[("co  out 0  0.3n", "co  out 0  3n")])
    result = cli("wakeup", folder)
    assert result.returncode == 0, result.stderr
    assert "OUT ends outside its band" in result.stderr and "lower bound" in result.stderr
    assert figures(result.stdout)["t_wake_us"] == pytest.approx(6 - 1.0005, rel=1e-3)


def test_supply(good_run):
    values, lines = run("supply", good_run, "--on", 5e-6, 9e-6, "--off", 20e-6, 25e-6)
    assert len(lines) == 2
    assert values["idd_ua"] == pytest.approx(40.001, rel=1e-4)
    assert values["ipd_ua"] == pytest.approx(0.001, rel=1e-2)


def test_buffer(good_run):
    # a 100 mV jump in 10 ns into tau = 1 us, then 10 V/ms ramps
    values, _ = run("buffer", good_run)
    assert values["err_max_mv"] == pytest.approx(1e7 * 1e-6 * (1 - np.exp(-0.01)) * 1e3, rel=2e-3)
    values, _ = run("buffer", good_run, "--from", 20e-6)
    assert values["err_max_mv"] == pytest.approx(10.0, rel=1e-2)


# ---------------------------------------------------------------- failing runs

def test_ac_inputs_swapped(tmp_path, capsys):
    folder = run_deck("ac_steps", tmp_path, replace=[("g1 0 x   inp inn", "g1 0 x   inn inp")])
    fails(capsys, "ac", folder, message="inverting")


def test_ac_steps_missing(run_copy, capsys):
    (run_copy / "ac_1.raw").unlink()
    fails(capsys, "ac", run_copy, message="ac_1.raw is missing")
    (run_copy / "ac_2.raw").unlink()
    fails(capsys, "ac", run_copy, message="need at least two steps")


def test_ac_step_numbered_twice(run_copy, capsys):
    (run_copy / "ac_01.raw").write_bytes((run_copy / "ac_1.raw").read_bytes())
    fails(capsys, "ac", run_copy, message="are the same step")


def test_offset_refuses_a_point_off_dc(tmp_path, capsys):
    unsettled = run_deck("offset_ops", tmp_path, replace=[("v = v(inp) - v(inn)", "v = v(inp) - v(inn) + 0.2m")])
    fails(capsys, "offset", unsettled, message="no DC solution")


def test_offset_servo_limit(tmp_path, capsys):
    inside = run_deck("offset_ops", tmp_path / "inside", replace=[("out mid dc 2m", "out mid dc 9m")])
    assert main(["offset", str(inside)]) == 0
    assert len(capsys.readouterr().out.splitlines()) == 3

    outside = run_deck("offset_ops", tmp_path / "outside", replace=[("out mid dc 2m", "out mid dc -11m")])
    fails(capsys, "offset", outside, message="servo did not hold")


@pytest.mark.parametrize("on, off, message", [
    ((5e-6, 11e-6), (20e-6, 25e-6), "not high throughout"),
    ((5e-6, 9e-6), (10.005e-6, 25e-6), "not low throughout"),
    ((5e-6, 9e-6), (20e-6, 30e-6), "outside the run"),
])
def test_supply_windows(good_run, capsys, on, off, message):
    fails(capsys, "supply", good_run, "--on", *on, "--off", *off, message=message)


def test_buffer_start_beyond_run(good_run, capsys):
    fails(capsys, "buffer", good_run, "--from", 1e-3, message="no samples")


def test_missing_run_folder(tmp_path):
    result = cli("offset", tmp_path / "nowhere")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "run folder not found" in result.stderr


def test_usage_errors():
    for args in (["noise", "."], ["supply", ".", "--on", "1e-6"], ["buffer"]):
        result = cli(*args)
        assert result.returncode == 2
        assert result.stdout == ""
        assert len(result.stderr.splitlines()) == 1
