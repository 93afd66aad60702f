"""Edges and frequency: a known frequency is measured within 1e-6, noise does
not make double edges, too few periods raise."""

import numpy as np
import pytest

from conftest import trapezoid
from jts.edges import falling_edges, rising_edges
from jts.errors import InputError, MeasurementError
from jts.freq import frequency, window_mean

VDD = 1.8


def sine(f, t, vdd=VDD, phase=0.3):
    return vdd / 2 * (1 + np.sin(2 * np.pi * f * t + phase))


def test_known_frequency_sine():
    f = 137_531.7
    t = np.arange(0, 220 / f, 1 / (97.3 * f))  # sampling not commensurate with f
    e = rising_edges(t, sine(f, t), VDD)
    m = frequency(e, after=10 / f)
    assert m.periods >= 200
    assert m.freq_hz == pytest.approx(f, rel=1e-6)


def test_known_frequency_square_uneven_steps():
    f = 8_123.0
    rng = np.random.default_rng(1)
    edges = np.arange(1, 40) / f + 0.1 / f
    t, v = trapezoid(edges, np.full(len(edges), 0.5 / f), VDD, 0.02 / f, 0.0, 41 / f)
    # refine the vertex grid with random extra points on the straight segments
    extra = np.sort(rng.uniform(0, 41 / f, 5000))
    tt = np.union1d(t, extra)
    vv = np.interp(tt, t, v)
    m = frequency(rising_edges(tt, vv, VDD), after=0.5 / f)
    assert m.freq_hz == pytest.approx(f, rel=1e-6)
    np.testing.assert_allclose(falling_edges(tt, vv, VDD), edges + 0.5 / f, rtol=0, atol=1e-12)


def test_noise_makes_no_double_edges():
    f = 1e5
    rng = np.random.default_rng(7)
    t = np.arange(0, 50 / f, 1 / (400 * f))
    v = sine(f, t) + rng.normal(0, 0.02, len(t))  # 20 mV rms, within the band
    e = rising_edges(t, v, VDD)
    assert len(e) == 50 or len(e) == 49
    assert np.all(np.diff(e) > 0.9 / f)
    assert frequency(e, after=0).freq_hz == pytest.approx(f, rel=1e-3)


def test_start_inside_band_is_no_edge():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.9, 1.8, 0.0, 1.8, 1.8])
    np.testing.assert_allclose(rising_edges(t, v, VDD), [2.5])
    np.testing.assert_allclose(falling_edges(t, v, VDD), [1.5])


def test_small_swing_has_no_edges():
    t = np.linspace(0, 1e-3, 1000)
    v = 0.9 + 0.05 * np.sin(2 * np.pi * 1e4 * t)  # inside the +-90 mV band
    assert len(rising_edges(t, v, VDD)) == 0
    with pytest.raises(MeasurementError, match="0 whole periods"):
        frequency(rising_edges(t, v, VDD), after=0)


def test_too_few_periods():
    e = np.arange(10) * 1e-6
    with pytest.raises(MeasurementError, match=r"9 whole periods after -1 s, at least 16 needed"):
        frequency(e, after=-1)
    assert frequency(e, after=-1, min_periods=9).freq_hz == pytest.approx(1e6)


def test_window_and_exact_periods():
    e = np.arange(100) * 1e-6
    m = frequency(e, after=9.5e-6, before=60.5e-6)
    assert m.periods == 50
    assert (m.first_edge_s, m.last_edge_s) == (pytest.approx(10e-6), pytest.approx(60e-6))
    m = frequency(e, after=9.5e-6, periods=16)
    assert (m.periods, m.last_edge_s) == (16, pytest.approx(26e-6))
    with pytest.raises(MeasurementError, match="before it starts"):
        frequency(e, after=5e-6, before=1e-6)


def test_garbled_waveform_raises():
    t = np.array([0.0, 2.0, 1.0, 3.0])
    with pytest.raises(InputError, match="increase strictly"):
        rising_edges(t, np.zeros(4), VDD)
    with pytest.raises(InputError, match="finite"):
        rising_edges(np.arange(4.0), np.array([0, np.nan, 1, 2]), VDD)
    with pytest.raises(InputError, match="shape"):
        rising_edges(np.arange(4.0), np.zeros(3), VDD)


def test_window_mean():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 2.0, 2.0, 0.0])
    assert window_mean(t, y, 0.5, 2.5) == pytest.approx((0.5 * 1.5 + 2.0 + 0.5 * 1.5) / 2)
    with pytest.raises(MeasurementError, match="not inside the record"):
        window_mean(t, y, -1.0, 2.0)
