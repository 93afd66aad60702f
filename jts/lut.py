"""The converter's arithmetic, its trim rule and its look-up table's generator (the architecture,
section "Converter"; the design review, R1, R2, F4, G5 and the second review's cases 1 and 2).

Converter (rtl/jts_fdc.sv). P = 2^TRIM_P; M = {2, 3}[h] << (2 + m3) with h = TRIM_M[0] and
m3 = TRIM_M[3:1] (8 .. 1536). The estimation window is M prescaled oscillator cycles (f_p = f / P);
K is the reference cycles counted in it: floor or ceil of K_true = M f_ref / f_p, by phase. With p
K's leading one and b the bit below it, the table's index is {TRIM_P, TRIM_M, p, b}: within one
pair of trim words, (p, b) places f_p within a factor of 1.5 (b = 0) or 4/3 (b = 1). An entry names
the slower counter and its stop count; the measured window ends when the slower counter reaches it
(at once if it already has), so the faster counter's count is N_fast and the resolution
r = 1 / (N_fast S), S = d ln f / dT (the specification, res_spread_pct).

Why the whole of TRIM_M is in the index. Dies of one class differ mostly by a scale of f. A die
twice as fast as another reaches a given f_p about ln 2 / S (some 20 C at tt) colder, where S is
larger, so the stop count that gives it 0.1 C there differs by about a fifth: an index that places
f_p alone (as {TRIM_P, p - 3 - m3, h, b} did) gives both dies one stop count. The trim rule cuts a
class's dies by f into groups and gives each group a pair of trim words (TRIM_P, TRIM_M) of its
own, so each pair has entries for its own dies.

Trim rule. A die is calibrated with the calibration word (P = 8, M = 1536: TRIM_P = 3,
TRIM_M = 15) at 10 and 60 C: f10, f60 = 8 N_OSC / N_REF x f_ref. Its slope s = ln(f60 / f10) / 50
names its class (the process, hence S: design review R2): each class is a corner's nominal die,
and a die takes the class whose slope lies nearest its own. The class gives the shape of ln f(T),
from which the die's f at 70 C is read off its two readings: f70 = f60 exp(rise70 ln(f60 / f10)).
The class's f70 edges cut its dies into groups; the die takes the trim words of its group (the
count of edges at or below its f70 indexes the class's pairs). TRIM_P = 3 is the calibration
word's row: no class converts with it.

Generator. Each class serves its nominal die with f scaled by SERVED[0] .. SERVED[1] (0.71 to
2.0). The groups (plan_groups) are cut at scales on a grid of 2^(1/32) (rtl/gen_lut.py asks for
2^(1/64)), each group with a pair of trim words of its own, from the rows that the generator allows
the class, P M rising with f: the cut whose worst deviation of any group is the least (fewer groups
where that costs at most PLAN_TOL_PCT), each group scored over its dies widened by ASSIGN_MARGIN
either way. The f70 edges are the cut scales times the nominal die's f70. The table's design dies
are the served scales, widened by ASSIGN_MARGIN at both ends, in steps of 2^(1/64); a design die
whose f70, moved by ASSIGN_MARGIN either way, would take another pair is designed into both, so
that a die near an edge is served whichever pair its readings give it. Each entry's stop count is
the one that holds r within the least band about 0.1 C over every (die, T, K) that reaches it, T
from 0 to 70 C, K both floor and ceil, the window's end at either count that the handshake allows
(floors), with every conversion within the time budget; its slower counter is the one that is
slower for most of them. Entries that those dies reach only within REACH_C beyond 0 to 70 C (a
die's shape a little off its class's, or a reading a little outside the range) are valid too,
each with the stop count of its own points. Dies up to a factor EXTEND beyond the served range take
the first or the last group's words; the bins that they reach and no served die does are filled
from the class's curve at the bin's centre (the group's dies' geometric centre): they convert, with
a resolution that is not designed. Every other entry is invalid (ERR). In row TRIM_P = 3, every
entry that a calibration reading of a die up to EXTEND beyond the served range can reach over the
same span has a stop count that ends the window with the estimation window (G5).
"""

import bisect
import dataclasses
import json
import math

import numpy as np

from .errors import MeasurementError

F_REF = 32768.0
TARGET_C = 0.1
CAL_TRIM_P, CAL_TRIM_M = 3, 15          # the calibration word: P = 8, M = 1536
CAL_TEMPS = (10.0, 60.0)
RANGE_C = (0.0, 70.0)                   # the specification's range
CURVE_C = (-40.0, 125.0)                # the class curves' span (model)
STOP_W = 10                             # stop counts 1 .. 1023
STOP_MAX = (1 << STOP_W) - 1
P_MAX = 15                              # K's leading one: the reference counter's 16 bits
SERVED = (2 ** -0.5, 2.0)               # dies served: f of the class's nominal die times these
DESIGN_STEPS = 64                       # design dies: the served scales in steps of 2^(1/64)
ASSIGN_MARGIN = 0.005                   # f70 moved by 0.5 % either way still finds its window designed
REACH_C = 2.0                           # entries valid from RANGE_C[0] - 2 C to RANGE_C[1] + 2 C
EXTEND = 2.0                            # dies beyond the served range by up to this factor convert
PLAN_TOL_PCT = 0.05                     # plan_groups: fewer groups where the worst rises by this at most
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


def index(k):
    """(p, b) of K: its leading one and the bit below it; None when K < 2 (the converter ends in
    ERR)."""
    if k < 2:
        return None
    p = int(k).bit_length() - 1
    return p, (int(k) >> (p - 1)) & 1


def index_array(k):
    """index() over an integer array: (p, b), with p = 0 where K < 2 (no entry)."""
    k = np.asarray(k, np.int64)
    p = np.zeros(k.shape, np.int64)
    for i in range(1, 63):
        p = np.where(k >> i > 0, i, p)
    b = np.where(p > 0, (k >> np.maximum(p - 1, 0)) & 1, 0)
    return p, b


@dataclasses.dataclass
class Entry:
    valid: bool = False
    on_ref: bool = False        # the reference is the slower counter
    stop: int = 0
    source: str = "none"        # "dies" (0 to 70 C), "reach" (only the band beyond), "fill"
                                # (dies beyond the served range), "calibration", "none"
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
    slope: list            # s = ln(f60 / f10) / 50 of each class's nominal die, 1/C
    rise70: list           # (ln f(70) - ln f(60)) / (ln f(60) - ln f(10)) of each class's die
    windows: list          # each class's trim words (TRIM_P, TRIM_M), one pair a group of dies,
                           # the slowest group's first
    edges_hz: list         # each class's f70 at the boundaries of its groups, rising (one fewer)

    def __post_init__(self):
        n = len(self.names)
        if not all(len(x) == n for x in (self.slope, self.rise70, self.windows, self.edges_hz)):
            raise MeasurementError("the trim rule needs every constant once for each class")
        seen = set()
        for c in range(n):
            w, e = [tuple(x) for x in self.windows[c]], self.edges_hz[c]
            if len(w) != len(e) + 1 or not all(len(x) == 2 and 0 <= x[0] <= 3 and 0 <= x[1] <= 15 for x in w):
                raise MeasurementError(f"class {self.names[c]}: {len(w)} pairs of trim words need "
                                       f"{len(w) - 1} edges, each pair TRIM_P 0 .. 3 and TRIM_M 0 .. 15 "
                                       f"(got {self.windows[c]}, {e})")
            if seen & set(w) or len(set(w)) != len(w):
                raise MeasurementError(f"class {self.names[c]}: a pair of trim words serves two groups")
            seen |= set(w)
            if any(b <= a for a, b in zip(e, e[1:])) or any(x <= 0 for x in e):
                raise MeasurementError(f"class {self.names[c]}: the f70 edges must rise (got {e})")
        self.windows = [[tuple(int(v) for v in x) for x in w] for w in self.windows]

    def classify(self, f10, f60):
        if not (f10 > 0 and f60 > f10):
            raise MeasurementError(f"calibration readings f10 = {f10}, f60 = {f60}: need 0 < f10 < f60")
        s = math.log(f60 / f10) / 50
        return min(range(len(self.names)), key=lambda c: abs(s - self.slope[c]))

    def f70(self, c, f10, f60):
        """The die's f at 70 C, read off its two readings with class c's shape."""
        return f60 * math.exp(self.rise70[c] * math.log(f60 / f10))

    def words_of(self, c, f70):
        """(TRIM_P, TRIM_M) of a die of class c whose f at 70 C is f70: its group's, the group
        given by how many of the class's edges lie at or below f70."""
        return self.windows[c][bisect.bisect_right(self.edges_hz[c], f70)]

    def pick(self, f10, f60):
        """(class, TRIM_P, TRIM_M) of a die from its two calibration readings."""
        c = self.classify(f10, f60)
        return (c,) + self.words_of(c, self.f70(c, f10, f60))


def load_rule(path):
    """The trim rule from its generated constants (rtl/jts_fdc_trim.json)."""
    try:
        with open(path) as fh:
            d = json.load(fh)
        return TrimRule(d["classes"], d["slope_per_c"], d["rise70"], d["windows"], d["f70_edges_hz"])
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise MeasurementError(f"{path}: the trim rule's constants can't be read ({e})") from None


def calibration_f(curve, t_c):
    """The ideal calibration reading (the converter's own counts are bench resolution's)."""
    return float(curve.f(t_c))


# ------------------------------------------------------------------------------------------------
# One conversion, ideal: the generator's view (bench resolution runs the RTL itself)


def floors(on_ref, f_p, k, m):
    """(earliest, latest) count of the slower counter at which the converter can end the window
    once it knows the entry (rtl/jts_fdc.sv): the estimation ends on the prescaled edge where the
    count reaches M, the reference side sees it three or four reference edges later and decides.
    On the reference, win_r can fall on the next edge: K + 3 to K + 5 (bench resolution's counts).
    On the oscillator, go_q rises one edge after the decision and reaches the oscillator side
    through two flops, which closes the window on the third prescaled edge after it: M + 3 plus
    the prescaled edges in those three to four reference periods, 3 rho to 4 rho (rho = f_p /
    f_ref). A stop count below the floor ends the window at the floor."""
    f_p, k, m = (np.asarray(x, float) for x in (f_p, k, m))
    if on_ref:
        return k + 3, k + 5
    rho = f_p / F_REF
    return m + 3 + np.floor(3 * rho), m + 3 + np.ceil(4 * rho)


def window_counts(entry, f_p, k, m, late=False):
    """(N_OSC, N_REF, time_s) of a conversion that takes `entry` at prescaled frequency f_p, with
    estimate K = k and window M = m; the window ends at the stop count or, where that is behind,
    at the earliest (late = False) or latest floor (floors)."""
    c = floors(entry.on_ref, f_p, k, m)[1 if late else 0]
    if entry.on_ref:
        n_ref = np.maximum(entry.stop, c)
        n_osc = n_ref * f_p / F_REF
        win = n_ref / F_REF
    else:
        n_osc = np.maximum(entry.stop, c)
        n_ref = n_osc * F_REF / f_p
        win = n_osc / f_p
    return n_osc, n_ref, win + OVERHEAD_REF / F_REF + OVERHEAD_OSC / f_p


def points_of(curve, trim_p, trim_m, temps):
    """(T, f_p, S, K) of the die at the trim as arrays, each temperature twice: K the floor and the
    ceil of K_true (the two that the start phase can give)."""
    t = np.asarray(temps, float)
    f_p = curve.f(t) / (1 << trim_p)
    s = curve.sens(t)
    kt = m_len(trim_m) * F_REF / f_p
    k = np.concatenate([np.floor(kt), np.floor(kt) + 1]).astype(np.int64)
    return np.tile(t, 2), np.tile(f_p, 2), np.tile(s, 2), k


def best_stop(on_ref, f_p, s, k, m, time_budget):
    """The stop count with the least max |r / 0.1 - 1| over the points, within the time budget:
    (stop, worst deviation %, longest time ms).

    Each point's count of the slower counter is max(stop, c) with c either of its floors (each
    point is taken at both), and N_fast S = that count times q = max(1, f_fast / f_slow) S; its
    time is that count over the slower clock's frequency plus the handshakes (window_counts).
    Points sorted by c: those with c <= stop scale
    with the stop count, the rest are fixed, so prefix and suffix extremes give every stop count's
    worst r and longest time at once (the same figures as window_counts point by point)."""
    f_p, s, k, m = (np.asarray(x, float) for x in (f_p, s, k, m))
    c = np.concatenate(floors(on_ref, f_p, k, m))
    f_p, s = np.tile(f_p, 2), np.tile(s, 2)
    if on_ref:
        q, f_slow = np.maximum(f_p / F_REF, 1.0) * s, np.full(f_p.shape, F_REF)
    else:
        q, f_slow = np.maximum(F_REF / f_p, 1.0) * s, f_p
    extra = OVERHEAD_REF / F_REF + OVERHEAD_OSC / f_p          # handshakes, each point's
    o = np.argsort(c, kind="stable")
    c, q, f_slow, extra = c[o], q[o], f_slow[o], extra[o]
    stops = np.arange(1, STOP_MAX + 1, dtype=float)
    n_in = np.searchsorted(c, stops, side="right")             # points with c <= stop: a prefix
    big = np.inf
    # prefix (scaling with the stop count): extremes of q, and of the time's parts
    q_lo = np.concatenate([[big], np.minimum.accumulate(q)])
    q_hi = np.concatenate([[-big], np.maximum.accumulate(q)])
    inv_f = np.concatenate([[-big], np.maximum.accumulate(1 / f_slow)])
    ex_p = np.concatenate([[-big], np.maximum.accumulate(extra)])
    # suffix (fixed at c): their r and time
    r_fix = 1 / (c * q)
    t_fix = c / f_slow + extra
    r_lo = np.concatenate([np.minimum.accumulate(r_fix[::-1])[::-1], [big]])
    r_hi = np.concatenate([np.maximum.accumulate(r_fix[::-1])[::-1], [-big]])
    t_hi = np.concatenate([np.maximum.accumulate(t_fix[::-1])[::-1], [-big]])
    with np.errstate(divide="ignore"):
        rmax = np.maximum(np.where(n_in > 0, 1 / (stops * q_lo[n_in]), -big), r_hi[n_in])
        rmin = np.minimum(np.where(n_in > 0, 1 / (stops * q_hi[n_in]), big), r_lo[n_in])
    dev = np.maximum(rmax / TARGET_C - 1, 1 - rmin / TARGET_C)
    # the prefix's longest time: stop / f_slow + extra, each at its worst (a bound that is exact
    # when one point holds both, as on the oscillator, where f_slow = f_p, or on the reference,
    # where f_slow is f_ref for all)
    tmax = np.maximum(np.where(n_in > 0, stops * inv_f[n_in] + ex_p[n_in], -big), t_hi[n_in])
    ok = tmax <= time_budget
    if not ok.any():  # none within the budget: the fastest (the report shows it)
        j = 0
    else:
        j = int(np.argmin(np.where(ok, dev, np.inf)))
    return int(stops[j]), float(100 * dev[j]), float(1e3 * tmax[j])


class Table:
    """The look-up table: entries[(tp, tm, p, b)], invalid where absent."""

    def __init__(self):
        self.entries = {}

    def get(self, tp, tm, p, b):
        return self.entries.get((tp, tm, p, b), Entry())


def design_scales(served=SERVED, steps=DESIGN_STEPS):
    """The design dies' scales: the served range in steps of 2^(1 / steps), both ends in."""
    k0 = math.floor(steps * math.log2(served[0]) + 1e-9)
    k1 = math.ceil(steps * math.log2(served[1]) - 1e-9)
    return tuple(2 ** (k / steps) for k in range(k0, k1 + 1))


def bin_centre_fp(trim_m, p, b):
    """The prescaled frequency at the geometric centre of bin (p, b) with window TRIM_M."""
    if not 1 <= p <= P_MAX:
        raise MeasurementError(f"bin p = {p}: K's leading one is 1 .. {P_MAX}")
    lo, hi = (2 + b) << (p - 1), (3 + b) << (p - 1)     # K in [lo, hi)
    return m_len(trim_m) * F_REF / math.sqrt(lo * hi)


def _fill(table, tp, tm, keys, wide, centre):
    """Entries (tp, tm, p, b) for the bins `keys` that the table does not hold, from the class's
    curve `wide` scaled by `centre` at each bin's centre frequency: N_fast = 1 / (0.1 C S) there."""
    for p, b in sorted(keys):
        if (tp, tm, p, b) in table.entries:
            continue
        fp = bin_centre_fp(tm, p, b)
        t = wide.temp_of(fp * (1 << tp) / centre)
        if t is None or not (wide.t[0] + 1 <= t <= wide.t[-1] - 1):
            continue
        n_fast = 1 / (TARGET_C * float(wide.sens(t)))
        on_ref = fp > F_REF
        stop = n_fast * F_REF / fp if on_ref else n_fast * fp / F_REF
        table.entries[(tp, tm, p, b)] = Entry(True, on_ref, int(min(max(round(stop), 1), STOP_MAX)), "fill")


def _rule_of(class_curves, class_names, plans):
    rise, slopes, windows, edges = [], [], [], []
    for cv, (wins, scale_edges) in zip(class_curves, plans):
        l10, l60, l70 = np.log(cv.f([10.0, 60.0, 70.0]))
        slopes.append(float((l60 - l10) / 50))
        rise.append(float((l70 - l60) / (l60 - l10)))
        windows.append([(int(tp), int(tm)) for tp, tm in wins])
        edges.append([float(e * math.exp(l70)) for e in scale_edges])
    return TrimRule(list(class_names), slopes, rise, windows, edges)


def _windows(rule, c, die, margin):
    """The die's trim words and every pair that its f70, moved by `margin` either way, would take."""
    f10, f60 = calibration_f(die, 10.0), calibration_f(die, 60.0)
    if rule.classify(f10, f60) != c:
        raise MeasurementError(f"a scaled die of class {rule.names[c]} reads as another class")
    f70 = rule.f70(c, f10, f60)
    return rule.words_of(c, f70), sorted({rule.words_of(c, f70 * x) for x in (1 - margin, 1, 1 + margin)})


class GroupScorer:
    """The ideal figures of one group of a class's dies at one pair of trim words, for the search
    over the trim rule's groups: the dies are the class's nominal die (curve) scaled by
    2^(k / steps); each die's points at each TRIM_M are computed once."""

    def __init__(self, curve, trim_p, temps, steps=DESIGN_STEPS, time_budget=TIME_BUDGET_S):
        self.curve, self.trim_p, self.temps, self.steps = curve, trim_p, temps, steps
        self.budget = time_budget
        self._pts, self._score = {}, {}

    def points(self, k, tm):
        """{(p, b): (f_p, S, K)} of die k at TRIM_M tm, or None where some K < 2 or overflows."""
        if (k, tm) not in self._pts:
            die = Curve(self.curve.t, np.exp(self.curve.lnf), 2 ** (k / self.steps))
            t, f_p, s, kk = points_of(die, self.trim_p, tm, self.temps)
            p, b = index_array(kk)
            if (p == 0).any() or (p > P_MAX).any():
                self._pts[(k, tm)] = None
            else:
                self._pts[(k, tm)] = {pb: (f_p[i], s[i], kk[i]) for pb in set(zip(p.tolist(), b.tolist()))
                                      for i in [(p == pb[0]) & (b == pb[1])]}
        return self._pts[(k, tm)]

    def score(self, k_lo, k_hi, tm):
        """(worst deviation %, longest ms) of the table's best entries for dies k_lo .. k_hi at
        TRIM_M tm; None where a die has K < 2 or beyond the counter, or no stop count keeps every
        conversion within the time budget."""
        key = (k_lo, k_hi, tm)
        if key not in self._score:
            acc = {}
            for k in range(k_lo, k_hi + 1):
                pts = self.points(k, tm)
                if pts is None:
                    self._score[key] = None
                    return None
                for pb, v in pts.items():
                    acc.setdefault(pb, []).append(v)
            worst, longest = 0.0, 0.0
            for pb, vs in acc.items():
                f_p, s, kk = (np.concatenate(x) for x in zip(*vs))
                on_ref = bool(np.median(f_p) > F_REF)
                _, dev, ms = best_stop(on_ref, f_p, s, kk, np.full(len(f_p), m_len(tm)), self.budget)
                worst, longest = max(worst, dev), max(longest, ms)
            self._score[key] = None if longest > 1e3 * self.budget else (worst, longest)
        return self._score[key]


def plan_groups(scorers, taken=(), served=SERVED, grid=32, max_width=20, margin=ASSIGN_MARGIN,
                tol=PLAN_TOL_PCT):
    """The trim rule's groups for one class: the served dies (widened by the margin at both ends)
    cut at edges on a grid of 2^(1/grid) into groups, each with trim words (TRIM_P, TRIM_M) of its
    own, from the rows that `scorers` hold ({TRIM_P: GroupScorer}) and not in `taken` (other
    classes' pairs), with P M rising with f. Among the cuts whose worst deviation of any group lies
    within tol of the least, the one with the fewest groups (fewer entries in the table), then the
    least worst. Each group is scored over its dies widened by the margin either way. Returns
    (worst %, [(TRIM_P, TRIM_M) of each group], scale edges)."""
    lo_g = math.floor(grid * math.log2(served[0]) + 1e-9)
    hi_g = math.ceil(grid * math.log2(served[1]) - 1e-9)
    st = next(iter(scorers.values())).steps
    k_end = (math.ceil(st * (math.log2(served[0]) + math.log2(1 - margin)) - 1e-9),
             math.floor(st * (math.log2(served[1]) + math.log2(1 + margin)) + 1e-9))
    pairs = sorted(((tp, tm) for tp in scorers for tm in range(16) if (tp, tm) not in set(taken)),
                   key=lambda w: (m_len(w[1]) << w[0], w))
    order = {w: i for i, w in enumerate(pairs)}

    def dies(i, j):
        a = math.ceil(st * (i / grid + math.log2(1 - margin)) - 1e-9)
        b = math.floor(st * (j / grid + math.log2(1 + margin)) + 1e-9)
        return max(a, k_end[0]), min(b, k_end[1])

    def later(prev, w):           # P M strictly rising along the groups
        return prev is None or (m_len(w[1]) << w[0]) > (m_len(prev[1]) << prev[0])

    # best[(grid point, last pair, groups)] = (worst, path)
    best = {(lo_g, None, 0): (0.0, [])}
    for j in range(lo_g + 1, hi_g + 1):
        for i in range(max(lo_g, j - max_width), j):
            starts = [(pw, n, v) for (ii, pw, n), v in best.items() if ii == i]
            for w in pairs:
                if not any(later(pw, w) for pw, _, _ in starts):
                    continue
                got = scorers[w[0]].score(*dies(i, j), w[1])
                if got is None:
                    continue
                for pw, n, (worst, path) in starts:
                    if not later(pw, w):
                        continue
                    key, cand = (j, w, n + 1), (max(worst, got[0]), path + [(i, j, w)])
                    if key not in best or cand[0] < best[key][0]:
                        best[key] = cand
    ends = [(n, v[0], [order[x[2]] for x in v[1]], v[1]) for (j, _, n), v in best.items() if j == hi_g]
    if not ends:
        raise MeasurementError("no cut of the served dies into groups keeps every conversion within "
                               "the time budget with K >= 2")
    least = min(e[1] for e in ends)
    n, worst, _, path = min(e for e in ends if e[1] <= least + tol)
    return worst, [w for _, _, w in path], [2 ** (j / grid) for _, j, _ in path[:-1]]


def generate(class_curves, class_names, plans, served=SERVED, steps=DESIGN_STEPS, grid_c=0.1,
             margin=ASSIGN_MARGIN):
    """The table and the trim rule for classes (each a Curve of the class's nominal die, from the
    model, over at least 0 to 70 C) and their plans (each (words, scale edges): the (TRIM_P,
    TRIM_M) of each group of dies, slowest first, and the scales of the nominal die's f between
    groups, as plan_groups gives them). Returns (table, rule, dies): dies, the design dies with
    their trim words ("trim_p", "trim_m": the rule's; "words": every pair designed for them)."""
    n = len(class_curves)
    if not 0 < served[0] < 1 < served[1]:
        raise MeasurementError(f"served range {served}: it must hold the nominal die (scale 1)")
    if len(plans) != n:
        raise MeasurementError(f"{n} classes and {len(plans)} plans")
    rule = _rule_of(class_curves, class_names, plans)
    scales = design_scales((served[0] * (1 - margin), served[1] * (1 + margin)), steps)
    temps = np.round(np.arange(RANGE_C[0], RANGE_C[1] + grid_c / 2, grid_c), 6)
    band = np.round(np.concatenate([np.arange(RANGE_C[0] - REACH_C, RANGE_C[0] - grid_c / 2, grid_c),
                                    np.arange(RANGE_C[1] + grid_c, RANGE_C[1] + REACH_C + grid_c / 2, grid_c)]), 6)
    table, dies = Table(), []
    for c in range(n):
        cv = class_curves[c]
        pts = ({}, {})                               # (design: 0 to 70 C, the reach band beyond)
        for sc in scales:
            die = Curve(cv.t, np.exp(cv.lnf), sc)
            w0, ws = _windows(rule, c, die, margin)
            if served[0] <= sc <= served[1]:
                dies.append({"class": c, "scale": sc, "trim_p": w0[0], "trim_m": w0[1], "words": ws,
                             "curve": die})
            for tp, tm in ws:
                for where, tt in zip(pts, (temps, band)):
                    t, f_p, s, k = points_of(die, tp, tm, tt)
                    p, b = index_array(k)
                    if (p == 0).any() or (p > P_MAX).any():
                        raise MeasurementError(
                            f"class {rule.names[c]}, die x{sc:.4f}, TRIM_M {tm}: K < 2 or beyond the "
                            f"reference counter at {t[(p == 0) | (p > P_MAX)].min():g} C")
                    for pb in set(zip(p.tolist(), b.tolist())):
                        i = (p == pb[0]) & (b == pb[1])
                        acc = where.setdefault((tp, tm) + pb, [[], [], [], []])
                        for lst, v in zip(acc, (f_p[i], s[i], k[i], np.full(i.sum(), m_len(tm)))):
                            lst.append(v)
        # entries reached from 0 to 70 C: their stop counts from those points alone; entries
        # reached only in the band beyond: from theirs
        for key, acc in list(pts[0].items()) + [(k, a) for k, a in pts[1].items() if k not in pts[0]]:
            f_p, s, k, m = (np.concatenate(a) for a in acc)
            on_ref = bool(np.median(f_p) > F_REF)
            stop, dev, ms = best_stop(on_ref, f_p, s, k, m, TIME_BUDGET_S)
            src = "dies" if key in pts[0] else "reach"
            table.entries[key] = Entry(True, on_ref, stop, src, dev, ms, len(f_p))
        # dies beyond the served range take the first or the last group's words: the bins they
        # reach, up to a factor EXTEND beyond, filled from the class's curve (their resolution is
        # not designed: they convert, no more)
        wide = Curve(cv.t, np.exp(cv.lnf))
        for words, lo, hi in ((rule.windows[c][0], served[0] / EXTEND, served[0]),
                              (rule.windows[c][-1], served[1], served[1] * EXTEND)):
            mine = [d["scale"] for d in dies if d["class"] == c and (d["trim_p"], d["trim_m"]) == words]
            centre = math.exp(float(np.mean(np.log(mine))))
            keys = set()
            for sc in design_scales((lo, hi), steps):
                t, f_p, s, k = points_of(Curve(cv.t, np.exp(cv.lnf), sc), *words, np.concatenate([temps, band]))
                p, b = index_array(k)
                keys |= {pb for pb in zip(p.tolist(), b.tolist()) if 1 <= pb[0] <= P_MAX}
            _fill(table, *words, keys, wide, centre)
    # calibration row: every entry that a calibration reading can reach (0 to 70 C and the band
    # beyond, the served dies and those up to EXTEND beyond) ends with the estimate
    cal = {}
    for cv in class_curves:
        for sc in design_scales((served[0] / EXTEND, served[1] * EXTEND), steps):
            die = Curve(cv.t, np.exp(cv.lnf), sc)
            t, f_p, s, k = points_of(die, CAL_TRIM_P, CAL_TRIM_M, np.concatenate([temps, band]))
            p, b = index_array(k)
            for pb, fp in zip(zip(p.tolist(), b.tolist()), f_p):
                if 1 <= pb[0] <= P_MAX:          # K beyond the counter: its overflow is ERR
                    cal.setdefault(pb, []).append(fp)
    for pb, fps in cal.items():
        on_ref = bool(np.median(fps) > F_REF)
        # stop 1 ends the window on the slower counter's first edge after the estimate
        table.entries[(CAL_TRIM_P, CAL_TRIM_M) + pb] = Entry(True, on_ref, 1, "calibration", None, None, len(fps))
    return table, rule, dies


# ------------------------------------------------------------------------------------------------
# The ideal figures of a die (the generator's report; bench resolution judges the RTL's)


def die_figures(table, curve, trim_p, trim_m, temps):
    """Worst |r / 0.1 - 1| (%), longest time (ms) and invalid points of the die at the trim over
    temps, K both floor and ceil, each window's end at either floor."""
    t, f_p, s, k = points_of(curve, trim_p, trim_m, temps)
    p, b = index_array(k)
    worst, longest, invalid = 0.0, 0.0, 0
    m = m_len(trim_m)
    for pb in set(zip(p.tolist(), b.tolist())):
        i = (p == pb[0]) & (b == pb[1])
        e = table.get(trim_p, trim_m, *pb) if pb[0] > 0 else Entry()
        if not e.valid:
            invalid += int(i.sum())
            continue
        for late in (False, True):
            n_osc, n_ref, tt = window_counts(e, f_p[i], k[i], m, late)
            r = 1 / (np.maximum(n_osc, n_ref) * s[i])
            worst = max(worst, float(100 * np.abs(r / TARGET_C - 1).max()))
            longest = max(longest, float(1e3 * tt.max()))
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
            "    input logic [1:0] tp, input logic [3:0] tm, input logic [3:0] p, input logic b);",
            "  logic [JTS_LUT_W-1:0] r;",
            "  r = '0;",
            "  case ({tp, tm, p, b})"]
    for (tp, tm, p, b), e in sorted(table.entries.items()):
        if not e.valid:
            continue
        if not (0 <= tp <= 3 and 0 <= tm <= 15 and 1 <= p <= P_MAX and b in (0, 1) and 1 <= e.stop <= STOP_MAX):
            raise MeasurementError(f"entry {(tp, tm, p, b)} (stop {e.stop}) does not fit the table's index")
        what = "ref" if e.on_ref else "osc"
        if e.source == "dies":
            note = f"worst {e.worst_pct:.1f} %, {e.worst_ms:.2f} ms"
        elif e.source == "fill":
            note = "filled from the class's curve (dies beyond the served range)"
        elif e.source == "reach":
            note = f"reached only within {REACH_C:g} C beyond 0 to 70 C: worst {e.worst_pct:.1f} %"
        else:
            note = "calibration: ends with the estimate"
        out.append(f"    11'b{tp:02b}_{tm:04b}_{p:04b}_{b}: r = {{1'b1, 1'b{int(e.on_ref)}, "
                   f"{STOP_W}'d{e.stop}}};  // tp {tp} tm {tm} p {p} b {b}: on {what}, {note}")
    out += ["    default: r = '0;", "  endcase", "  return r;", "endfunction", ""]
    return "\n".join(out)
