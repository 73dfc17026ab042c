# ============================================================================
# test_raw.py  raw file reading and damaged files
# ============================================================================

import numpy as np
import pytest

from conftest import cli, run_deck
from measure import MeasureError, read_raw
from measure.__main__ import main

AC_VECTORS = ["frequency", "v(out)", "v(inp)", "v(inn)", "vcm"]


def data_start(data):
    return data.index(b"Binary:\n") + len(b"Binary:\n")


def nan_at_first_output(data):
    # point 0, vector 1 (v(out)), real part of a complex value
    offset = data_start(data) + 16
    return data[:offset] + np.float64(np.nan).tobytes() + data[offset + 8:]


# ---------------------------------------------------------------- good files

def test_reads_ngspice_binary(good_run):
    ac = read_raw(good_run / "ac_0.raw", AC_VECTORS, "ac")
    assert ac["frequency"][0].real == pytest.approx(1.0)
    assert ac["vcm"][0].real == pytest.approx(0.3)
    assert abs(ac["v(inp)"][0] - ac["v(inn)"][0]) == pytest.approx(1.0)

    op = read_raw(good_run / "op_mid.raw", ["v(inp)", "v(inn)"], "op")
    assert (op["v(inp)"] - op["v(inn)"])[0] == pytest.approx(0.25e-3, abs=1e-12)


def test_names_ignore_case(good_run):
    tran = read_raw(good_run / "wakeup_tran.raw", ["TIME", "V(OUT)", "I(Vdd)"], "tran")
    assert set(tran) == {"time", "v(out)", "i(vdd)"}
    assert np.all(np.diff(tran["time"]) >= 0)


def test_reads_ngspice_ascii(good_run, tmp_path):
    folder = run_deck("buffer_tran", tmp_path, replace=[("set num_threads=1", "set num_threads=1\nset filetype=ascii")])
    assert (folder / "buffer_tran.raw").read_bytes().count(b"Values:\n") == 1
    ascii_run = read_raw(folder / "buffer_tran.raw", ["time", "v(out)"], "tran")
    binary_run = read_raw(good_run / "buffer_tran.raw", ["time", "v(out)"], "tran")
    for name in ascii_run:
        assert ascii_run[name] == pytest.approx(binary_run[name], rel=1e-12, abs=1e-15)


# ---------------------------------------------------------------- damaged files

FAULTS = {
    "empty":            (lambda data: b"",                              "empty"),
    "cut_in_header":    (lambda data: data[:100],                       "no plot with data"),
    "cut_at_data":      (lambda data: data[:data_start(data)],          "cut short"),
    "cut_in_data":      (lambda data: data[:data_start(data) + 1000],   "cut short"),
    "cut_one_byte":     (lambda data: data[:-1],                        "cut short"),
    "random_bytes":     (lambda data: np.random.default_rng(7).bytes(4000), "unreadable"),
    "trailing_bytes":   (lambda data: data + bytes(40),                 "bytes follow"),
    "points_garbled":   (lambda data: data.replace(b"No. Points: 201", b"No. Points: 2x1"), "unreadable"),
    "points_fewer":     (lambda data: data.replace(b"No. Points: 201", b"No. Points: 200"), "bytes follow"),
    "points_more":      (lambda data: data.replace(b"No. Points: 201", b"No. Points: 202"), "cut short"),
    "variables_more":   (lambda data: data.replace(b"No. Variables: 5", b"No. Variables: 6"), "declares 6"),
    "no_variables":     (lambda data: data.replace(b"Variables:\n", b"Varxables:\n"), "unreadable"),
    "no_binary_line":   (lambda data: data.replace(b"Binary:\n", b"Bxnary:\n"), "no plot with data"),
    "vector_missing":   (lambda data: data.replace(b"\tv(inn)\t", b"\tv(inx)\t"), "no vector v\\(inn\\)"),
    "nan_value":        (nan_at_first_output,                           "NaN"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_damaged_ac_file(fault, run_copy, capsys):
    damage, message = FAULTS[fault]
    path = run_copy / "ac_0.raw"
    path.write_bytes(damage(path.read_bytes()))

    with pytest.raises(MeasureError, match=message) as error:
        read_raw(path, AC_VECTORS, "ac")
    assert str(path) in str(error.value)

    assert main(["ac", str(run_copy)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.count("\n") == 1 and "ac_0.raw" in err


@pytest.mark.parametrize("cut", [200, 5000, -8])
def test_truncated_transient(cut, run_copy, capsys):
    path = run_copy / "buffer_tran.raw"
    path.write_bytes(path.read_bytes()[:cut])
    with pytest.raises(MeasureError, match="cut short|no plot"):
        read_raw(path, ["time", "v(out)", "v(inp)"], "tran")
    assert main(["buffer", str(run_copy)]) == 1
    assert capsys.readouterr().out == ""


def test_truncated_ascii(tmp_path):
    folder = run_deck("buffer_tran", tmp_path, replace=[("set num_threads=1", "set num_threads=1\nset filetype=ascii")])
    path = folder / "buffer_tran.raw"
    path.write_bytes(path.read_bytes()[:-300])
    with pytest.raises(MeasureError, match="end of file"):
        read_raw(path, ["time", "v(out)"], "tran")


def test_missing_file(run_copy, capsys):
    (run_copy / "wakeup_op.raw").unlink()
    with pytest.raises(MeasureError, match="wakeup_op.raw: raw file not found"):
        read_raw(run_copy / "wakeup_op.raw", ["v(out)"], "op")
    assert main(["wakeup", str(run_copy)]) == 1
    assert capsys.readouterr().out == ""


def test_wrong_analysis(run_copy):
    (run_copy / "wakeup_tran.raw").write_bytes((run_copy / "wakeup_op.raw").read_bytes())
    with pytest.raises(MeasureError, match="plot is 'Operating Point'"):
        read_raw(run_copy / "wakeup_tran.raw", ["time"], "tran")


def test_scale_written_twice(tmp_path):
    # with vmid first, v(mid) is the operating point's scale and ngspice repeats it
    folder = run_deck("offset_ops", tmp_path, replace=[
        ("vcommon cm  0   dc 0.3\nvmid    mid 0   dc 1.65", "vmid    mid 0   dc 1.65\nvcommon cm  0   dc 0.3"),
    ])
    with pytest.raises(MeasureError, match="v\\(mid\\) is listed twice"):
        read_raw(folder / "op_low.raw", ["v(inp)"], "op")


def test_command_line_damaged_run(run_copy):
    path = run_copy / "ac_1.raw"
    path.write_bytes(path.read_bytes()[:-100])
    result = cli("ac", run_copy)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ac_1.raw" in result.stderr and "cut short" in result.stderr
    assert len(result.stderr.splitlines()) == 1
