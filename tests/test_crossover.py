# ============================================================================
# test_crossover.py  buffer error and THD of the crossover record
# ============================================================================

import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT
from measure import MeasureError
from measure.crossover import (
    buffer_error,
    distortion,
    error_difference,
    held,
    level_error,
    main,
    resample,
    sine_run,
)

FREQ      = 1e3
VDD       = 3.3
AMPLITUDE = VDD / 2 - 0.5
POINTS    = 1024

# harmonics of the stand-in: 60 dB and 70 dB down, and the cube's share of
# the fundamental
STANDIN_THD_DB = 10 * np.log10(1e-6 + 1e-7) - 20 * np.log10(1 + 3 * 10 ** -3.5)


def tone(harmonics_dbc=(), cycles=8, points=POINTS, freq=FREQ, extra=0.0):
    """A sine from 0.5 V to VDD-0.5 V with harmonics at the given levels."""
    phase = 2 * np.pi * np.arange(int(round(cycles * points))) / points
    signal = VDD / 2 + AMPLITUDE * np.sin(phase * (1 + extra))
    for order, level in enumerate(harmonics_dbc, start=2):
        signal += AMPLITUDE * 10 ** (level / 20) * np.sin(order * phase + 0.3 * order)
    return signal, freq * points


def within(measured, expected, tolerance):
    return abs(measured - expected) <= tolerance


# ---------------------------------------------------------------- THD

def test_thd_of_known_harmonics():
    signal, rate = tone([-60, -70])
    result = distortion(signal, rate, FREQ)
    assert within(result.thd_db, -59.6, 0.1)
    assert result.thd_db == pytest.approx(10 * np.log10(1.1e-6), abs=1e-6)
    assert result.thd_pct == pytest.approx(100 * np.sqrt(1.1e-6), rel=1e-6)
    assert result.harmonics_dbc[:2] == pytest.approx([-60, -70], abs=1e-6)
    assert max(result.harmonics_dbc[2:]) < -200


def test_doubled_harmonic_is_flagged():
    reference = distortion(*tone([-60, -70]), FREQ)
    doubled = distortion(*tone([-60 + 20 * np.log10(2), -70]), FREQ)
    assert doubled.harmonics_dbc[0] == pytest.approx(-53.98, abs=0.01)
    assert not within(doubled.thd_db, reference.thd_db, 0.1)
    assert doubled.thd_db == pytest.approx(10 * np.log10(4.1e-6), abs=1e-6)


def test_all_nine_harmonics_count():
    signal, rate = tone([-80] * 9)
    result = distortion(signal, rate, FREQ)
    assert result.thd_db == pytest.approx(-80 + 10 * np.log10(9), abs=1e-6)


def test_phase_of_the_record_does_not_matter():
    signal, rate = tone([-60, -70], cycles=9)
    shifted = distortion(signal[300:300 + 8 * POINTS], rate, FREQ)
    assert shifted.thd_db == pytest.approx(10 * np.log10(1.1e-6), abs=1e-6)


# ---------------------------------------------------------------- bad records

def test_non_coherent_record_fails():
    signal, rate = tone([-60, -70], cycles=8.3)
    with pytest.raises(MeasureError, match="not coherent"):
        distortion(signal, rate, FREQ)


def test_wrong_frequency_fails():
    # eight cycles of the stated frequency, but the tone is 1 % off it
    signal, rate = tone([-60, -70], extra=0.01)
    with pytest.raises(MeasureError, match="not periodic"):
        distortion(signal, rate, FREQ)


def test_unsettled_record_fails():
    signal, rate = tone([-60, -70])
    signal += 0.05 * np.exp(-np.arange(signal.size) / (2 * POINTS))
    with pytest.raises(MeasureError, match="not periodic"):
        distortion(signal, rate, FREQ)


def test_one_cycle_fails():
    signal, rate = tone([-60, -70], cycles=1)
    with pytest.raises(MeasureError, match="fewer than 2"):
        distortion(signal, rate, FREQ)


def test_sparse_record_fails():
    signal, rate = tone([-60, -70], points=32)
    with pytest.raises(MeasureError, match="points a cycle"):
        distortion(signal, rate, FREQ)


def test_short_run_fails():
    time = np.linspace(0, 1.5 / FREQ, 2000)
    with pytest.raises(MeasureError, match="fewer than 2"):
        resample(time, [np.sin(2 * np.pi * FREQ * time)], FREQ)


def test_coarse_run_fails():
    time = np.linspace(0, 8 / FREQ, 8 * 512 + 1)
    with pytest.raises(MeasureError, match="coarser"):
        resample(time, [np.sin(2 * np.pi * FREQ * time)], FREQ)


def test_resample_takes_last_whole_cycles():
    time = np.linspace(0.1 / FREQ, 8.2 / FREQ, 40000)
    (signal,), rate = resample(time, [np.sin(2 * np.pi * FREQ * time)], FREQ)
    assert rate == FREQ * POINTS
    assert signal.size == 8 * POINTS
    assert signal[0] == pytest.approx(np.sin(2 * np.pi * 0.2), abs=1e-4)


# ---------------------------------------------------------------- error against input

def bumps(vin, low_mv, high_mv):
    """Error bumps of the given heights at the two transition levels."""
    width = 0.1
    return (low_mv * np.exp(-((vin - 1.2) / width) ** 2)
            + high_mv * np.exp(-((vin - (VDD - 1.4)) / width) ** 2)) * 1e-3


def test_error_at_the_transitions():
    vin, rate = tone()
    slope = np.gradient(vin) * rate
    # a lag of 10 ns on top, which the rising and falling mean removes
    vout = vin + bumps(vin, 2.0, -3.0) - 10e-9 * slope
    error = buffer_error(vin, vout, VDD)
    assert error.low_mv == pytest.approx(2.0, abs=0.01)
    assert error.high_mv == pytest.approx(-3.0, abs=0.01)
    assert error.max_mv == pytest.approx(np.abs(vout - vin).max() * 1e3)
    assert error.max_mv > 3.0


def test_swapped_sign_is_told_apart():
    vin, _ = tone()
    error = buffer_error(vin, vin + bumps(vin, 2.0, -3.0), VDD)
    swapped = buffer_error(vin, vin - bumps(vin, 2.0, -3.0), VDD)
    assert swapped.low_mv == pytest.approx(-2.0, abs=0.01)
    assert swapped.high_mv == pytest.approx(3.0, abs=0.01)
    assert swapped.max_mv == pytest.approx(error.max_mv)
    assert np.sign(error.low_mv) != np.sign(swapped.low_mv)
    assert np.sign(error.high_mv) != np.sign(swapped.high_mv)


def test_error_needs_both_directions():
    vin = np.linspace(0.5, VDD - 0.5, 1000)
    with pytest.raises(MeasureError, match="never crosses 1.2 V falling"):
        level_error(vin, np.zeros_like(vin), 1.2)


def test_error_difference_on_other_time_points():
    time_a = np.linspace(0, 800e-6, 3001)
    time_b = np.linspace(0, 800e-6, 1601)
    error_a = 1e-3 * np.sin(2 * np.pi * time_a / 800e-6)
    error_b = 1e-3 * np.sin(2 * np.pi * time_b / 800e-6) + 0.2e-3 * (time_b > 300e-6)
    assert error_difference(time_a, error_a, time_b, error_b) == pytest.approx(0.2e-3, rel=1e-3)
    with pytest.raises(MeasureError, match="runs span"):
        error_difference(time_a[:-100], error_a[:-100], time_b, error_b)


# ---------------------------------------------------------------- decks with the stand-in

def run_bench(deck, folder, freq="1k"):
    """Run benches/crossover/DECK.sp in folder with the stand-in amplifier."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    (folder / "case.spice").write_text(
        f".param vdd={VDD} freq={freq}\n.include {CASES / 'crossover_standin.spice'}\n")
    result = subprocess.run(
        ["ngspice", "-b", str(ROOT / "benches" / "crossover" / f"{deck}.sp")],
        cwd=folder, capture_output=True, text=True, timeout=60)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture(scope="session")
def sine_folder(tmp_path_factory):
    return run_bench("sine", tmp_path_factory.mktemp("sine") / "tt_vdd_3.3_1k")


@pytest.fixture(scope="session")
def triangle_folder(tmp_path_factory):
    return run_bench("triangle", tmp_path_factory.mktemp("triangle") / "tt_vdd_3.3_triangle")


def standin_error(vin):
    excursion = vin - VDD / 2
    drive = vin + 2e-3 / AMPLITUDE * excursion ** 2 + 4 * 10 ** -3.5 / AMPLITUDE ** 2 * excursion ** 3
    # 1 Ohm out of the stand-in into 50 kOhm to VDD/2
    return drive - (drive - VDD / 2) / 50001 - vin


def test_sine_deck_with_standin(sine_folder):
    row = sine_run(sine_folder)
    assert row.note == ""
    assert (row.corner, row.vdd, row.stimulus) == ("tt", 3.3, "1 kHz sine")
    assert row.distortion.thd_db == pytest.approx(STANDIN_THD_DB, abs=0.02)
    assert row.error.low_mv == pytest.approx(standin_error(1.2) * 1e3, abs=1e-3)
    assert row.error.high_mv == pytest.approx(standin_error(VDD - 1.4) * 1e3, abs=1e-3)


def test_missing_raw_fails(sine_folder, tmp_path):
    folder = copy_run(sine_folder, tmp_path)
    (folder / "sine_tran.raw").unlink()
    row = sine_run(folder)
    assert row.error is None and row.distortion is None
    assert "raw file not found" in row.note


@pytest.mark.parametrize("damage, message", [
    (lambda data: data[: len(data) // 2], "cut short"),
    (lambda data: np.random.default_rng(3).bytes(5000), "unreadable"),
    (lambda data: data.replace(b"No. Points:", b"No. Pints:"), "raw file"),
])
def test_garbled_raw_fails(sine_folder, tmp_path, damage, message):
    folder = copy_run(sine_folder, tmp_path)
    raw = folder / "sine_tran.raw"
    raw.write_bytes(damage(raw.read_bytes()))
    row = sine_run(folder)
    assert row.error is None
    assert message in row.note


def test_failed_simulation_fails(sine_folder, tmp_path):
    folder = copy_run(sine_folder, tmp_path)
    with open(folder / "run.log", "a") as log:
        log.write("doAnalyses: TRAN:  Timestep too small; time = 1e-3, timestep = 1e-21\n")
    assert "Timestep too small" in sine_run(folder).note


def test_triangle_against_itself(triangle_folder, tmp_path):
    transistors = tmp_path / "transistors"
    transistors.mkdir()
    shutil.copy(triangle_folder / "triangle_tran.raw", transistors / "buffer_tran.raw")
    model, other, difference = held(triangle_folder, transistors)
    assert difference == 0
    assert model.error == other.error
    assert model.error.low_mv == pytest.approx(standin_error(1.2) * 1e3, abs=2e-3)


def test_triangle_without_transistors(triangle_folder, tmp_path, capsys):
    model, transistors, difference = held(triangle_folder, tmp_path)
    assert difference is None
    assert model.error is not None
    assert transistors.error is None and "raw file not found" in transistors.note
    assert main(["--held", str(triangle_folder), str(tmp_path)]) == 1
    assert "transistors" in capsys.readouterr().err


# ---------------------------------------------------------------- command line

def test_table_and_figure(sine_folder, triangle_folder, tmp_path, capsys):
    broken = tmp_path / "ff_cold_vdd_5.5_20k"
    broken.mkdir()
    (broken / "run.log").write_text("Error: no fitted card\n")
    transistors = tmp_path / "transistors"
    transistors.mkdir()
    shutil.copy(triangle_folder / "triangle_tran.raw", transistors / "buffer_tran.raw")
    table, png = tmp_path / "crossover.md", tmp_path / "crossover.png"

    status = main([str(sine_folder), str(broken), "--held", str(triangle_folder), str(transistors),
                   "--table", str(table), "--png", str(png)])
    out, err = capsys.readouterr()
    assert status == 1
    assert "no fitted card" in err
    assert "held_diff_max_mv = 0" in out

    rows = [line for line in table.read_text().splitlines() if line.startswith("| ")][1:]
    assert len(rows) == 4
    assert rows[0].startswith("| tt | 3.3 | 1 kHz sine | model |")
    assert "-59.6" in rows[0]
    assert rows[1].startswith("| ff_cold | 5.5 | 20 kHz sine | model |") and "failed: " in rows[1]
    assert "| transistors |" in rows[2]
    assert png.stat().st_size < 100e3


def test_all_good_exits_zero(sine_folder, tmp_path):
    assert main([str(sine_folder), "--table", str(tmp_path / "t.md")]) == 0


# ---------------------------------------------------------------- helpers

def copy_run(folder, tmp_path):
    return shutil.copytree(folder, tmp_path / folder.name)
