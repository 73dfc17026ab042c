# ============================================================================
# test_window.py  window averages, buffer error and worst case
# ============================================================================

import itertools

import numpy as np
import pytest

from measure import MeasureError, max_error, window_mean, worst

# ---------------------------------------------------------------- window mean


def test_mean_weights_non_uniform_steps():
    # ten coarse steps then a hundred fine ones: a plain sample mean leans high
    t = np.unique(np.concatenate([np.linspace(0, 1, 11), np.linspace(1, 2, 101)]))
    y = 3 + 2 * t
    assert window_mean(t, y, 0.25, 1.75) == pytest.approx(5.0, abs=1e-12)
    assert np.mean(y[(t >= 0.25) & (t <= 1.75)]) > 5.5


def test_mean_of_pulse():
    t = np.array([0.0, 1.0, 1.0, 3.0, 3.0, 4.0])
    y = np.array([0.0, 0.0, 2.0, 2.0, 0.0, 0.0])
    assert window_mean(t, y, 0.5, 3.5) == pytest.approx(4.0 / 3.0, abs=1e-12)


@pytest.mark.parametrize("t1, t2", [(-1.0, 2.0), (1.0, 5.0), (2.0, 2.0), (3.0, 1.0)])
def test_window_outside_run_or_empty(t1, t2):
    t = np.linspace(0, 4, 9)
    with pytest.raises(MeasureError, match="window"):
        window_mean(t, np.ones_like(t), t1, t2)


# ---------------------------------------------------------------- buffer error

def test_max_error_after_start():
    t = np.linspace(0, 10, 101)
    inp = np.sin(t)
    out = inp - np.where(t < 2, 0.5, 0.01)
    out[70] += 0.03
    assert max_error(t, out, inp) == pytest.approx(0.5)
    assert max_error(t, out, inp, start=2.0) == pytest.approx(0.02)


def test_max_error_start_beyond_run():
    t = np.linspace(0, 10, 101)
    with pytest.raises(MeasureError, match="no samples"):
        max_error(t, t, t, start=11.0)


# ---------------------------------------------------------------- worst case

@pytest.mark.parametrize("values", [[5.8, 7.1], [7.1, 5.8], [6.2, 5.8, 7.1]])
def test_worst_in_any_order(values):
    for order in itertools.permutations(values):
        assert worst(order, "min") == 5.8
        assert worst(order, "max") == 7.1


def test_worst_refuses_nan_and_nothing():
    with pytest.raises(MeasureError, match="NaN"):
        worst([1.0, float("nan")], "min")
    with pytest.raises(MeasureError, match="NaN"):
        worst([float("nan"), 1.0], "max")
    with pytest.raises(MeasureError, match="no values"):
        worst([], "min")
