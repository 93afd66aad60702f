"""The converter's arithmetic, its trim rule and its look-up table's generator (the architecture,
section "Converter"; the design review, R1, R2, F4, G5 and the second review's cases 1 and 2).

Converter (rtl/jts_fdc.sv). P = 2^TRIM_P; M = {2, 3}[h] << (2 + m3) with h = TRIM_M[0] and
m3 = TRIM_M[3:1] (8 .. 1536). The estimation window is M prescaled oscillator cycles (f_p = f / P);
K is the reference cycles counted in it: floor or ceil of K_true = M f_ref / f_p, by phase. With p
K's leading one and b the bit below it, the table's index is {TRIM_P, g, h, b}, g = p - 3 - m3,
which places f_p within a factor of 1.5 (b = 0) or 4/3 (b = 1), whatever m3 is. An entry names
the slower counter and its stop count; the measured window ends when the slower counter reaches it
(at once if it already has), so the faster counter's count is N_fast and the resolution
r = 1 / (N_fast S), S = d ln f / dT (the specification, res_spread_pct).

Trim rule. A die is calibrated with the calibration word (P = 8, M = 1536: TRIM_P = 3,
TRIM_M = 15) at 10 and 60 C: f10, f60 = 8 N_OSC / N_REF x f_ref. Its slope s = ln(f60 / f10) / 50
names its class (the process, hence S: design review R2): each class is a corner's nominal die,
and a die takes the class whose slope lies nearest its own. The class gives TRIM_P (its row of the
table) and the shape of ln f(T), from which the die's f at 70 C is read off its two readings; M is
the smallest window that gives K_true >= K_MIN at 70 C. TRIM_P = 3 is the calibration word's row:
no class converts with it.

Generator. For each class, the dies that it must serve are the class's nominal die with f scaled by
2^(k/8), k = 0..7 (the design review, R1: every placement of a die within an octave). Each entry's
stop count is the one that holds r within the least band about 0.1 C over every (die, T, K) that
reaches it, T from 0 to 70 C, K both floor and ceil; its slower counter is the one that is slower
for most of them. Entries that no such die reaches are filled from the class's curve at the
entry's centre frequency (to -40 and 125 C), and left invalid (ERR) beyond. In row TRIM_P = 3,
every entry that a calibration reading can reach (any corner's die, any of the scales, 0 to 70 C)
has a stop count that ends the window with the estimation window (G5).
"""

import dataclasses
import math

import numpy as np

from .errors import MeasurementError

F_REF = 32768.0
TARGET_C = 0.1
CAL_TRIM_P, CAL_TRIM_M = 3, 15          # the calibration word: P = 8, M = 1536
CAL_TEMPS = (10.0, 60.0)
RANGE_C = (0.0, 70.0)                   # the specification's range
FILL_C = (-40.0, 125.0)                 # entries filled from a class's curve within this range
STOP_W = 10                             # stop counts 1 .. 1023
STOP_MAX = (1 << STOP_W) - 1
G_MIN, G_MAX = -10, 10                  # the table's rows of g
SCALES = tuple(2 ** (k / 8) for k in range(8))  # the design review's R1
CONV_TRIM_P = (0, 1, 2)                 # the rows that conversions use
# Handshake overheads of one conversion (rtl/jts_fdc.sv): START's synchroniser and the take
# (3 reference cycles), the release of the oscillator domain (1 reference cycle, then 3 prescaled
# cycles: two reset flops and the window's opening edge), the reference side's window opening and
# the end's flags through two flops (3 reference cycles): an estimate for the generator's time
# check; bench resolution measures the time itself.
OVERHEAD_REF, OVERHEAD_OSC = 7, 3
TIME_LIMIT_S = 10e-3                    # the specification, conversion_time
TIME_BUDGET_S = 9.0e-3                  # the generator's own bound, below the row's 10 ms


def m_len(trim_m):
    """M, the estimation window in prescaled cycles."""
    if not 0 <= trim_m <= 15:
        raise MeasurementError(f"TRIM_M = {trim_m} is not 0 .. 15")
    return (3 if trim_m & 1 else 2) << (2 + (trim_m >> 1))


def index(k, trim_m):
    """(g, h, b) of K, or None when K < 2 (the converter ends in ERR)."""
    if k < 2:
        return None
    p = int(k).bit_length() - 1
    return p - 3 - (trim_m >> 1), trim_m & 1, (int(k) >> (p - 1)) & 1


@dataclasses.dataclass
class Entry:
    valid: bool = False
    on_ref: bool = False        # the reference is the slower counter
    stop: int = 0
    source: str = "none"        # "dies", "fill", "calibration" or "none"
    worst_pct: float = None     # over the dies that reach it (source "dies")
    worst_ms: float = None
    reach: int = 0              # (die, T, K) points that reach it


class Curve:
    """ln f(T) of one die as a table on a fine grid (from the model), with S = d ln f / dT."""

    def __init__(self, temps_c, freqs_hz, scale=1.0):
        t = np.asarray(temps_c, float)
        f = np.asarray(freqs_hz, float) * scale
        if t.ndim != 1 or t.size < 3 or f.shape != t.shape or not (np.diff(t) > 0).all():
            raise MeasurementError("a curve needs rising temperatures and one f each")
        if not (f > 0).all() or not (np.diff(np.log(f)) > 0).all():
            raise MeasurementError("a curve's f must be positive and rise with temperature")
        self.t, self.lnf = t, np.log(f)

    def f(self, t_c):
        t = np.asarray(t_c, float)
        if (t < self.t[0] - 1e-9).any() or (t > self.t[-1] + 1e-9).any():
            raise MeasurementError(f"temperature outside the curve's {self.t[0]} .. {self.t[-1]} C")
        return np.exp(np.interp(t, self.t, self.lnf))

    def sens(self, t_c, step=0.5):
        return (np.log(self.f(np.asarray(t_c) + step)) - np.log(self.f(np.asarray(t_c) - step))) / (2 * step)

    def temp_of(self, f_hz):
        """T at which the curve has frequency f (inside its range), else None."""
        x = math.log(f_hz)
        if x < self.lnf[0] or x > self.lnf[-1]:
            return None
        return float(np.interp(x, self.lnf, self.t))


# ------------------------------------------------------------------------------------------------
# Trim rule


@dataclasses.dataclass
class TrimRule:
    """The rule's constants, one set a class (generated with the table; the datasheet prints them)."""
    names: list            # class names, e.g. the corners
    trim_p: list           # TRIM_P of each class
    slope: list            # s = ln(f60 / f10) / 50 of each class's nominal die, 1/C
    rise70: list           # (ln f(70) - ln f(60)) / (ln f(60) - ln f(10)) of each class's die
    k_min: list            # K_true at 70 C that M must give, each class
    half: list = None      # M's half step h of each class: 0 or 1, or None for either

    def classify(self, f10, f60):
        if not (f10 > 0 and f60 > f10):
            raise MeasurementError(f"calibration readings f10 = {f10}, f60 = {f60}: need 0 < f10 < f60")
        s = math.log(f60 / f10) / 50
        return min(range(len(self.names)), key=lambda c: abs(s - self.slope[c]))

    def pick(self, f10, f60):
        """(class, TRIM_P, TRIM_M) of a die from its two calibration readings."""
        c = self.classify(f10, f60)
        p = 1 << self.trim_p[c]
        f70 = f60 * math.exp(self.rise70[c] * math.log(f60 / f10))
        h = self.half[c] if self.half else None
        ms = [m for m in sorted(range(16), key=m_len) if h is None or (m & 1) == h]
        for trim_m in ms:
            if m_len(trim_m) * p * F_REF / f70 >= self.k_min[c]:
                return c, self.trim_p[c], trim_m
        return c, self.trim_p[c], ms[-1]


def calibration_f(curve, t_c):
    """The ideal calibration reading (the converter's own counts are bench resolution's)."""
    return float(curve.f(t_c))


# ------------------------------------------------------------------------------------------------
# One conversion, ideal: the generator's view (bench resolution runs the RTL itself)


def window_counts(entry, f_p, k, m):
    """(N_OSC, N_REF, time_s) of a conversion that takes `entry` at prescaled frequency f_p, with
    estimate K = k and window M = m."""
    if entry.on_ref:
        n_ref = np.maximum(entry.stop, k + 3)          # the ref side ends after it sees the estimate
        n_osc = n_ref * f_p / F_REF
        win = n_ref / F_REF
    else:
        n_osc = np.maximum(entry.stop, m + 1)
        n_ref = n_osc * F_REF / f_p
        win = n_osc / f_p
    return n_osc, n_ref, win + OVERHEAD_REF / F_REF + OVERHEAD_OSC / f_p


def points_of(curve, trim_p, trim_m, temps):
    """Every (T, f_p, S, K) of the die at the trim, K both floor and ceil of K_true."""
    f_p = curve.f(temps) / (1 << trim_p)
    s = curve.sens(temps)
    kt = m_len(trim_m) * F_REF / f_p
    out = []
    for k in (np.floor(kt), np.floor(kt) + 1):
        out.append((temps, f_p, s, k.astype(int)))
    return out


def best_stop(on_ref, f_p, s, k, m, time_budget):
    """The stop count with the least max |r / 0.1 - 1| over the points, within the time budget."""
    stops = np.arange(1, STOP_MAX + 1)[:, None]
    e = Entry(True, on_ref, 0)
    e.stop = stops
    n_osc, n_ref, t = window_counts(e, f_p[None, :], k[None, :], m[None, :])
    r = 1.0 / (np.maximum(n_osc, n_ref) * s[None, :])
    dev = np.abs(r / TARGET_C - 1).max(axis=1)
    tmax = t.max(axis=1)
    dev = np.where(tmax <= time_budget, dev, np.inf)
    if not np.isfinite(dev).any():  # none within the budget: the fastest (the report shows it)
        i = 0
    else:
        i = int(np.argmin(dev))
    return int(stops[i, 0]), float(100 * dev[i]), float(1e3 * tmax[i])


class Table:
    """The look-up table: entries[(tp, g, h, b)]."""

    def __init__(self):
        self.entries = {(tp, g, h, b): Entry() for tp in range(4) for g in range(G_MIN, G_MAX + 1)
                        for h in (0, 1) for b in (0, 1)}

    def get(self, tp, g, h, b):
        return self.entries.get((tp, g, h, b), Entry())


def bin_centre_fp(g, h, b):
    """The prescaled frequency at the centre (geometric) of entry (g, h, b)'s ideal band."""
    m_over_k_lo = 2.0 ** (-g) * (1 + h / 2) / (1 + b / 2)
    width = 1.5 if b == 0 else 4 / 3
    return F_REF * m_over_k_lo / math.sqrt(width)


def generate(class_curves, class_names, k_min, half=None, scales=SCALES, grid_c=0.1, only=None):
    """The table and the trim rule for classes (each a Curve over at least FILL_C, the model's
    nominal die at its corner). Returns (table, rule, dies) with dies the design set and their
    trims. With only = c, just class c's rows and dies (a search over one class's constants)."""
    n = len(class_curves)
    if n > len(CONV_TRIM_P):
        raise MeasurementError(f"{n} classes: the table has rows for {len(CONV_TRIM_P)}")
    rise = []
    slopes = []
    for cv in class_curves:
        l10, l60, l70 = np.log(cv.f([10.0, 60.0, 70.0]))
        slopes.append(float((l60 - l10) / 50))
        rise.append(float((l70 - l60) / (l60 - l10)))
    rule = TrimRule(list(class_names), list(CONV_TRIM_P[:n]), slopes, rise, list(k_min),
                    list(half) if half else [None] * n)
    temps = np.round(np.arange(RANGE_C[0], RANGE_C[1] + grid_c / 2, grid_c), 6)
    table = Table()
    dies = []
    for c, cv in enumerate(class_curves):
        if only is not None and c != only:
            continue
        pts = {}
        for sc in scales:
            die = Curve(cv.t, np.exp(cv.lnf), sc)
            f10, f60 = calibration_f(die, 10.0), calibration_f(die, 60.0)
            cls, tp, tm = rule.pick(f10, f60)
            dies.append({"class": c, "scale": sc, "picked_class": cls, "trim_p": tp, "trim_m": tm,
                         "curve": die})
            for t, f_p, s, k in points_of(die, tp, tm, temps):
                for i in range(len(t)):
                    idx = index(int(k[i]), tm)
                    if idx is None:
                        continue
                    key = (tp,) + idx
                    pts.setdefault(key, []).append((f_p[i], s[i], k[i], m_len(tm)))
        for key, lst in pts.items():
            a = np.array(lst, float)
            f_p, s, k, m = a[:, 0], a[:, 1], a[:, 2], a[:, 3]
            on_ref = bool(np.median(f_p) > F_REF)
            stop, dev, ms = best_stop(on_ref, f_p, s, k, m, TIME_BUDGET_S)
            if not (G_MIN <= key[1] <= G_MAX):
                raise MeasurementError(f"entry {key} is outside the table's rows of g")
            table.entries[key] = Entry(True, on_ref, stop, "dies", dev, ms, len(lst))
        # fill: entries of the class's rows that no design die reaches, from the class's curve
        tp = CONV_TRIM_P[c]
        wide = Curve(cv.t, np.exp(cv.lnf))
        for g in range(G_MIN, G_MAX + 1):
            for h in (0, 1):
                for b in (0, 1):
                    key = (tp, g, h, b)
                    if table.entries[key].valid:
                        continue
                    fp = bin_centre_fp(g, h, b)
                    t = wide.temp_of(fp * (1 << tp))
                    if t is None or not (FILL_C[0] + 1 <= t <= FILL_C[1] - 1):
                        continue
                    s = float(wide.sens(t))
                    n_fast = 1 / (TARGET_C * s)
                    on_ref = fp > F_REF
                    stop = n_fast * F_REF / fp if on_ref else n_fast * fp / F_REF
                    stop = int(min(max(round(stop), 1), STOP_MAX))
                    table.entries[key] = Entry(True, on_ref, stop, "fill")
    if only is not None:
        return table, rule, dies
    # calibration row: every entry that a calibration reading can reach ends with the estimate
    cal = {}
    for cv in class_curves:
        for sc in scales:
            die = Curve(cv.t, np.exp(cv.lnf), sc)
            for t, f_p, s, k in points_of(die, CAL_TRIM_P, CAL_TRIM_M, temps):
                for i in range(len(t)):
                    idx = index(int(k[i]), CAL_TRIM_M)
                    if idx is not None:
                        cal.setdefault((CAL_TRIM_P,) + idx, []).append(f_p[i])
    for key, fps in cal.items():
        on_ref = bool(np.median(fps) > F_REF)
        # stop 1 ends the window on the slower counter's first edge after the estimate
        table.entries[key] = Entry(True, on_ref, 1, "calibration", None, None, len(fps))
    return table, rule, dies


# ------------------------------------------------------------------------------------------------
# The ideal figures of a die (the generator's report; bench resolution judges the RTL's)


def die_figures(table, curve, trim_p, trim_m, temps):
    """Worst |r / 0.1 - 1| (%) and longest time (ms) of the die at the trim over temps, both K."""
    worst, longest, invalid = 0.0, 0.0, 0
    for t, f_p, s, k in points_of(curve, trim_p, trim_m, temps):
        for i in range(len(t)):
            idx = index(int(k[i]), trim_m)
            e = table.get(trim_p, *idx) if idx else Entry()
            if not e.valid:
                invalid += 1
                continue
            n_osc, n_ref, tt = window_counts(e, f_p[i], k[i], m_len(trim_m))
            r = 1 / (max(n_osc, n_ref) * s[i])
            worst = max(worst, 100 * abs(r / TARGET_C - 1))
            longest = max(longest, 1e3 * tt)
    return worst, longest, invalid


def calibration_figures(curve, temps):
    """Resolution (C) and time (ms) of the calibration reading over temps: the window is the
    estimation window, N_fast the larger of M = 1536 and K."""
    f = curve.f(temps)
    f_p = f / (1 << CAL_TRIM_P)
    m = m_len(CAL_TRIM_M)
    k = m * F_REF / f_p
    n_fast = np.maximum(m, k)
    r = 1 / (n_fast * curve.sens(temps))
    t = m / f_p + (OVERHEAD_REF + 3) / F_REF
    return float(r.max()), float(r.min()), float(1e3 * t.max())


# ------------------------------------------------------------------------------------------------
# The table as SystemVerilog


def svh(table, rule, header_lines):
    out = [f"// {line}" if line else "//" for line in header_lines]
    out += ["", f"localparam int JTS_LUT_STOP_W = {STOP_W};",
            "localparam int JTS_LUT_W      = JTS_LUT_STOP_W + 2;", "",
            "// {valid, slow_is_ref, stop}: the slower counter and its stop count; valid = 0 gives ERR.",
            "function automatic logic [JTS_LUT_W-1:0] jts_fdc_lut(",
            "    input logic [1:0] tp, input logic signed [6:0] g, input logic h, input logic b);",
            "  logic [JTS_LUT_W-1:0] r;",
            "  r = '0;",
            "  case ({tp, g, h, b})"]
    for (tp, g, h, b), e in sorted(table.entries.items()):
        if not e.valid:
            continue
        gbits = format(g & 0x7F, "07b")
        what = "ref" if e.on_ref else "osc"
        if e.source == "dies":
            note = f"worst {e.worst_pct:.1f} %, {e.worst_ms:.2f} ms"
        elif e.source == "fill":
            note = "filled from the class's curve"
        else:
            note = "calibration: ends with the estimate"
        out.append(f"    11'b{tp:02b}_{gbits}_{h}_{b}: r = {{1'b1, 1'b{int(e.on_ref)}, "
                   f"{STOP_W}'d{e.stop}}};  // tp {tp} g {g:+d} h {h} b {b}: on {what}, {note}")
    out += ["    default: r = '0;", "  endcase", "  return r;", "endfunction", ""]
    return "\n".join(out)
