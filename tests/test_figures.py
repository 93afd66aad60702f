"""Resolution and temperature equivalents, against hand-worked numbers."""

import numpy as np
import pytest

from jts.errors import MeasurementError
from jts.resolution import res_spread_pct, resolution_c
from jts.temp_equiv import line_sensitivity, sensitivity, shift_c


def test_resolution():
    s = np.array([0.04, 0.035, 0.03])
    n = np.array([250, 300, 350])
    r = resolution_c(n, s)
    np.testing.assert_allclose(r, [0.1, 1 / 10.5, 1 / 10.5])
    assert res_spread_pct(r) == pytest.approx(100 * (1 - 1 / 1.05))
    assert res_spread_pct([0.125, 0.1]) == pytest.approx(25.0)


def test_resolution_bad_input():
    with pytest.raises(MeasurementError, match="N_fast must be finite and positive"):
        resolution_c([0, 10], [0.03, 0.03])
    with pytest.raises(MeasurementError, match="differ in shape"):
        resolution_c([10, 10], [0.03])
    with pytest.raises(MeasurementError, match="r must be"):
        res_spread_pct([])


def test_sensitivity_and_shift():
    s = 0.035
    f = 140e3
    assert sensitivity(f * np.exp(-2.5 * s), f * np.exp(2.5 * s)) == pytest.approx(s)
    assert shift_c(f, f * np.exp(0.3 * s), s) == pytest.approx(0.3)
    assert shift_c(f * np.exp(0.3 * s), f, s) == pytest.approx(0.3)
    with pytest.raises(MeasurementError, match="not positive"):
        sensitivity(2e5, 1e5)
    with pytest.raises(MeasurementError, match="finite positive frequency"):
        shift_c(0.0, 1e5, s)


def test_line_sensitivity():
    s = 0.035
    f = 140e3
    f16, f18, f20 = f * np.exp(-0.2 * 0.2 * s), f, f * np.exp(0.2 * 0.5 * s)
    assert line_sensitivity(f16, f18, f20, s) == pytest.approx(0.5)  # the larger step
    assert line_sensitivity(f20, f18, f16, s) == pytest.approx(0.5)
