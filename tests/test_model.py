# ============================================================================
# test_model.py  model parameter fits and the agreement figure
# ============================================================================

import numpy as np
import pytest

from measure import MeasureError
from measure import model

VDD  = 3.3
VCM  = np.linspace(0, VDD, 101)
FREQ = np.logspace(3, 9, 121)

# Typical-corner values, close to those the block runs give
KNOWN = {
    "tail_p": 8.5e-6, "tail_n": 8.5e-6, "gm_p": 42e-6, "gm_n": 43e-6,
    "law_p": 0.50, "law_n": 0.52,
    "on_n": 0.93, "width_n": 0.08, "on_p": 1.17, "width_p": 0.08,
    "sense_n": 0.90, "sense_width_n": 0.14, "sense_slope_n": 0.09,
    "sense_p": 1.15, "sense_width_p": 0.12, "sense_slope_p": 0.11,
}


def synthetic(params=KNOWN, boost=model.BOOST):
    return model.input_stage(VCM, VDD, params, boost)


def ugb(params, cc=2.1e-12):
    _, _, gm_p, gm_n = model.input_stage(VCM, VDD, params)
    return (gm_p + gm_n) / (2 * np.pi * cc)


# ---------------------------------------------------------------- input stage

def test_recovers_synthetic_gm_curve():
    fitted = model.fit_input(VCM, VDD, *synthetic())

    for name in ("tail_p", "tail_n", "gm_p", "gm_n"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=0.01), name
    for name in ("law_p", "law_n"):
        assert fitted[name] == pytest.approx(KNOWN[name], abs=0.01), name
    for name in ("on_n", "on_p", "sense_n", "sense_p"):
        assert fitted[name] == pytest.approx(KNOWN[name], abs=0.02), name
    for name in ("width_n", "width_p", "sense_width_n", "sense_width_p"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=0.15), name

    # the recovered stage gives the same bandwidth to well within the row's 10 %
    assert model.ugb_error_pct(ugb(fitted), ugb(KNOWN)) < 2.0


def test_sample_order_does_not_matter():
    order = np.random.default_rng(7).permutation(VCM.size)
    curves = [curve[order] for curve in synthetic()]
    fitted = model.fit_input(VCM[order], VDD, *curves)
    assert fitted["on_n"] == pytest.approx(KNOWN["on_n"], abs=0.02)
    assert fitted["tail_p"] == pytest.approx(KNOWN["tail_p"], rel=0.01)


def test_boost_mirror_drawn_one_to_two_is_flagged():
    # The fit holds the drawn 1:3 ratio, so a stage built 1:2 cannot be
    # matched in mid-range, where its PMOS tail carries twice It.
    faulty = synthetic(boost=2.0)
    fitted = model.fit_input(VCM, VDD, *faulty)
    _, _, gm_p, gm_n = faulty
    measured = (gm_p + gm_n) / (2 * np.pi * 2.1e-12)
    assert model.ugb_error_pct(ugb(fitted), measured) > 10.0


def test_doubled_gm_moves_the_fit():
    i_tp, i_tn, gm_p, gm_n = synthetic()
    fitted = model.fit_input(VCM, VDD, i_tp, i_tn, gm_p, 2 * gm_n)
    assert fitted["gm_n"] == pytest.approx(2 * KNOWN["gm_n"], rel=0.01)
    assert fitted["gm_p"] == pytest.approx(KNOWN["gm_p"], rel=0.01)


def test_swapped_current_sign_fails():
    i_tp, i_tn, gm_p, gm_n = synthetic()
    with pytest.raises(MeasureError, match="wrong sign"):
        model.fit_input(VCM, VDD, -i_tp, i_tn, gm_p, gm_n)


def test_flat_curve_fails():
    flat = np.full_like(VCM, 8.5e-6)
    with pytest.raises(MeasureError):
        model.fit_input(VCM, VDD, flat, flat, np.full_like(VCM, 40e-6), np.full_like(VCM, 40e-6))


def test_offset_fit():
    on_nmos, on_pmos, _, _ = model.fades(VCM, VDD, KNOWN)
    vos = -0.19e-3 + 0.08e-3 * (1 - on_nmos) + 0.06e-3 * (1 - on_pmos)
    fitted = model.fit_offset(VCM, VDD, vos, KNOWN)
    assert fitted["vos_mid"] == pytest.approx(-0.19e-3, abs=1e-7)
    assert fitted["vos_low"] == pytest.approx(0.08e-3, abs=1e-7)
    assert fitted["vos_high"] == pytest.approx(0.06e-3, abs=1e-7)


# ---------------------------------------------------------------- fold and output stage

def test_recovers_poles_and_zero():
    s = 1j * FREQ
    gm = 83e-6 * (0.5 + 0.5 / (1 + s / 10e6)) * (1 - s / 300e6) / (1 + s / 45e6)
    mirror, fold, zero = model.fit_poles(FREQ, gm)
    assert mirror == pytest.approx(10e6, rel=0.05)
    assert fold == pytest.approx(45e6, rel=0.10)
    assert zero == pytest.approx(300e6, rel=0.35)


def test_halved_mirror_pole_is_seen():
    s = 1j * FREQ
    gm = (0.5 + 0.5 / (1 + s / 5e6)) / (1 + s / 45e6)
    mirror, _, _ = model.fit_poles(FREQ, gm)
    assert mirror == pytest.approx(5e6, rel=0.05)


def branch(f, cc=2.1e-12, rz=8e3, delay=0.0, gm=1.4e-3):
    w = 2 * np.pi * f
    return 1j * w * cc / (1 + 1j * w * rz * cc) + 1j * w * gm * delay


def test_branch_of_cc_and_rz():
    f = np.logspace(2, 8, 121)
    cc, rz = model.fit_branch(f, branch(f))
    assert cc == pytest.approx(2.1e-12, rel=1e-3)
    assert rz == pytest.approx(8e3, rel=1e-3)


def test_branch_with_switch_delay_keeps_cc():
    # 0.1 ns on the driver's path reads as 0.14 pF beside Cc if not fitted apart
    f = np.logspace(2, 8, 121)
    cc, rz = model.fit_branch(f, branch(f, delay=0.1e-9))
    assert cc == pytest.approx(2.1e-12, rel=1e-2)
    assert rz == pytest.approx(8e3, rel=1e-2)


def test_branch_with_second_order_rolloff_fails():
    f = np.logspace(2, 8, 121)
    rolled = branch(f) / (1 + 1j * f / 3e6)
    with pytest.raises(MeasureError, match="fits Cc in series with Rz only"):
        model.fit_branch(f, rolled)


def test_branch_of_reversed_sign_fails():
    f = np.logspace(2, 8, 121)
    with pytest.raises(MeasureError, match="not positive"):
        model.fit_branch(f, -branch(f))


def test_rest_level_of_square_law_driver():
    v_out1 = np.linspace(1.1, 2.9, 361)
    drive = 5e-3 * np.clip(3.3 - v_out1 - 0.89, 0, None) ** 2
    current = 112e-6 - drive
    rest, slope = model.rest_level(v_out1, current)
    over = np.sqrt(112e-6 / 5e-3)
    assert rest == pytest.approx(3.3 - 0.89 - over, abs=1e-3)
    assert slope == pytest.approx(2 * 5e-3 * over, rel=0.02)


def test_rest_level_needs_one_crossing():
    v_out1 = np.linspace(1.1, 2.9, 361)
    with pytest.raises(MeasureError, match="crosses zero 0 times"):
        model.rest_level(v_out1, np.full_like(v_out1, 1e-6))


# ---------------------------------------------------------------- agreement figure

def test_ugb_error_known_answer():
    transistors = np.array([5.8, 5.7, 5.9])
    assert model.ugb_error_pct(transistors, transistors) == 0.0
    assert model.ugb_error_pct([5.8, 5.7, 6.49], transistors) == pytest.approx(10.0, rel=1e-3)


def test_factor_of_two_is_flagged_in_either_place():
    transistors = np.array([5.8, 5.7, 5.9, 6.1])
    first = np.array([11.6, 5.7, 5.9, 6.1])
    last = np.array([5.8, 5.7, 5.9, 3.05])
    assert model.ugb_error_pct(first, transistors) == pytest.approx(100.0)
    assert model.ugb_error_pct(last, transistors) == pytest.approx(50.0)


def test_ugb_error_refuses_mismatched_or_missing_steps():
    with pytest.raises(MeasureError, match="3 model steps against 2"):
        model.ugb_error_pct([1.0, 2.0, 3.0], [1.0, 2.0])
    with pytest.raises(MeasureError, match="missing or not positive"):
        model.ugb_error_pct([1.0, np.nan], [1.0, 2.0])
    with pytest.raises(MeasureError, match="missing or not positive"):
        model.ugb_error_pct([1.0, 2.0], [1.0, 0.0])


# ---------------------------------------------------------------- netlists and block runs

NETLIST = """* test netlist
.subckt sibrail INP INN OUT EN IBIAS VDD VSS
C0 out1 VSS 80f
C1 out1 OUT 5f
C2 top1 VSS 200f
C3 top2 VSS 200f
C4 bot1 VSS 90f
C5 bot2 VSS 90f
.ends
.subckt sibrail_fold TOP1 TOP2 BOT1 BOT2 OUT1 VBP VBPC VBNC VDD VSS
C0 OUT1 VSS 50f
C1 TOP1 VSS 150f
C2 TOP2 VSS 150f
C3 BOT1 VSS 60f
C4 BOT2 VSS 60f
.ends
.subckt sibrail_output OUT1 OUT VBN ENI VDD VSS
C0 OUT1 VSS 20f
.ends
.subckt sibrail_input INP INN BOT1 BOT2 TOP1 TOP2 VBN VBP VDD VSS
C0 TOP1 VSS 30f
C1 TOP2 VSS 30f
C2 BOT1 VSS 20f
C3 BOT2 VSS 20f
.ends
"""


def test_wire_capacitance_of_the_top_cell():
    wires = model.wire_capacitance(NETLIST)
    assert wires["OUT1"] == pytest.approx(15e-15)
    assert wires["TOP1"] == pytest.approx(20e-15)
    assert wires["BOT2"] == pytest.approx(10e-15)


def test_garbled_capacitor_fails():
    with pytest.raises(MeasureError, match="unreadable capacitance"):
        model.wire_capacitance(NETLIST.replace("C0 out1 VSS 80f", "C0 out1 VSS eighty"))


def test_missing_block_in_netlist_fails():
    text = NETLIST.split(".subckt sibrail_output")[0]
    with pytest.raises(MeasureError, match="no subcircuit sibrail_output"):
        model.wire_capacitance(text)


def test_missing_block_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="raw file not found"):
        model.input_fit(tmp_path, VDD, 101)
    with pytest.raises(MeasureError, match="raw file not found"):
        model.output_fit(tmp_path, VDD)


def test_garbled_block_run_fails(tmp_path):
    (tmp_path / "output_transfer.raw").write_text("Title: output\nPlotname: DC transfer\ngarbage\n")
    with pytest.raises(MeasureError):
        model.output_fit(tmp_path, VDD)


def test_command_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
