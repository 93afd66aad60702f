"""Batch curve and two-point trim (the specification, section Figures,
"inaccuracy_c"; design review R7).

- The corner's batch curve G(ln f) is the least-squares cubic in ln f fitted
  to temperature against ln f of the nominal circuit at 0, 10, 35, 60, 70 C.
  G is defined everywhere: a sample outside the nominal's ln f span is read by
  the same polynomial (no clamping), and G must be monotonic over the whole
  span it is evaluated on, else the run fails.
- The extrapolation distance of a sample is, over its five points, the
  farthest any lies outside the nominal's ln f span, as a temperature on the
  nominal curve: |G(ln f) - G(nearest end of the span)|, in C (0 when every
  point lies inside). The same distance in ln f is kept beside it.
- Two-point trim: T_hat = 10 + 50 (G(ln f) - G(ln f10)) / (G(ln f60) - G(ln f10)),
  f10 and f60 the sample's own frequencies at 10 and 60 C; e(T) = T_hat - T
  is zero at 10 and 60 C. The figure inaccuracy_c is the signed e of largest
  magnitude among 0, 35 and 70 C.
- Untrimmed: the reading G(ln f) with no trim; untrimmed_c is its signed
  error of largest magnitude over the five temperatures, and the untrimmed
  spread over samples is 3 sigma of the reading at each temperature (the
  largest over the five).
"""

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

TEMPS_C = (0.0, 10.0, 35.0, 60.0, 70.0)
TRIM_C = (10.0, 60.0)
CHECK_C = (0.0, 35.0, 70.0)


def _five_points(temps_c, freqs_hz, what):
    """The points sorted by temperature; exactly one at each of TEMPS_C."""
    t = np.asarray(temps_c, dtype=float)
    f = np.asarray(freqs_hz, dtype=float)
    if t.shape != f.shape or sorted(t.tolist()) != list(TEMPS_C):
        raise MeasurementError(
            f"{what}: temperatures {t.tolist()}, must be one point at each of "
            f"{list(TEMPS_C)} C"
        )
    if not (np.isfinite(f).all() and (f > 0).all()):
        raise MeasurementError(f"{what}: frequencies must be finite and positive, got {f.tolist()}")
    order = np.argsort(t)
    return t[order], f[order]


@dataclass(frozen=True)
class BatchCurve:
    """G(ln f) = polynomial in (ln f - centre), coefficients highest power first."""

    coef: np.ndarray
    centre: float
    lnf_lo: float  # the nominal's ln f span
    lnf_hi: float

    def __call__(self, lnf):
        return np.polyval(self.coef, np.asarray(lnf, dtype=float) - self.centre)

    def check_monotonic(self, lo, hi):
        """Raise unless G' keeps one sign, never zero, over [lo, hi] (ln f)."""
        d = np.polyder(self.coef)
        ends = np.polyval(d, np.array([lo, hi]) - self.centre)
        roots = np.roots(d) if np.any(d) else np.array([])
        real = roots[np.abs(roots.imag) <= 1e-9 * (1 + np.abs(roots.real))].real + self.centre
        inside = real[(real >= lo) & (real <= hi)]
        if len(inside) or ends[0] * ends[1] <= 0:
            where = f" (G' = 0 at ln f = {inside[0]:.5g}, f = {np.exp(inside[0]):.5g} Hz)" if len(inside) else ""
            raise MeasurementError(
                f"batch curve G is not monotonic over ln f {lo:.5g} to {hi:.5g} "
                f"(f {np.exp(lo):.5g} to {np.exp(hi):.5g} Hz){where}"
            )

    def two_point(self, lnf, lnf10, lnf60):
        """The two-point trim onto G: T_hat = 10 + 50 (G(ln f) - G(ln f10)) / (G(ln f60) - G(ln f10)),
        with f10 and f60 the die's own readings at the trim temperatures."""
        g_a, g_b = (float(v) for v in self(np.array([lnf10, lnf60], dtype=float)))
        if g_b == g_a:
            raise MeasurementError("the readings at 10 and 60 C read the same on G: no two-point trim")
        return TRIM_C[0] + (TRIM_C[1] - TRIM_C[0]) * (self(lnf) - g_a) / (g_b - g_a)

    def extrapolation(self, lnf):
        """(C, ln f): how far the farthest point lies outside the nominal's span."""
        x = np.asarray(lnf, dtype=float)
        end = np.clip(x, self.lnf_lo, self.lnf_hi)
        return float(np.max(np.abs(self(x) - self(end)))), float(np.max(np.abs(x - end)))


def batch_curve(temps_c, freqs_hz):
    """Fit G to the nominal circuit's five points; raise if G is not
    monotonic over the nominal's own span."""
    t, f = _five_points(temps_c, freqs_hz, "nominal")
    lnf = np.log(f)
    centre = float(np.mean(lnf))
    curve = BatchCurve(np.polyfit(lnf - centre, t, 3), centre,
                       float(lnf.min()), float(lnf.max()))
    curve.check_monotonic(curve.lnf_lo, curve.lnf_hi)
    return curve


def _signed_worst(errors):
    return float(errors[np.argmax(np.abs(errors))])


@dataclass(frozen=True)
class SampleReading:
    temps_c: np.ndarray
    trimmed_c: np.ndarray      # T_hat at each temperature
    error_c: np.ndarray        # T_hat - T
    inaccuracy_c: float        # signed e of largest magnitude at 0, 35, 70 C
    untrimmed_c_each: np.ndarray  # G(ln f) - T, no trim
    untrimmed_c: float         # its signed value of largest magnitude
    extrap_c: float            # extrapolation distance, C on the nominal curve
    extrap_lnf: float          # the same, in ln f


def read_sample(curve, temps_c, freqs_hz):
    """Trim one mismatch sample onto the batch curve and read its errors."""
    t, f = _five_points(temps_c, freqs_hz, "sample")
    lnf = np.log(f)
    curve.check_monotonic(min(curve.lnf_lo, lnf.min()), max(curve.lnf_hi, lnf.max()))
    g = curve(lnf)
    t_hat = curve.two_point(lnf, lnf[t == TRIM_C[0]][0], lnf[t == TRIM_C[1]][0])
    error = t_hat - t
    untrimmed = g - t
    extrap_c, extrap_lnf = curve.extrapolation(lnf)
    return SampleReading(t, t_hat, error, _signed_worst(error[np.isin(t, CHECK_C)]),
                         untrimmed, _signed_worst(untrimmed), extrap_c, extrap_lnf)


def three_sigma(values):
    """(mean - 3 sigma, mean + 3 sigma) over samples; sigma with n - 1."""
    v = np.asarray(values, dtype=float)
    if v.size < 2 or not np.isfinite(v).all():
        raise MeasurementError(f"3 sigma needs at least two finite values, got {v.tolist()}")
    m, s = np.mean(v), np.std(v, ddof=1)
    return float(m - 3 * s), float(m + 3 * s)


def untrimmed_spread_c(readings):
    """The largest over temperature of 3 sigma (n - 1) of the untrimmed
    reading G(ln f) across samples."""
    if len(readings) < 2:
        raise MeasurementError(f"the spread needs at least two samples, got {len(readings)}")
    g = np.array([r.untrimmed_c_each + r.temps_c for r in readings])
    return float(np.max(3 * np.std(g, axis=0, ddof=1)))
