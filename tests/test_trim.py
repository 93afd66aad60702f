"""Batch curve and two-point trim (design review R7)."""

import numpy as np
import pytest

from jts.errors import MeasurementError
from jts.trim import (TEMPS_C, batch_curve, read_sample, three_sigma,
                      untrimmed_spread_c)

T = np.array(TEMPS_C)


def f_nominal(temp_c):
    """A nominal ring: 140 kHz at 27 C, S about 3.5 %/C falling slowly."""
    d = np.asarray(temp_c, dtype=float) - 27.0
    return 140e3 * np.exp(0.035 * d - 5e-5 * d ** 2)


def test_fit_reads_the_nominal():
    g = batch_curve(T, f_nominal(T))
    np.testing.assert_allclose(g(np.log(f_nominal(T))), T, atol=0.05)
    r = read_sample(g, T, f_nominal(T))
    assert abs(r.inaccuracy_c) < 0.05 and abs(r.untrimmed_c) < 0.05
    assert r.extrap_c == 0.0 and r.extrap_lnf == 0.0


def test_order_of_rows_does_not_matter():
    order = [3, 0, 4, 1, 2]
    g = batch_curve(T[order], f_nominal(T)[order])
    r = read_sample(g, T[order], 1.1 * f_nominal(T)[order])
    np.testing.assert_allclose(r.temps_c, T)


def test_trim_is_exact_at_10_and_60():
    g = batch_curve(T, f_nominal(T))
    f = 0.93 * f_nominal(T) * np.exp(0.002 * (T - 35) + 1e-5 * (T - 35) ** 2)
    r = read_sample(g, T, f)
    e = dict(zip(T, r.error_c))
    assert abs(e[10.0]) < 1e-9 and abs(e[60.0]) < 1e-9
    worst = max((e[0.0], e[35.0], e[70.0]), key=abs)
    assert r.inaccuracy_c == worst


def test_sample_10c_outside_the_span_is_read_by_the_cubic():
    g = batch_curve(T, f_nominal(T))
    r = read_sample(g, T, f_nominal(T + 10.0))  # a sample that runs 10 C hot
    assert r.extrap_c == pytest.approx(10.0, abs=0.1)  # its 70 C point reads as 80 C
    assert r.extrap_lnf == pytest.approx(np.log(f_nominal(80.0) / f_nominal(70.0)))
    assert r.untrimmed_c == pytest.approx(10.0, abs=0.1)
    assert abs(r.inaccuracy_c) < 0.05  # merely offset: no false error after trim
    # a clamped reading would have put 70 C at the span's end, 60 C after trim:
    clamp = np.clip(np.log(f_nominal(T + 10.0)), g.lnf_lo, g.lnf_hi)
    t_clamped = 10 + 50 * (g(clamp) - g(clamp[1])) / (g(clamp[3]) - g(clamp[1]))
    assert t_clamped[-1] - 70.0 < -5.0


def test_sample_cold_side():
    g = batch_curve(T, f_nominal(T))
    r = read_sample(g, T, f_nominal(T - 10.0))
    assert r.extrap_c == pytest.approx(10.0, abs=0.1)
    assert abs(r.inaccuracy_c) < 0.05


def cubic_nominal():
    """Nominal points on G(u) = 35 + 40 u - 4 u^3, u = 0.7 (ln f - ln 140 kHz):
    monotonic over the nominal's span (|u| < 1), G' = 0 at u = +-1.826."""
    u_of_t = {}
    for temp in TEMPS_C:
        roots = np.roots([-4.0, 0.0, 40.0, 35.0 - temp])
        u_of_t[temp] = float(min(roots.real[np.abs(roots.imag) < 1e-12], key=abs))
    lnf = np.array([np.log(140e3) + u_of_t[x] / 0.7 for x in TEMPS_C])
    return np.exp(lnf)


def test_non_monotonic_beyond_the_span_raises():
    f = cubic_nominal()
    g = batch_curve(T, f)
    read_sample(g, T, f * np.exp(0.3 / 0.7))  # u up to about 1.27: still monotonic
    with pytest.raises(MeasurementError, match=r"not monotonic .*G' = 0 at ln f"):
        read_sample(g, T, f * np.exp(1.0 / 0.7))  # u up to about 1.97


def test_non_monotonic_nominal_raises():
    f = f_nominal(T)
    f[-1] = f[2]  # 70 C reads as slow as 35 C
    with pytest.raises(MeasurementError, match="not monotonic"):
        batch_curve(T, f)


def test_wrong_temperatures_raise():
    with pytest.raises(MeasurementError, match=r"one point at each of"):
        batch_curve([0, 10, 35, 60, 80], f_nominal(T))
    with pytest.raises(MeasurementError, match="finite and positive"):
        batch_curve(T, [1e5, 0, 1e5, 1e5, 1e5])


def test_three_sigma_and_untrimmed_spread():
    g = batch_curve(T, f_nominal(T))
    offsets = [-2.0, -1.0, 0.0, 1.0, 2.0]
    readings = [read_sample(g, T, f_nominal(T + dt)) for dt in offsets]
    sigma = np.std(offsets, ddof=1)
    assert untrimmed_spread_c(readings) == pytest.approx(3 * sigma, rel=0.02)
    lo, hi = three_sigma([-0.2, 0.0, 0.2])
    assert (lo, hi) == (pytest.approx(-0.6), pytest.approx(0.6))
    with pytest.raises(MeasurementError, match="at least two"):
        three_sigma([0.1])
