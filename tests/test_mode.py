"""Ring mode check (design review R3): one edge passes; three edges, outputs
in phase or swapped, and a stopped ring are verdict failures; garbled input
raises."""

import numpy as np
import pytest

from jts.errors import InputError
from jts.mode import check_ring_mode

N = 8
VREG = 0.9
TD = 1 / (2 * N * 140e3)  # stage delay of a one-edge ring at 140 kHz


def ring(edges=1, stages=N, td=TD, periods=14):
    """Tap of stage i: the wave of stage 0 delayed by i td; a ring with k
    edges has the period 2 N td / k."""
    period = 2 * stages * td / edges
    t = np.arange(0, periods * 2 * stages * td, td / 25)
    taps = [VREG / 2 * (1 + np.sin(2 * np.pi * (t - i * td) / period)) for i in range(stages)]
    inv = [VREG - x for x in taps]
    return t, taps, inv


def check(t, taps, inv):
    return check_ring_mode(t, taps, inv, VREG, after=2 * 2 * N * TD)


def test_one_edge_passes():
    r = check(*ring())
    assert r.ok, r.verdict
    assert r.freq_hz == pytest.approx(140e3, rel=1e-4)
    assert r.edges == pytest.approx(1.0, abs=1e-3)
    np.testing.assert_allclose(r.lags, 1.0, atol=1e-3)
    np.testing.assert_allclose(r.phase, 0.5, atol=1e-3)


def test_three_edges_flagged():
    r = check(*ring(edges=3, periods=30))
    assert not r.ok
    assert r.freq_hz == pytest.approx(3 * 140e3, rel=1e-4)
    assert r.edges == pytest.approx(3.0, abs=1e-2)
    assert "3.00 edges circulate, not 1" in r.verdict
    assert "lag pattern broken" in r.verdict


def test_outputs_in_phase_flagged():
    t, taps, _ = ring()
    r = check(t, taps, [x.copy() for x in taps])
    assert not r.ok
    assert "not in anti-phase" in r.verdict


def test_outp_outn_swapped_flagged():
    t, taps, inv = ring()
    taps[3], inv[3] = inv[3], taps[3]
    r = check(t, taps, inv)
    assert not r.ok
    assert "taps[2]->taps[3]" in r.verdict


def test_inverting_stages_given_as_outp_only_flagged():
    t, taps, inv = ring()
    taps, inv = ([inv[i] if i % 2 else taps[i] for i in range(N)],
                 [taps[i] if i % 2 else inv[i] for i in range(N)])
    r = check(t, taps, inv)
    assert not r.ok
    assert "wrong polarity" in r.verdict


def test_stopped_ring_is_a_verdict():
    t, taps, inv = ring()
    taps = [np.zeros_like(t) for _ in taps]
    inv = [np.full_like(t, VREG) for _ in inv]
    r = check(t, taps, inv)
    assert not r.ok and r.freq_hz is None
    assert r.verdict.startswith("stopped")


def test_one_stage_stuck_is_a_verdict():
    t, taps, inv = ring()
    inv[5] = np.full_like(t, VREG)
    r = check(t, taps, inv)
    assert not r.ok
    assert "inv[5]" in r.verdict


def test_garbled_input_raises():
    t, taps, inv = ring()
    with pytest.raises(InputError, match="same number"):
        check(t, taps, inv[:-1])
    taps[2] = taps[2].copy()
    taps[2][100] = np.nan
    with pytest.raises(InputError, match="finite"):
        check(t, taps, inv)
