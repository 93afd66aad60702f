"""Segments of one run, settled frequency, charge per period and 10-90 % transitions, on synthetic
waveforms with known answers; swapped edges and garbled input raise."""

import numpy as np
import pytest

from conftest import trapezoid
from jts.edges import rising_edges, transitions
from jts.errors import InputError, MeasurementError
from jts.freq import charge_per_period, frequency, settled_frequency
from jts.segments import switch_time, windows

VDD = 1.8


def ramp(t, at, width=1e-6):
    """A 0-to-1 control that ramps up from `at` over `width`."""
    return np.clip((t - at) / width, 0.0, 1.0)


# --- control signals and windows


def test_switch_time_known():
    t = np.linspace(0, 10e-6, 1001)
    assert switch_time(t, ramp(t, 3e-6)) == pytest.approx(3.5e-6, abs=1e-12)


def test_switch_never_or_twice_raises():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasurementError, match="rises 0 and falls 0 times"):
        switch_time(t, np.zeros(len(t)), "seg1")
    pulse = ramp(t, 2e-6) - ramp(t, 5e-6)
    with pytest.raises(MeasurementError, match="rises 1 and falls 1 times"):
        switch_time(t, pulse)


def test_swapped_control_raises():
    """A control that falls (its polarity swapped) is no switch."""
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasurementError, match="rises 0 and falls 1 times"):
        switch_time(t, 1.0 - ramp(t, 3e-6), "seg1")


def test_windows_in_order():
    t = np.linspace(0, 10e-6, 1001)
    w = windows(t, [("a", ramp(t, 2e-6)), ("b", ramp(t, 6e-6))])
    assert w == [(0.0, pytest.approx(2.5e-6)), (pytest.approx(2.5e-6), pytest.approx(6.5e-6))]
    with pytest.raises(MeasurementError, match="b switches at .* not after"):
        windows(t, [("a", ramp(t, 6e-6)), ("b", ramp(t, 2e-6))])
    with pytest.raises(MeasurementError, match="at least one control"):
        windows(t, [])


def test_garbled_control_raises():
    t = np.linspace(0, 10e-6, 11)
    c = ramp(t, 3e-6)
    c[4] = np.nan
    with pytest.raises(InputError, match="finite"):
        switch_time(t, c)


# --- settled frequency of a segment


def square(edges, f, t_stop, ramp_s=None):
    ramp_s = ramp_s or 0.01 / f
    return trapezoid(edges, np.full(len(edges), 0.5 / f), VDD, ramp_s, 0.0, t_stop)


def test_settled_frequency_two_segments():
    """Two segments at known frequencies; the settling edges at each segment's start are left out,
    even when they are far off the final period."""
    f1, f2 = 101_234.0, 87_654.0
    e1 = 1e-6 + np.concatenate(([0.0, 3.0 / f1, 4.5 / f1], 6.0 / f1 + np.arange(20) / f1))
    start2 = e1[-1] + 0.3 / f1
    e2 = start2 + np.concatenate(([0.5 / f2, 2.2 / f2], 3.0 / f2 + np.arange(20) / f2))
    edges = np.concatenate((e1, e2))
    t, v = trapezoid(edges, np.full(len(edges), 0.3 / f1), VDD, 0.01 / f1, 0.0, e2[-1] + 1 / f2)
    e = rising_edges(t, v, VDD)
    m1 = settled_frequency(e, 0.0, start2, settle_edges=3)
    m2 = settled_frequency(e, start2, t[-1], settle_edges=2)
    assert m1.freq_hz == pytest.approx(f1, rel=1e-9) and m1.periods == 19
    assert m2.freq_hz == pytest.approx(f2, rel=1e-9) and m2.periods == 19
    m = settled_frequency(e, start2, t[-1], settle_edges=2, periods=16)
    assert (m.periods, m.freq_hz) == (16, pytest.approx(f2, rel=1e-9))
    # without the settling edges the first segment reads wrong: they are not periods of f1
    assert frequency(e, after=-1, before=start2).freq_hz != pytest.approx(f1, rel=1e-3)


def test_settled_frequency_too_few():
    e = np.arange(20) * 1e-6
    with pytest.raises(MeasurementError, match="20 edges .* after 4 settling edges, 15 whole "
                       "periods, at least 16 needed"):
        settled_frequency(e, -1.0, 1.0, settle_edges=4)
    with pytest.raises(MeasurementError, match="whole number"):
        settled_frequency(e, -1.0, 1.0, settle_edges=1.5)


def test_charge_per_period():
    f = 50_000.0
    edges = np.arange(30) / f
    t = np.linspace(0, edges[-1], 30001)
    i = 9e-9 + 4e-9 * np.sin(2 * np.pi * f * t)  # a ripple of whole periods averages out
    m = frequency(edges, after=-1, min_periods=16)
    assert charge_per_period(t, i, m) == pytest.approx(9e-9 / f, rel=1e-6)


# --- 10-90 % transitions


def test_transitions_known():
    """Rising ramps of 2 ns and falling ones of 1 ns: 10-90 % is 80 % of each."""
    f = 1e6
    t, v = [0.0], [0.0]
    for k in range(5):
        a = 1e-6 + k / f
        t += [a, a + 2e-9, a + 0.5 / f, a + 0.5 / f + 1e-9]
        v += [0.0, VDD, VDD, 0.0]
    t, v = np.array(t + [10e-6]), np.array(v + [0.0])
    tr = transitions(t, v, VDD)
    np.testing.assert_allclose(tr.rise_s, 1.6e-9, rtol=1e-9)
    np.testing.assert_allclose(tr.fall_s, 0.8e-9, rtol=1e-9)
    assert tr.worst_s == pytest.approx(1.6e-9)
    assert len(transitions(t, v, VDD, after=3e-6).rise_s) == 3


def test_transition_runt_is_not_a_transition():
    """A pulse that turns back below 90 % is no rising transition and not counted."""
    t = np.array([0, 1, 1.002, 1.5, 1.501, 3, 3.001, 3.5, 3.5005, 5]) * 1e-6
    v = np.array([0, 0, 1.2, 1.2, 0, 0, VDD, VDD, 0, 0])
    tr = transitions(t, v, VDD)
    np.testing.assert_allclose(tr.rise_s, [0.8e-9], rtol=1e-9)
    np.testing.assert_allclose(tr.fall_s, [0.4e-9], rtol=1e-9)


def test_transitions_swapped_levels_and_no_swing():
    t = np.linspace(0, 1e-6, 101)
    v = VDD * (t > 0.5e-6)
    with pytest.raises(MeasurementError, match="0 < low < high < 1"):
        transitions(t, v, VDD, low=0.9, high=0.1)
    with pytest.raises(MeasurementError, match="no complete falling swing"):
        transitions(t, v, VDD)  # it only rises
    with pytest.raises(MeasurementError, match="no complete rising swing"):
        transitions(t, 0.3 * v, VDD)  # a swing to 30 % of the supply is no logic edge


def test_transitions_garbled_input():
    t = np.array([0.0, 1.0, 1.0, 2.0])
    with pytest.raises(InputError, match="increase strictly"):
        transitions(t, np.zeros(4), VDD)
    with pytest.raises(MeasurementError, match="supply must be positive"):
        transitions(np.arange(4.0), np.zeros(4), 0.0)
