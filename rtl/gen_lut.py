"""The converter's look-up table and trim rule, generated from the real-number model.

    python3 rtl/gen_lut.py [--out-dir DIR]

Reads the model (model/jts_osc_model.sv, run in Icarus through jts/oscmodel.py) for each corner's
nominal die at its supply, from -40 to 125 C, and runs the generator (jts/lut.py): one class a
corner, TRIM_P 0, 1, 2 for ss_cold, tt, ff_hot. For each class it tries K_MIN (the trim rule's K at
70 C) from 3 to 24 and M's half step h (0, 1 or either), and keeps the pair with the least worst
resolution deviation over the class's design dies (the nominal die scaled by 2^(k/8), k = 0..7)
with every conversion inside the generator's 9 ms.
For each class it also fits the batch curve that firmware reads temperature with (the
specification, section Figures, inaccuracy_c): G(ln f), the least-squares cubic in ln f of the
temperature against ln f of the class's nominal die at 0, 10, 35, 60 and 70 C, from the model at
the class's supply (jts/trim.py, batch_curve, which also checks that G is monotonic over the die's
span), written as four coefficients in x = ln(f / 1 Hz), highest power first, G in C.
Writes rtl/jts_fdc_lut.svh (the table), rtl/jts_fdc_trim.json (the trim rule's constants and the
batch curves) and DIR/report.md (default build/lut): per class and die, the worst bin's resolution
and time; per corner, the calibration reading's resolution and time; each class's batch curve; the
checks of the second review's case 1 and of the ss die's f(70)/f(0). Exit 1 on any error. A corner's nominal die that misses 25 % or
10 ms in the generator's own (ideal) reckoning is printed on stderr; bench resolution judges.
"""
import argparse
import json
import math
import os
import sys

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from jts import lut, oscmodel, trim  # noqa: E402
from jts.errors import MeasurementError  # noqa: E402

GRID_C = 0.1
SEARCH_GRID_C = 0.2
K_MIN_TRIED = range(3, 25)
H_TRIED = (None, 0, 1)
SPREAD_LIMIT_PCT = 25.0


def class_curves(work):
    names = sorted(oscmodel.CORNERS, key=oscmodel.CORNERS.get)
    temps = np.round(np.arange(lut.FILL_C[0], lut.FILL_C[1] + GRID_C / 2, GRID_C), 6)
    pts = [(oscmodel.CORNERS[n], t, oscmodel.CORNER_VDD[n]) for n in names for t in temps]
    got = oscmodel.model_freqs(work, pts, periods=0)
    f = np.array([feq for feq, _ in got]).reshape(len(names), len(temps))
    return names, [lut.Curve(temps, f[i]) for i in range(len(names))]


# The batch curve's coefficients are written in x = ln(f / 1 Hz) itself; jts/trim.py fits them about
# the mean of ln f, and the expansion must reproduce that fit at the five points to this bound.
BATCH_EXPANSION_C = 1e-9


def batch_curves(work, names):
    """Each class's batch curve: {name: {"coef": [c3, c2, c1, c0] in x = ln(f / 1 Hz), highest power
    first, G in C; "freqs_hz": f at trim.TEMPS_C; "misfit_c": the largest |G(ln f) - T| there}}."""
    pts = [(oscmodel.CORNERS[n], t, oscmodel.CORNER_VDD[n]) for n in names for t in trim.TEMPS_C]
    got = oscmodel.model_freqs(work, pts, periods=0)
    f = np.array([feq for feq, _ in got]).reshape(len(names), len(trim.TEMPS_C))
    out = {}
    for i, n in enumerate(names):
        g = trim.batch_curve(trim.TEMPS_C, f[i])        # raises if G is not monotonic
        coef = np.poly1d(g.coef)(np.poly1d([1.0, -g.centre])).coeffs
        x = np.log(f[i])
        if len(coef) != 4 or np.max(np.abs(np.polyval(coef, x) - g(x))) > BATCH_EXPANSION_C:
            raise MeasurementError(f"{n}: the batch curve's coefficients in ln f do not reproduce "
                                   f"its fit at the five points")
        out[n] = {"coef": [float(c) for c in coef], "freqs_hz": [float(v) for v in f[i]],
                  "misfit_c": float(np.max(np.abs(g(x) - np.array(trim.TEMPS_C))))}
    return out


def evaluate(table, dies, temps):
    """Each die's ideal worst deviation, longest time and invalid points, added to its dict."""
    for d in dies:
        w, t, inv = lut.die_figures(table, d["curve"], d["trim_p"], d["trim_m"], temps)
        d.update(worst_pct=w, longest_ms=t, invalid=inv)
    return dies


def search(curves, names, c):
    """K_MIN and h of class c with the least worst deviation over its design dies (ties: the
    nominal die's), every conversion inside the time limit and no invalid point."""
    temps = np.round(np.arange(lut.RANGE_C[0], lut.RANGE_C[1] + SEARCH_GRID_C / 2, SEARCH_GRID_C), 6)
    scores = []
    for h in H_TRIED:
        for k in K_MIN_TRIED:
            km, hh = [8] * len(curves), [None] * len(curves)
            km[c], hh[c] = k, h
            table, rule, dies = lut.generate(curves, names, km, hh, grid_c=SEARCH_GRID_C, only=c)
            dies = evaluate(table, dies, temps)
            bad = any(d["longest_ms"] > 1e3 * lut.TIME_BUDGET_S or d["invalid"] for d in dies)
            nom = next(d for d in dies if d["scale"] == 1.0)
            scores.append((bad, round(max(d["worst_pct"] for d in dies), 1), nom["worst_pct"], k,
                           -1 if h is None else h))
    scores.sort()
    bad, worst, nom, k, h = scores[0]
    print(f"{names[c]}: K_MIN = {k}, h = {'either' if h < 0 else h}: worst {worst:.1f} % over the "
          f"design dies, nominal {nom:.1f} % (search grid {SEARCH_GRID_C} C)")
    return k, (None if h < 0 else h)


def report(table, rule, dies, names, curves, temps, batch):
    out = ["# The converter's look-up table: the generator's report", "",
           "Written by rtl/gen_lut.py from the real-number model (model view, ideal counts: bench",
           "resolution runs the converter's RTL and judges the rows). Deviation: max |r / 0.1 C - 1|",
           "over 0 to 70 C in 0.1 C steps, K both floor and ceil; time: from START to the end of the",
           f"window, with the handshakes estimated as {lut.OVERHEAD_REF} reference and "
           f"{lut.OVERHEAD_OSC} prescaled cycles.", "",
           "## Trim rule", "",
           "| class | TRIM_P | slope ln(f60/f10)/50 (1/C) | rise to 70 C | K_MIN | h |",
           "|---|---|---|---|---|---|"]
    for c, n in enumerate(rule.names):
        out.append(f"| {n} | {rule.trim_p[c]} | {rule.slope[c]:.6f} | {rule.rise70[c]:.5f} | "
                   f"{rule.k_min[c]} | {'either' if rule.half[c] is None else rule.half[c]} |")
    out += ["", "## Dies (the class's nominal die, f scaled by 2^(k/8))", "",
            "| class | scale | picked class | TRIM_P | TRIM_M | M | worst bin % | longest ms |",
            "|---|---|---|---|---|---|---|---|"]
    for d in dies:
        out.append(f"| {names[d['class']]} | {d['scale']:.4f} | {names[d['picked_class']]} | "
                   f"{d['trim_p']} | {d['trim_m']} | {lut.m_len(d['trim_m'])} | "
                   f"{d['worst_pct']:.1f} | {d['longest_ms']:.2f} |")
    out += ["", "## Worst entry of each row of the table (dies that reach it)", "",
            "| TRIM_P | worst entry (g, h, b) | deviation % | longest entry | time ms |", "|---|---|---|---|---|"]
    for tp in lut.CONV_TRIM_P[:len(names)]:
        es = [(k, e) for k, e in table.entries.items() if k[0] == tp and e.source == "dies"]
        kw, ew = max(es, key=lambda x: x[1].worst_pct)
        kt, et = max(es, key=lambda x: x[1].worst_ms)
        out.append(f"| {tp} | {kw[1:]} | {ew.worst_pct:.1f} | {kt[1:]} | {et.worst_ms:.2f} |")
    out += ["", "## Calibration reading (P = 8, M = 1536), each corner's nominal die", "",
            "| corner | resolution at 10 and 60 C (C) | time, longer (ms) | entries valid |", "|---|---|---|---|"]
    for n, cv in zip(names, curves):
        rmax, rmin, ms = lut.calibration_figures(cv, np.array(lut.CAL_TEMPS))
        ok = all(table.get(lut.CAL_TRIM_P, *lut.index(int(k[i]), lut.CAL_TRIM_M)).valid
                 for t, f_p, s, k in lut.points_of(cv, lut.CAL_TRIM_P, lut.CAL_TRIM_M, temps)
                 for i in range(len(t)))
        out.append(f"| {n} | {rmin:.5f} to {rmax:.5f} | {ms:.1f} | {'yes' if ok else 'NO'} (0 to 70 C) |")
    out += ["", "## Batch curves for firmware (rtl/jts_fdc_trim.json, batch_curve)", "",
            "G(x) = c3 x^3 + c2 x^2 + c1 x + c0 with x = ln(f / 1 Hz), f in Hz, G in C: the least-squares",
            "cubic of T against ln f of the class's nominal die at " +
            ", ".join(f"{t:g}" for t in trim.TEMPS_C) + " C, from the model at the class's supply",
            "(model view). Firmware reads T = 10 + 50 (G(ln f) - G(ln f10)) / (G(ln f60) - G(ln f10)) with",
            "the die's own readings f10 and f60 (jts/firmware.py). Misfit: the largest |G(ln f) - T| at the",
            "five points, the batch curve's own.", "",
            "| class | supply (V) | c3 | c2 | c1 | c0 | f at 10 / 60 C (Hz) | misfit (C) |",
            "|---|---|---|---|---|---|---|---|"]
    for n in names:
        b = batch[n]
        f10, f60 = (b["freqs_hz"][trim.TEMPS_C.index(t)] for t in lut.CAL_TEMPS)
        out.append(f"| {n} | {oscmodel.CORNER_VDD[n]:g} | " + " | ".join(f"{c:.12g}" for c in b["coef"])
                   + f" | {f10:.1f} / {f60:.1f} | {b['misfit_c']:.3f} |")
    out += ["", "## The plan's checks on the model's f(T)", ""]
    for c, (n, cv) in enumerate(zip(names, curves)):
        f0, f70 = cv.f([0.0, 70.0])
        p = 1 << rule.trim_p[c]
        t_ref = cv.temp_of(lut.F_REF * p)
        if t_ref is None:
            cross = "f / P never crosses 32.768 kHz"
        else:
            cross = (f"f / P = f / {p} crosses 32.768 kHz at {t_ref:.1f} C, where S = "
                     f"{100 * float(cv.sens(t_ref)):.2f} %/C")
        out.append(f"- {n}: f(70)/f(0) = {f70 / f0:.1f} (the plan's window arithmetic: 18); {cross} "
                   "(the second review's case 1: the longest conversions lie near that crossing; "
                   "every bin's time is in the tables above).")
    return "\n".join(out) + "\n"


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[1])
    ap.add_argument("--out-dir", default=os.path.join(ROOT, "build", "lut"))
    a = ap.parse_args(argv[1:])
    a.out_dir = os.path.abspath(a.out_dir)   # the model's tools run inside its model/ folder
    os.makedirs(a.out_dir, exist_ok=True)
    try:
        names, curves = class_curves(os.path.join(a.out_dir, "model"))
        found = [search(curves, names, c) for c in range(len(curves))]
        k_min, half = [k for k, _ in found], [h for _, h in found]
        temps = np.round(np.arange(lut.RANGE_C[0], lut.RANGE_C[1] + GRID_C / 2, GRID_C), 6)
        table, rule, dies = lut.generate(curves, names, k_min, half, grid_c=GRID_C)
        dies = evaluate(table, dies, temps)
        batch = batch_curves(os.path.join(a.out_dir, "model"), names)
    except MeasurementError as e:
        print(f"rtl/gen_lut.py: error: {e}", file=sys.stderr)
        return 1
    head = ["GENERATED by rtl/gen_lut.py (make lut, run by make model) from the real-number model",
            "(model/jts_osc_model.sv with model/jts_osc_coeffs.svh): do not edit. The converter's",
            "look-up table, included inside module jts_fdc (rtl/jts_fdc.sv).", "",
            "Index {TRIM_P, g, h, b}: g = p - 3 - TRIM_M[3:1] with p the leading one of K (the",
            "reference cycles in the estimation window of M prescaled cycles), b the bit below it,",
            "h = TRIM_M[0]. Rows TRIM_P = " + ", ".join(f"{rule.trim_p[c]} ({n})" for c, n in enumerate(names))
            + ": one class a corner,",
            "each entry's stop count the one that holds r = 1 / (N_fast S) nearest 0.1 C over the class's",
            "dies (the nominal die with f scaled by 2^(k/8), k = 0..7) from 0 to 70 C; 'filled' entries",
            "come from the class's curve beyond them. Row TRIM_P = 3: the calibration word's (P = 8,",
            "M = 1536): every entry that a calibration reading reaches ends the window with the estimate.",
            "Everything else is invalid (ERR). The trim rule's constants: rtl/jts_fdc_trim.json; the",
            "generator's report: build/lut/report.md (make lut)."]
    with open(os.path.join(ROOT, "rtl", "jts_fdc_lut.svh"), "w") as fh:
        fh.write(lut.svh(table, rule, head))
    with open(os.path.join(ROOT, "rtl", "jts_fdc_trim.json"), "w") as fh:
        json.dump({"generated_by": "rtl/gen_lut.py (make lut): do not edit",
                   "about": "the trim rule's constants (jts/lut.py, TrimRule), one set a class, "
                   "and each class's batch curve for firmware's reading",
                   "classes": rule.names, "trim_p": rule.trim_p, "slope_per_c": rule.slope,
                   "rise70": rule.rise70, "k_min": rule.k_min, "half": rule.half,
                   "calibration_word": {"trim_p": lut.CAL_TRIM_P, "trim_m": lut.CAL_TRIM_M},
                   "batch_curve_about": "each class's batch curve G(x) = c3 x^3 + c2 x^2 + c1 x + c0, "
                   "coefficients [c3, c2, c1, c0] (highest power first), x = ln(f / 1 Hz) with f in Hz, "
                   "G in C: the least-squares cubic of temperature against ln f of the class's nominal "
                   "die at 0, 10, 35, 60 and 70 C, from the real-number model at the class's supply. "
                   "Firmware: T = 10 + 50 (G(ln f) - G(ln f10)) / (G(ln f60) - G(ln f10)) "
                   "(jts/firmware.py)",
                   "batch_curve": {n: batch[n]["coef"] for n in names}},
                  fh, indent=1)
        fh.write("\n")
    text = report(table, rule, dies, names, curves, temps, batch)
    with open(os.path.join(a.out_dir, "report.md"), "w") as fh:
        fh.write(text)
    print(text)
    nominal_bad = [d for d in dies if d["scale"] == 1.0 and
                   (d["worst_pct"] > SPREAD_LIMIT_PCT or d["longest_ms"] > 1e3 * lut.TIME_LIMIT_S)]
    for d in nominal_bad:
        print(f"rtl/gen_lut.py: {names[d['class']]}'s nominal die: {d['worst_pct']:.1f} %, "
              f"{d['longest_ms']:.2f} ms in the generator's reckoning", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
