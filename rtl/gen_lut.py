"""The converter's look-up table and trim rule, generated from the real-number model.

    python3 rtl/gen_lut.py [--out-dir DIR]

Reads the model (model/jts_osc_model.sv, run in Icarus through jts/oscmodel.py) for each corner's
nominal die at its supply, from -40 to 125 C, and runs the generator (jts/lut.py): one class a
corner. For each class in turn (ss_cold, tt, ff_hot) it cuts the dies that the table serves (the
nominal die with f scaled by 0.71 to 2.0, lut.SERVED) into groups, each with trim words
(TRIM_P, TRIM_M) of its own from the class's rows (CLASS_ROWS) and not taken by a class before it
(lut.plan_groups: the cut with the least worst resolution deviation of any group, every conversion
inside the generator's 9 ms), then designs the table's entries for each group's dies.
For each class it also fits the batch curve that firmware reads temperature with (the
specification, section Figures, inaccuracy_c): G(ln f), the least-squares cubic in ln f of the
temperature against ln f of the class's nominal die at 0, 10, 35, 60 and 70 C, from the model at
the class's supply (jts/trim.py, batch_curve, which also checks that G is monotonic over the die's
span), written as four coefficients in x = ln(f / 1 Hz), highest power first, G in C.
Writes rtl/jts_fdc_lut.svh (the table), rtl/jts_fdc_trim.json (the trim rule's constants and the
batch curves) and DIR/report.md (default build/lut): per class and design die, the worst resolution
deviation and longest time; per pair of trim words, its dies and worst entries; per corner, the
calibration reading's resolution and time; each class's batch curve; the checks of the second
review's case 1 and of the ss die's f(70)/f(0). Exit 1 on any error. A served die that misses 25 %
or 10 ms in the generator's own (ideal) reckoning is printed on stderr; bench resolution judges.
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
# The search for the groups scores on the final grid: the ss_cold cut that a 0.2 C grid chose
# scores 26.15 % on the 0.1 C grid, this one 25.99 % (doc/notes, the resolution spread at other
# start phases).
SEARCH_GRID_C = GRID_C
PLAN_GRID = 64                 # group edges on a grid of 2^(1/64) of the nominal die's f
SPREAD_LIMIT_PCT = 25.0
# The rows (TRIM_P, hence P) that each class's groups may use, in the model's order of corners.
# ss_cold: P = 1 only (its ring is the slowest). tt: P = 1 or 2; P = 1 keeps its slower dies' ring
# faster than the reference at cold, where a window on the slower oscillator spreads r more
# (doc/notes, the resolution spread over off-nominal dies). ff_hot: P = 4. Row 3 is the
# calibration word's.
CLASS_ROWS = ((0,), (0, 1), (2,))


def class_curves(work):
    names = sorted(oscmodel.CORNERS, key=oscmodel.CORNERS.get)
    temps = np.round(np.arange(lut.CURVE_C[0], lut.CURVE_C[1] + GRID_C / 2, GRID_C), 6)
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


def plan(curves, names, c, taken):
    """Class c's groups: (trim words of each group, scale edges), from lut.plan_groups on the
    search grid, with pairs that earlier classes took left out."""
    temps = np.round(np.arange(lut.RANGE_C[0], lut.RANGE_C[1] + SEARCH_GRID_C / 2, SEARCH_GRID_C), 6)
    scorers = {tp: lut.GroupScorer(curves[c], tp, temps) for tp in CLASS_ROWS[c]}
    worst, words, edges = lut.plan_groups(scorers, taken, grid=PLAN_GRID, max_width=PLAN_GRID * 5 // 8)
    print(f"{names[c]}: {len(words)} groups, (TRIM_P, TRIM_M) {words}, cut at "
          f"{', '.join(f'{e:.4f}' for e in edges)} of the nominal die's f: worst {worst:.1f} % "
          f"(search grid {SEARCH_GRID_C} C)", file=sys.stderr)
    return words, edges


def report(table, rule, dies, names, curves, temps, batch):
    out = ["# The converter's look-up table: the generator's report", "",
           "Written by rtl/gen_lut.py from the real-number model (model view, ideal counts: bench",
           "resolution runs the converter's RTL and judges the rows). Deviation: max |r / 0.1 C - 1|",
           "over 0 to 70 C in 0.1 C steps, K both floor and ceil; time: from START to the end of the",
           f"window, with the handshakes estimated as {lut.OVERHEAD_REF} reference and "
           f"{lut.OVERHEAD_OSC} prescaled cycles.", "",
           "## Trim rule", "",
           f"Dies served: the class's nominal die with f scaled by {lut.SERVED[0]:.4f} to {lut.SERVED[1]:.4f}.",
           "Trim words: the pair (TRIM_P, TRIM_M) of the die's group, the groups cut at the f70 edges.", "",
           "| class | slope ln(f60/f10)/50 (1/C) | rise to 70 C | trim words of the groups | f70 edges (kHz) | edges / nominal f70 |",
           "|---|---|---|---|---|---|"]
    for c, n in enumerate(rule.names):
        f70 = float(curves[c].f(70.0))
        out.append(f"| {n} | {rule.slope[c]:.6f} | {rule.rise70[c]:.5f} | "
                   f"{', '.join(f'{tp} / {tm}' for tp, tm in rule.windows[c])} | "
                   f"{', '.join(f'{e / 1e3:.2f}' for e in rule.edges_hz[c])} | "
                   f"{', '.join(f'{e / f70:.4f}' for e in rule.edges_hz[c])} |")
    out += ["", "## Design dies (the class's nominal die, f scaled), at the rule's trim words", "",
            "| class | scale | TRIM_P | TRIM_M | M | also designed at | worst % | longest ms | invalid |",
            "|---|---|---|---|---|---|---|---|---|"]
    for d in dies:
        also = ", ".join(f"{tp} / {tm}" for tp, tm in d["words"] if (tp, tm) != (d["trim_p"], d["trim_m"])) or "-"
        out.append(f"| {names[d['class']]} | {d['scale']:.4f} | {d['trim_p']} | {d['trim_m']} | "
                   f"{lut.m_len(d['trim_m'])} | {also} | {d['worst_pct']:.1f} | {d['longest_ms']:.2f} | "
                   f"{d['invalid']} |")
    out += ["", "## Each pair of trim words: its dies and worst entries", "",
            "| class | TRIM_P | TRIM_M | dies (scale, rule's) | entries (0 to 70 C, beyond, filled) | worst entry (p, b) | deviation % | longest entry | time ms |",
            "|---|---|---|---|---|---|---|---|---|"]
    for c, n in enumerate(names):
        for tp, tm in rule.windows[c]:
            es = [(k, e) for k, e in table.entries.items() if k[:2] == (tp, tm) and e.source == "dies"]
            nr = sum(1 for k, e in table.entries.items() if k[:2] == (tp, tm) and e.source == "reach")
            nf = sum(1 for k, e in table.entries.items() if k[:2] == (tp, tm) and e.source == "fill")
            sc = [d["scale"] for d in dies if d["class"] == c and (d["trim_p"], d["trim_m"]) == (tp, tm)]
            span = f"{min(sc):.4f} .. {max(sc):.4f}" if sc else "none"
            kw, ew = max(es, key=lambda x: x[1].worst_pct)
            kt, et = max(es, key=lambda x: x[1].worst_ms)
            out.append(f"| {n} | {tp} | {tm} | {span} | {len(es)}, {nr}, {nf} | {kw[2:]} | {ew.worst_pct:.1f} | "
                       f"{kt[2:]} | {et.worst_ms:.2f} |")
    out += ["", "## Calibration reading (P = 8, M = 1536), each corner's nominal die", "",
            "| corner | resolution at 10 and 60 C (C) | time, longer (ms) | entries valid |", "|---|---|---|---|"]
    for n, cv in zip(names, curves):
        rmax, rmin, ms = lut.calibration_figures(cv, np.array(lut.CAL_TEMPS))
        inv = lut.die_figures(table, cv, lut.CAL_TRIM_P, lut.CAL_TRIM_M, temps)[2]
        out.append(f"| {n} | {rmin:.5f} to {rmax:.5f} | {ms:.1f} | {'yes' if inv == 0 else 'NO'} (0 to 70 C) |")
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
        p = 1 << rule.words_of(c, float(f70))[0]
        t_ref = cv.temp_of(lut.F_REF * p)
        if t_ref is None:
            cross = f"the nominal die's f / P = f / {p} never crosses 32.768 kHz"
        else:
            cross = (f"the nominal die's f / P = f / {p} crosses 32.768 kHz at {t_ref:.1f} C, where S = "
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
        plans, taken = [], {(lut.CAL_TRIM_P, lut.CAL_TRIM_M)}
        for c in range(len(curves)):
            plans.append(plan(curves, names, c, taken))
            taken |= set(plans[-1][0])
        temps = np.round(np.arange(lut.RANGE_C[0], lut.RANGE_C[1] + GRID_C / 2, GRID_C), 6)
        table, rule, dies = lut.generate(curves, names, plans, grid_c=GRID_C)
        dies = evaluate(table, dies, temps)
        batch = batch_curves(os.path.join(a.out_dir, "model"), names)
    except MeasurementError as e:
        print(f"rtl/gen_lut.py: error: {e}", file=sys.stderr)
        return 1
    head = ["GENERATED by rtl/gen_lut.py (make lut, run by make model) from the real-number model",
            "(model/jts_osc_model.sv with model/jts_osc_coeffs.svh): do not edit. The converter's",
            "look-up table, included inside module jts_fdc (rtl/jts_fdc.sv).", "",
            "Index {TRIM_P, TRIM_M, p, b}: p the leading one of K (the reference cycles in the",
            "estimation window of M prescaled cycles), b the bit below it. One class a corner, its dies",
            f"(the nominal die with f scaled by {lut.SERVED[0]:.3f} to {lut.SERVED[1]:.3f}) in groups, each group its own trim",
            "words (TRIM_P / TRIM_M): " + "; ".join(f"{n} " + ", ".join(f"{tp} / {tm}" for tp, tm in rule.windows[c])
                                                for c, n in enumerate(names)) + ".",
            "Each entry's stop count is the one that holds r = 1 / (N_fast S) nearest 0.1 C over its group's",
            f"dies from 0 to 70 C; entries that they reach only within {lut.REACH_C:g} C beyond that range have the",
            f"stop count of their own points; 'filled' entries, for dies up to {lut.EXTEND:g} times beyond the served",
            "range, come from the class's curve (they convert, with a resolution that is not designed).",
            "Row TRIM_P = 3, TRIM_M = 15: the calibration word's (P = 8, M = 1536): every entry that a",
            "calibration reading reaches ends the window with the estimate. Everything else is invalid",
            "(ERR). The trim rule's constants: rtl/jts_fdc_trim.json; the "
            "generator's report: build/lut/report.md (make lut)."]
    with open(os.path.join(ROOT, "rtl", "jts_fdc_lut.svh"), "w") as fh:
        fh.write(lut.svh(table, rule, head))
    with open(os.path.join(ROOT, "rtl", "jts_fdc_trim.json"), "w") as fh:
        json.dump({"generated_by": "rtl/gen_lut.py (make lut): do not edit",
                   "about": "the trim rule's constants (jts/lut.py, TrimRule), one set a class, "
                   "and each class's batch curve for firmware's reading",
                   "classes": rule.names, "slope_per_c": rule.slope, "rise70": rule.rise70,
                   "windows": [[list(w) for w in ws] for ws in rule.windows], "f70_edges_hz": rule.edges_hz,
                   "rule_about": "a die's class: the one whose slope_per_c lies nearest ln(f60 / f10) / 50; "
                   "its f70 = f60 exp(rise70 ln(f60 / f10)); its trim words [TRIM_P, TRIM_M]: windows[i] "
                   "of the class, i the count of the class's f70_edges_hz at or below f70",
                   "served_scale": [lut.SERVED[0], lut.SERVED[1]],
                   "served_worst_pct": [round(max(e.worst_pct for k, e in table.entries.items()
                                                  if k[:2] in rule.windows[c] and e.source == "dies"), 2)
                                        for c in range(len(names))],
                   "served_longest_ms": [round(max(e.worst_ms for k, e in table.entries.items()
                                                   if k[:2] in rule.windows[c] and e.source == "dies"), 3)
                                         for c in range(len(names))],
                   "served_worst_about": "each class's worst |r / 0.1 C - 1| (%) and longest conversion "
                   "(ms) over its served dies in the generator's own reckoning (model, ideal counts): "
                   "every start phase (K either way, the window's end at either of its handshake's counts), "
                   "0 to 70 C in 0.1 C steps; bench resolution judges the rows",
                   "served_about": "the dies that the table serves: f of the class's nominal die times "
                   "served_scale[0] to served_scale[1]; dies up to extend_factor beyond take the first or "
                   "the last group's words and convert, with a resolution that is not designed; trim words "
                   "that no group has end in ERR",
                   "extend_factor": lut.EXTEND,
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
    for d in dies:
        if d["worst_pct"] > SPREAD_LIMIT_PCT or d["longest_ms"] > 1e3 * lut.TIME_LIMIT_S or d["invalid"]:
            print(f"rtl/gen_lut.py: {names[d['class']]}'s die x{d['scale']:.4f}: {d['worst_pct']:.1f} %, "
                  f"{d['longest_ms']:.2f} ms, {d['invalid']} invalid points in the generator's reckoning",
                  file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
