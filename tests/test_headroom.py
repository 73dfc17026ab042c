# ============================================================================
# test_headroom.py  fold margin table of the headroom runs
# ============================================================================

import pytest

from measure import MeasureError
from measure.headroom import main, read_case

MARGINS = {
    "top_source_margin_v":     0.161,
    "top_cascode_margin_v":    0.314,
    "bottom_cascode_margin_v": 0.209,
    "bottom_mirror_margin_v":  0.154,
}


def headroom_run(folder, corner="ff_hot", vdd="5.5", ibias="2u", margins=MARGINS):
    """A run folder as make block leaves it, with the given figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(
        f"* corner {corner}\n.temp 125\n.param vdd={vdd} ibias={ibias}\n")
    figures = "".join(f"{name} = {value}\n" for name, value in margins.items())
    (folder / "run.log").write_text("Circuit: headroom\n" + figures + "fold_margin_min_v = 0.154\n")
    return folder


# ---------------------------------------------------------------- known runs

def test_known_run(tmp_path):
    case = read_case(headroom_run(tmp_path / "run"))
    assert (case.corner, case.vdd, case.ibias) == ("ff_hot", 5.5, pytest.approx(2e-6))
    assert case.margins == tuple(MARGINS.values())
    assert case.least == 0.154
    assert case.budget == 0.15 and case.met


@pytest.mark.parametrize("corner, vdd, ibias, budget", [
    ("ff_hot", "5.5", "2.4u", 0.15),
    ("ff_hot", "5.5", "1.6u", 0.10),
    ("ff_hot", "3.0", "2u",   0.10),
    ("ff_cold", "5.5", "2u",  0.10),
])
def test_budget_of_each_case(tmp_path, corner, vdd, ibias, budget):
    assert read_case(headroom_run(tmp_path / "run", corner, vdd, ibias)).budget == budget


def test_table_and_status(tmp_path, capsys):
    good = headroom_run(tmp_path / "good")
    short = headroom_run(tmp_path / "short", corner="ss_cold", vdd="3.0",
                         margins=dict(MARGINS, top_source_margin_v=0.098))
    assert main([str(good)]) == 0
    out, _ = capsys.readouterr()
    assert "| ff_hot | 5.5 | 2 | 0.161 | 0.314 | 0.209 | 0.154 | 0.154 | 0.15 | met |" in out

    assert main([str(good), str(short)]) == 1
    out, err = capsys.readouterr()
    assert "| ss_cold | 3 | 2 | 0.098 |" in out and out.rstrip().endswith("| 0.10 | short |")
    assert "1 case(s) under their budget" in err


# ---------------------------------------------------------------- bad runs

def test_missing_log_fails(tmp_path):
    folder = headroom_run(tmp_path / "run")
    (folder / "run.log").unlink()
    with pytest.raises(MeasureError, match="run.log: no such file"):
        read_case(folder)


def test_missing_figure_fails(tmp_path):
    margins = {name: value for name, value in MARGINS.items() if name != "bottom_mirror_margin_v"}
    with pytest.raises(MeasureError, match="bottom_mirror_margin_v is not printed"):
        read_case(headroom_run(tmp_path / "run", margins=margins))


@pytest.mark.parametrize("text", ["nan", "0.1.2", "-", "inf"])
def test_garbled_figure_fails(tmp_path, text):
    with pytest.raises(MeasureError, match="number"):
        read_case(headroom_run(tmp_path / "run", margins=dict(MARGINS, top_cascode_margin_v=text)))


def test_garbled_header_fails(tmp_path, capsys):
    folder = headroom_run(tmp_path / "run")
    (folder / "corner.spice").write_text(".temp 27\n")
    assert main([str(folder)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "no corner name" in err
