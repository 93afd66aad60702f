"""Wake-up time on a synthetic settling waveform with a known answer."""

import numpy as np
import pytest

from conftest import trapezoid
from jts.edges import rising_edges
from jts.errors import MeasurementError
from jts.wakeup import wakeup_time

VDD = 1.8
P = 10e-6            # final period
T0 = 50e-6           # EN rises
END = T0 + 2e-3
FIRST = T0 + 300e-6  # first rising edge of the oscillator
SETTLING = [1.5, 1.3, 1.15, 1.06, 1.03, 1.012, 0.995, 1.009]  # in P; 1.012 is the last outside 1 %


def waveform(periods_in_p):
    edges = FIRST + P * np.concatenate(([0.0], np.cumsum(periods_in_p)))
    edges = edges[edges < END - P]
    high = np.full(len(edges), P / 2)
    return trapezoid(edges, high, VDD, P / 50, 0.0, END), edges


def settling(n_total=200):
    return SETTLING + [1.0] * (n_total - len(SETTLING))


def test_known_answer():
    (t, v), _ = waveform(settling())
    w = wakeup_time(rising_edges(t, v, VDD), T0, END)
    expected = FIRST + P * sum(SETTLING[:6]) - T0  # end of the 1.012 P period
    assert w.wakeup_s == pytest.approx(expected, rel=1e-9)
    assert w.final_period_s == pytest.approx(P, rel=1e-9)


def test_late_glitch_moves_the_figure():
    periods = settling()
    periods[60] = 1.02
    (t, v), edges = waveform(periods)
    w = wakeup_time(rising_edges(t, v, VDD), T0, END)
    assert w.wakeup_s == pytest.approx(edges[61] - T0, rel=1e-9)


def test_settled_from_the_first_period():
    (t, v), edges = waveform([1.0] * 200)
    w = wakeup_time(rising_edges(t, v, VDD), T0, END)
    assert w.wakeup_s == pytest.approx(edges[1] - T0, rel=1e-9)


def test_fewer_than_17_periods():
    e = T0 + 1e-4 + P * np.arange(17)  # 16 periods
    with pytest.raises(MeasurementError, match="16 periods .* at least 17 needed"):
        wakeup_time(e, T0, END)
    assert wakeup_time(np.append(e, e[-1] + P), T0, END).periods == 17


def test_not_settled_at_the_end():
    e = T0 + 1e-4 + np.cumsum(P * (1 + 0.002 * np.arange(40)))  # drifting
    with pytest.raises(MeasurementError, match="not settled"):
        wakeup_time(e, T0, END)


def test_edges_before_t0_and_after_end_ignored():
    e = np.concatenate(([T0 - 3e-6], T0 + 1e-4 + P * np.arange(30), [END + 1e-6]))
    w = wakeup_time(e, T0, END)
    assert w.periods == 29
    assert w.wakeup_s == pytest.approx(1e-4 + P)
