"""Ring mode check (design review R3).

The ring is right when exactly one edge circulates and each stage's two outputs
are in anti-phase. The caller gives one output per stage, `taps`, in the order
the edge travels and chosen so that each rises T/(2N) after the one before (for
a ring of non-inverting stages with one crossed link, OUTP of each stage; for
inverting stages, OUTP and OUTN alternately), and the complement of each,
`inv`, in the same order. With one edge, the 2N rising edges taps[0], ...,
taps[N-1], inv[0], ..., inv[N-1], taps[0], ... then follow one another at
T/(2N) in turn.

Figures of the check:
- lags: for each adjacent pair of that 2N sequence, the median time from a
  rising edge of the first to the next rising edge of the second, in units of
  T/(2N) (one edge: every lag near 1);
- edges: the sum of the 2N lags over the period T, which counts the edges
  circulating (one edge: 1; three edges: 3, the frequency about 3x);
- phase: for each stage, the median time from a rising edge of its tap to the
  next rising edge of its complement, in periods (anti-phase: 0.5; in phase: 0, read as 1 when the edges coincide);
- spread: the largest relative deviation of any output's frequency from the
  first tap's (one mode: every output at the same frequency).

A wrong mode or a stopped ring is a verdict (ModeResult.ok False, with its
reasons), not an exception; garbled input raises.
"""

from dataclasses import dataclass, field

import numpy as np

from .edges import HYSTERESIS, rising_edges
from .errors import InputError
from .freq import edges_in_window

LAG_TOL = 0.5      # each lag within 1 +- 0.5 of T/(2N)
EDGES_TOL = 0.1    # circulating edge count within 1 +- 0.1
PHASE_TOL = 0.25   # each complement's phase within 0.5 +- 0.25 of a period
FREQ_TOL = 0.01    # every output's frequency within 1 % of the first tap's
MIN_PERIODS = 4


@dataclass
class ModeResult:
    ok: bool
    stages: int
    reasons: list = field(default_factory=list)
    freq_hz: float = None
    lags: list = None     # 2N lags in units of T/(2N)
    edges: float = None   # circulating edges
    phase: list = None    # N complement phases, in periods
    spread: float = None  # largest relative frequency deviation

    @property
    def verdict(self):
        if self.ok:
            return "one edge, outputs in anti-phase"
        return "; ".join(self.reasons)


def _next_lag(a, b):
    """Median time from each edge of a to the next edge of b."""
    j = np.searchsorted(b, a, side="right")
    has_next = j < len(b)
    if not has_next.any():
        return np.nan
    return float(np.median(b[j[has_next]] - a[has_next]))


def _whole_period_freq(e):
    return (len(e) - 1) / (e[-1] - e[0])


def _check_inputs(t, taps, inv):
    if len(taps) != len(inv) or len(taps) < 2:
        raise InputError(
            f"the mode check needs the same number (at least 2) of taps and "
            f"complements, got {len(taps)} and {len(inv)}"
        )


def check_ring_mode(t, taps, inv, vdd, after, min_periods=MIN_PERIODS,
                    hysteresis=HYSTERESIS):
    """Check the ring's mode from its outputs after `after` (see the module)."""
    _check_inputs(t, taps, inv)
    n = len(taps)
    waves = list(taps) + list(inv)
    edges = [edges_in_window(rising_edges(t, w, vdd, hysteresis), after) for w in waves]
    stopped = [i for i, e in enumerate(edges) if len(e) - 1 < min_periods]
    if stopped:
        names = ", ".join(_label(i, n) for i in stopped)
        return ModeResult(False, n, [f"stopped: fewer than {min_periods} whole "
                                     f"periods after {after:g} s on {names}"])
    freqs = np.array([_whole_period_freq(e) for e in edges])
    f = freqs[0]
    lags = np.array([_next_lag(edges[i], edges[(i + 1) % (2 * n)]) for i in range(2 * n)])
    phase = np.array([_next_lag(edges[i], edges[n + i]) * f for i in range(n)])
    result = ModeResult(True, n, [], float(f), list(lags * f * 2 * n),
                        float(np.sum(lags) * f), list(phase),
                        float(np.max(np.abs(freqs / f - 1))))
    result.reasons = _reasons(result)
    result.ok = not result.reasons
    return result


def _label(i, n):
    return f"taps[{i}]" if i < n else f"inv[{i - n}]"


def _reasons(r):
    reasons = []
    if not abs(r.edges - 1) <= EDGES_TOL:  # a NaN fails too
        reasons.append(f"{r.edges:.2f} edges circulate, not 1")
    bad = [f"{_label(i, r.stages)}->{_label((i + 1) % (2 * r.stages), r.stages)} "
           f"{lag:.2f}" for i, lag in enumerate(r.lags) if not abs(lag - 1) <= LAG_TOL]
    if bad:
        reasons.append("lag pattern broken (lags in T/2N): " + ", ".join(bad))
    if any(abs(lag - (r.stages + 1)) <= LAG_TOL for lag in r.lags):
        reasons.append(f"a lag near {r.stages + 1} (T/2 + T/2N) suggests a tap given "
                       "with the wrong polarity: for inverting stages give OUTP and OUTN "
                       "alternately as taps")
    bad = [f"stage {i} {p:.2f}" for i, p in enumerate(r.phase) if not abs(p - 0.5) <= PHASE_TOL]
    if bad:
        reasons.append("outputs not in anti-phase (phase in periods): " + ", ".join(bad))
    if not r.spread <= FREQ_TOL:
        reasons.append(f"outputs' frequencies differ by up to {100 * r.spread:.2f} %")
    return reasons
