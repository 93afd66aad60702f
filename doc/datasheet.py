"""Writes doc/datasheet.md and its plots from one run of `signoff run signoff/jalthermosc.toml`.

    python3 doc/datasheet.py RUN_DIR STAMP_JSON

RUN_DIR is the run's output folder (make datasheet runs it into build/datasheet/run); STAMP_JSON,
written by make datasheet before the run, names the commit and whether the working tree was clean,
and may name what ran it ("by", default `make datasheet`: the same sign-off run that make test
makes, so the datasheet can be written from CI's run folder).
Every figure is read from the run's own files: spec/values.csv (the rows), each bench's
command.log (its printed figures) and the resolution bench's resolution_nominal.csv; the real-number
model is evaluated (jts/oscmodel.py) only for the model's curves in the first plot. Plots:
doc/datasheet_freq.png, doc/datasheet_trim_error.png, doc/datasheet_resolution.png; the layout plot
doc/jts_core_layout.png is layout/jts_core.py's. A figure that the run did not make is written as
"not run" with the bench's name, never left out or filled in. Exit 1 when the run's folder or a
file that every datasheet needs is missing or garbled.
"""
import csv
import glob
import json
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from jts import oscmodel, trim  # noqa: E402
from jts.errors import MeasurementError  # noqa: E402

CORNERS = ("ss_cold", "tt", "ff_hot")
LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
OUT_MD = os.path.join(ROOT, "doc", "datasheet.md")
PNG = {k: os.path.join(ROOT, "doc", f"datasheet_{k}.png") for k in ("freq", "trim_error", "resolution")}


class DatasheetError(Exception):
    pass


def read_log(path):
    vals = {}
    if not os.path.isfile(path):
        return vals
    for line in open(path, errors="replace"):
        m = LINE.match(line.strip())
        if m:
            try:
                vals[m.group(1)] = float(m.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {line.strip()!r} is not a number") from None
    return vals


class Run:
    def __init__(self, run_dir):
        self.dir = run_dir
        rep = os.path.join(run_dir, "report.json")
        vals = os.path.join(run_dir, "spec", "values.csv")
        for p in (rep, vals):
            if not os.path.isfile(p):
                raise DatasheetError(f"{p}: missing (run make datasheet, which runs signoff first)")
        try:
            self.report = json.load(open(rep))
        except ValueError as e:
            raise DatasheetError(f"{rep}: {e}") from None
        self.rows = {}
        with open(vals) as fh:
            for r in csv.DictReader(fh):
                try:
                    self.rows.setdefault(r["row"], []).append((r["where"], float(r["value"])))
                except (KeyError, ValueError):
                    raise DatasheetError(f"{vals}: a line that is not row,where,value: {r}") from None

    def bench(self, bench, corner):
        """The figures that bench printed at the corner ({} when it did not run there)."""
        return read_log(os.path.join(self.dir, "spec", bench, corner, "command.log"))

    def samples(self, corner):
        paths = sorted(glob.glob(os.path.join(self.dir, "spec", "mc", f"{corner}_vdd_1.8_sample_*",
                                              "command.log")))
        return [read_log(p) for p in paths]


ONE_CORNER = "one corner"   # a figure that the specification defines at one corner only


def fmt(x, digits=3):
    if x is None:
        return "not run"
    if x is ONE_CORNER:
        return ""
    if x == 0:
        return "0"
    return f"{x:.{digits}g}" if abs(x) < 1e5 else f"{x:.4g}"


# ------------------------------------------------------------------------------------------------
# Figures per corner


def per_corner(run):
    """{figure: {corner: value}}, {figure: (unit, view, bench)} and {figure: significant digits}."""
    fig, meta, digits = {}, {}, {}

    def put(name, unit, view, bench, key, scale=1.0, corners=CORNERS):
        fig[name] = {}
        for c in CORNERS:
            if c not in corners:
                fig[name][c] = ONE_CORNER  # the specification defines it at another corner only
                continue
            v = run.bench(bench, c).get(key)
            fig[name][c] = None if v is None else v * scale
        meta[name] = (unit, view, bench)
        # the resolution spreads to 4 digits: near the 25 % limit, 3 would round 24.98 to 25
        digits[name] = 4 if bench == "resolution" and unit == "%" else 3

    ex, tr, md, rt = "extracted core", "transistors (extracted core)", "model", "transistors + converter RTL"
    put("oscillator frequency", "kHz", ex, "freq", "freq_hz", 1e-3)
    put("S = d ln f / dT", "%/C", ex, "freq", "sens_pct_per_c")
    put("VREG", "V", ex, "freq", "vreg_v")
    put("OSC 10-90 % transition", "ns", ex, "freq", "osc_transition_ns")
    put("line sensitivity, 1.6 to 2.0 V", "C/V", ex, "linesens", "line_sensitivity_c_per_v")
    put("supply rejection (100 mV, 100 kHz)", "C", ex, "psrr", "supply_shift_c", corners=("tt",))
    put("wake-up, EN to f within 1 %", "ms", tr, "wakeup", "wakeup_ms")
    put("VREG settling, EN to within 1 %", "ms", tr, "header", "vreg_settle_ms")
    put("active analog current", "nA", tr, "active", "active_current_na", corners=("tt",))
    put("model frequency error (0, 27, 70 C)", "%", md + " against transistors", "model", "freq_error_pct")
    put("model S error (0, 27, 70 C)", "%", md + " against transistors", "model", "s_error_pct")
    put("resolution spread, 0 to 70 C", "%", md + " + converter RTL", "resolution", "res_spread_pct")
    put("longest conversion, 0 to 70 C", "ms", md + " + converter RTL", "resolution", "conv_time_max_ms")
    put("resolution spread, f scaled by 2^(k/8), k = 0..7", "%", md + " + converter RTL", "resolution",
        "res_spread_scaled_pct")
    put("resolution spread, f scaled by 2^(k/32), k = -16..31", "%", md + " + converter RTL",
        "resolution", "res_spread_dies_pct")
    put("longest conversion, f scaled by 2^(k/32), k = -16..31", "ms", md + " + converter RTL",
        "resolution", "conv_time_dies_max_ms")
    put("resolution spread, the same dies at six start phases a degree", "%", md + " + converter RTL",
        "resolution", "res_spread_phases_pct")
    put("conversion error (one conversion)", "counts", rt, "macro", "conversion_err_counts")
    put("conversion time (BUSY to DONE)", "ms", rt, "macro", "conv_time_ms")
    put("period jitter (estimate)", "ppm", "extracted core, .noise", "noise", "est_period_jitter_ppm")
    put("temperature noise of one conversion (estimate)", "mK", "extracted core, .noise", "noise",
        "est_resolution_floor_mk")
    # powered-down current: a plain deck (its figure is the row's)
    fig["powered-down analog current"] = {"ss_cold": ONE_CORNER, "tt": ONE_CORNER, "ff_hot": None}
    for where, v in run.rows.get("powered_down_current", []):
        fig["powered-down analog current"][where.split()[0]] = v
    meta["powered-down analog current"] = ("nA", tr, "idle")
    return fig, meta, digits


def inaccuracy(run):
    """Per corner: the row's mean - 3 sigma and + 3 sigma, the systematic part, the untrimmed
    spread (3 sigma, largest over the five temperatures), and the trimmed error per temperature
    (mean, sigma) recomputed from the samples' printed frequencies."""
    out = {}
    for c in CORNERS:
        smp = run.samples(c)
        if not smp:
            out[c] = None
            continue
        temps = list(trim.TEMPS_C)
        f_nom = [smp[0][f"freq_nominal_{t:g}c_hz"] for t in temps]
        curve = trim.batch_curve(temps, f_nom)
        errs, untr, inacc, syst = [], [], [], []
        for s in smp:
            r = trim.read_sample(curve, temps, [s[f"freq_sample_{t:g}c_hz"] for t in temps])
            errs.append(r.error_c)
            untr.append(r.untrimmed_c_each)
            inacc.append(s["inaccuracy_c"])
            syst.append(s["inaccuracy_systematic_c"])
        errs, untr = np.array(errs), np.array(untr)
        lo, hi = trim.three_sigma(inacc)
        out[c] = {"n": len(smp), "lo": lo, "hi": hi, "mean": float(np.mean(inacc)),
                  "sigma": float(np.std(inacc, ddof=1)), "systematic": float(np.mean(syst)),
                  "untrimmed_3s": float(np.max(3 * untr.std(axis=0, ddof=1))),
                  "temps": temps, "err_mean": errs.mean(axis=0), "err_sigma": errs.std(axis=0, ddof=1)}
    return out


# ------------------------------------------------------------------------------------------------
# Plots


def plots(run, inacc):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"ss_cold": "tab:blue", "tt": "tab:green", "ff_hot": "tab:red"}
    # f against temperature: the model's curve, the transistors' points of bench model
    fig, ax = plt.subplots(figsize=(6, 4), dpi=90)
    temps = np.arange(0.0, 70.01, 1.0)
    for c in CORNERS:
        ci, v = oscmodel.corner_index(c), oscmodel.CORNER_VDD[c]
        f = [fe for fe, _ in oscmodel.model_freqs(os.path.join(ROOT, "build", "datasheet", "model"),
                                                   [(ci, t, v) for t in temps], periods=0)]
        ax.semilogy(temps, np.array(f) / 1e3, color=colours[c], label=f"{c} ({v:g} V), model")
        m = run.bench("model", c)
        pts = [(t, m.get(f"freq_tr_{t:g}c_hz")) for t in (0.0, 27.0, 70.0)]
        pts = [(t, x) for t, x in pts if x]
        if pts:
            ax.semilogy([t for t, _ in pts], [x / 1e3 for _, x in pts], "o", color=colours[c],
                        label=f"{c}, transistors (extracted core)")
    ax.axhline(32.768, color="grey", lw=0.8, ls="--")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("oscillator frequency (kHz)")
    ax.set_title("f against temperature, each corner's process and supply")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(PNG["freq"])
    plt.close(fig)

    # trimmed error with its 3 sigma band
    fig, ax = plt.subplots(figsize=(6, 4), dpi=90)
    for c in CORNERS:
        d = inacc.get(c)
        if not d:
            continue
        t = np.array(d["temps"])
        ax.plot(t, d["err_mean"], "o-", color=colours[c], label=f"{c}: mean of {d['n']} samples")
        ax.fill_between(t, d["err_mean"] - 3 * d["err_sigma"], d["err_mean"] + 3 * d["err_sigma"],
                        color=colours[c], alpha=0.15)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("error after two-point trim (C)")
    ax.set_title("Trimmed error, mean and 3 sigma band (extracted core, 1.8 V;\nthe row's limit: +-2.0 C)", fontsize=10)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(PNG["trim_error"])
    plt.close(fig)

    # resolution and conversion time against temperature
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), dpi=90, sharex=True)
    for c in CORNERS:
        p = os.path.join(run.dir, "spec", "resolution", c, "resolution_nominal.csv")
        if not os.path.isfile(p):
            continue
        d = np.genfromtxt(p, delimiter=",", names=True)
        a1.plot(d["temp_c"], d["res_mc"], ".-", color=colours[c], label=c)
        a2.plot(d["temp_c"], d["time_ms"], ".-", color=colours[c], label=c)
    for y in (75, 100, 125):
        a1.axhline(y, color="grey", lw=0.8, ls="--" if y != 100 else "-")
    a1.set_ylabel("resolution (mC)")
    a1.set_title("One conversion at each degree (model + converter RTL)")
    a1.legend(fontsize=7)
    a1.grid(True, lw=0.3)
    a2.axhline(10, color="grey", lw=0.8, ls="--")
    a2.set_ylabel("conversion time (ms)")
    a2.set_xlabel("temperature (C)")
    a2.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(PNG["resolution"])
    plt.close(fig)


# ------------------------------------------------------------------------------------------------
# The document


def table(rows, head):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(x) for x in r) + " |" for r in rows]
    return out


def corner_table(run, bench, keys, head, more=None, digits=3):
    """A table of one bench's figures, a row a corner: its keys (to `digits` significant digits),
    then more(figures)'s columns."""
    rows = []
    for c in CORNERS:
        r = run.bench(bench, c)
        rows.append((c, *(fmt(r.get(k), digits) for k in keys), *(more(r) if more else ())))
    return table(rows, ["corner"] + list(head))


def write(run, stamp):
    fig, meta, digits = per_corner(run)
    inacc = inaccuracy(run)
    plots(run, inacc)
    rule = json.load(open(os.path.join(ROOT, "rtl", "jts_fdc_trim.json")))
    verdict = run.report.get("verdict", "unknown")
    clean = "clean" if stamp.get("clean") else "with uncommitted changes"
    src = (f"`signoff run signoff/jalthermosc.toml` by {stamp.get('by', '`make datasheet`')} at commit "
           f"{stamp.get('commit', '?')[:7]} "
           f"(working tree {clean}), verdict {verdict}")
    L = ["<!-- GENERATED by doc/datasheet.py (make datasheet) from one sign-off run; do not edit. -->",
         "", "# jalthermosc datasheet", "",
         "A power-gated temperature-sensor hard macro for a SKY130 microcontroller: an SCCF ring oscillator",
         "on a native-NMOS current-source header, a ratio-free level shifter, a long-channel PMOS power",
         "switch (the analog part, on VDD), and a uniform-resolution frequency-to-digital converter",
         "(SystemVerilog on sky130_fd_sc_hd). f = P N_OSC / N_REF x 32768 Hz.", "",
         f"Every figure below comes from one run: {src}. Its view is named beside it: *extracted core*",
         "is the drawn core (header and ring) from its layout, capacitance only, with the level shifter",
         "and switch from their schematics; *model* is the real-number model (model/jts_osc_model.sv);",
         "*converter RTL* is rtl/jts_fdc.sv in Icarus. Noise figures are estimates from ngspice .noise.", ""]
    L += ["## Pins", ""]
    L += table([
        ("VDD, VSS", "supply", "1.6 to 2.0 V, the CPU logic's own supply; 0 V"),
        ("EN", "in", "1: analog powered; 0: powered down (switch off, level-shifter inputs clamped), converter cleared, every request cancelled"),
        ("START", "in", "rising edge: one conversion, received on CLK_REF 2 to 3 periods later (BUSY rises, DONE and ERR fall), started once the wake has ended (33 reference periods after EN); hold it, with the trim words, until BUSY rises; a rising edge during a conversion aborts it and starts a new one; none while EN or RST_N is low"),
        ("CLK_REF", "in", "32.768 kHz reference"),
        ("RST_N", "in", "asynchronous reset of the converter, active low"),
        ("TRIM_P[1:0]", "in", "prescaler P = 1, 2, 4, 8 between OSC and the counters; with TRIM_M, the look-up table's entries (the pair that the trim rule gives the die's group)"),
        ("TRIM_M[3:0]", "in", "window M = {1, 1.5} x 2^(3 + TRIM_M[3:1]) prescaled cycles (8 to 1536)"),
        ("BUSY, DONE, ERR", "out", "request received or converting (CLK_REF register); result held (CLK_REF register); no result: no OSC edge for 9 to 12 reference periods, a missing reference (ERR at once, BUSY held until it is back), K < 2, an estimate outside the table, overflow"),
        ("N_OSC[15:0], N_REF[15:0]", "out", "prescaled oscillator and reference cycles in the measured window: the converter's counters, frozen at least one reference period before DONE rises and held while it is high (read them after synchronising DONE)"),
        ("OSC", "out", "the level-shifted oscillator, for test"),
    ], ["pin", "dir", "meaning"])
    L += ["", "## Operating conditions", ""]
    L += table([("supply VDD", "1.6", "1.8", "2.0", "V"), ("temperature", "0", "", "70", "C"),
                ("reference", "", "32.768", "", "kHz"),
                ("corners", "ss_cold (ss, 1.6 V, 0 C, R/C high)", "tt (1.8 V, 27 C)",
                 "ff_hot (ff, 2.0 V, 70 C, R/C low)", "")], ["", "min", "typ", "max", "unit"])
    L += ["", "Characterised at the ss, tt and ff corners only. At the kit's fs corner the level shifter "
          "passes no ring edge, so OSC stays high and every conversion ends in ERR."]
    L += ["", "## Results (minimum, typical and maximum over the three corners)", ""]
    rows = []
    for name, by in fig.items():
        unit, view, bench = meta[name]
        vals = [v for v in by.values() if v is not None and v is not ONE_CORNER]
        if not vals:
            rows.append((name, "not run", "not run", "not run", unit, view, bench))
            continue
        d = digits.get(name, 3)
        rows.append((name, fmt(min(vals), d), fmt(by.get("tt"), d), fmt(max(vals), d), unit, view, bench))
    L += table(rows, ["figure", "min", "tt", "max", "unit", "view", "bench"])
    L += ["", "Per corner (blank: the specification defines the figure at another corner only):", ""]
    L += table([(n, *(fmt(by.get(c), digits.get(n, 3)) for c in CORNERS), meta[n][0]) for n, by in fig.items()],
               ["figure", *CORNERS, "unit"])
    L += ["", "## Inaccuracy after two-point trim", "",
          "Each mismatch sample (30 a corner, fixed seeds, 1.8 V, extracted core) is read through the",
          "corner's batch curve (a cubic in ln f fitted to the nominal die at 0, 10, 35, 60, 70 C) and",
          "trimmed at 10 and 60 C. The band is mean ± 3 sigma of each sample's error of largest magnitude",
          "among 0, 35 and 70 C, not a bound on the error at each temperature. The untrimmed spread is",
          "3 sigma of the reading with no trim.", ""]
    rows = []
    for c in CORNERS:
        d = inacc.get(c)
        rows.append((c, "not run") if not d else
                    (c, f"{d['lo']:+.3f} to {d['hi']:+.3f}", f"{d['mean']:+.3f} ({d['sigma']:.3f})",
                     f"{d['systematic']:+.3f}", f"{d['untrimmed_3s']:.2f}"))
    L += table(rows, ["corner", "mean +- 3 sigma (C)", "mean (sigma) (C)", "systematic part (C)",
                      "untrimmed spread, 3 sigma (C)"])
    L += ["", "![trimmed error](datasheet_trim_error.png)", ""]
    L += ["## Frequency against temperature", "", "![f against temperature](datasheet_freq.png)", ""]
    served = rule["served_scale"]
    L += ["## Resolution and conversion time", "",
          "One conversion at each whole degree from 0 to 70 C at each corner (model + converter RTL),",
          "each die trimmed by the trim rule below from its own calibration readings. The resolution is",
          "r = 1 / (N_fast S), N_fast the larger of the two counts; the target is 0.1 C. The resolution",
          "spread is the largest deviation of r from the target over 0 to 70 C, as a fraction of the",
          "target (100 max |r / 0.1 C - 1|). Each corner's nominal die, from the same run:", ""]
    L += corner_table(run, "resolution", ("res_spread_pct", "res_min_mc", "res_max_mc", "conv_time_max_ms"),
                      ["resolution spread (%)", "lowest r (mC)", "highest r (mC)", "longest conversion (ms)"],
                      digits=4)
    L += ["",
          f"Dies served: the table and trim rule serve every die whose f is {served[0]:.3f} to {served[1]:.3f} times",
          "its class's nominal die's (the corner's model die) at every temperature.",
          f"Dies up to {rule['extend_factor']:g} times beyond that range take the first or the last group's trim words and",
          "convert, with a resolution that is not designed (the table's entries for them are filled from the",
          "class's curve); further out, conversions at some temperatures end in ERR. Bench resolution runs the",
          "nominal die and the dies scaled by 2^(k/32), k = -16..31 (0.707x to 1.957x), each at six fixed-seed",
          "start phases of the oscillator against the reference a degree (426 conversions a die):", ""]
    L += corner_table(run, "resolution", ("res_spread_dies_pct", "res_spread_phases_pct", "res_phases_worst_scale",
                                          "res_phases_worst_temp_c", "res_phases_worst_mc",
                                          "conv_time_phases_max_ms"),
                      ["spread, one phase a degree (%)", "spread, six phases a degree (%)", "its die (x nominal)",
                       "its temperature (C)", "its r (mC)", "longest conversion (ms)"], digits=4)
    over = [n for i, n in enumerate(rule["classes"]) if rule["served_worst_pct"][i] > 25.0]
    L += ["",
          "A conversion starts at any phase. The generator's own reckoning over every start phase (K either",
          "way, the window's end at either of its handshake's counts, 0.1 C steps, model view) gives these",
          "worst deviations of r from 0.1 C over the served dies" +
          (":" if not over else
           f". At {', '.join(over)} some conversions miss the 25 % row at unfavourable start phases, by the "
           "figure below: the ss ring runs slower than the reference below about 20 C even at P = 1, so the "
           "window closes on the oscillator across a bin 1.5x wide in f, where r follows f / S, and the start "
           "phase moves K and the window's end by a count (signoff/pending)."), ""]
    L += table([(n, f"{rule['served_worst_pct'][i]:.1f}", f"{rule['served_longest_ms'][i]:.2f}")
                for i, n in enumerate(rule["classes"])],
               ["class", "worst deviation over the served dies, every start phase (%)", "longest conversion (ms)"])
    L += ["", "![resolution and conversion time](datasheet_resolution.png)", ""]
    L += ["## Trim procedure", "",
          f"1. At 10 C and at 60 C, convert with the calibration word TRIM_P = {rule['calibration_word']['trim_p']}, "
          f"TRIM_M = {rule['calibration_word']['trim_m']} (P = 8, M = 1536); f10, f60 = 8 N_OSC / N_REF x 32768 Hz. "
          "Keep both readings for the two-point trim.",
          "2. s = ln(f60 / f10) / 50. The die's class is the one whose slope lies nearest s.",
          "3. f70 = f60 exp(rise70 ln(f60 / f10)) with the class's rise70. The class's f70 edges cut its dies "
          "into groups: the die's trim words (TRIM_P / TRIM_M) are those of group i, i the count of the "
          "class's edges at or below f70 (the first group's when none is).",
          "4. Temperature: T = G(ln f) trimmed to the two readings (the batch curve of the die's class).",
          "",
          "Trim words that no group has end every conversion in ERR (no valid entry).", ""]
    L += table([(n, f"{rule['slope_per_c'][i]:.6f}", f"{rule['rise70'][i]:.5f}",
                 ", ".join(f"{e / 1e3:.2f}" for e in rule["f70_edges_hz"][i]),
                 ", ".join(f"{tp} / {tm}" for tp, tm in rule["windows"][i]))
                for i, n in enumerate(rule["classes"])],
               ["class", "slope (1/C)", "rise70", "f70 edges (kHz)", "trim words of the groups, slowest first"])
    L += ["", "Calibration readings at each corner's nominal die (bench resolution, model + converter RTL):", ""]
    L += corner_table(run, "resolution", ("cal_resolution_10c_mc", "cal_time_10c_ms", "cal_resolution_60c_mc",
                                          "cal_time_60c_ms"),
                      ["resolution at 10 C (mC)", "time (ms)", "resolution at 60 C (mC)", "time (ms)",
                       "trim words picked (TRIM_P / TRIM_M)"],
                      lambda r: ("not run" if "trim_p" not in r else f"{int(r['trim_p'])} / {int(r['trim_m'])}",))
    L += ["", "## Noise (estimate)", "",
          "From ngspice .noise on the extracted core (bench noise): the header's and the cell's current",
          "noise turned into period jitter and into the temperature noise of one conversion at the",
          "0.1 C target (benches/noise.py states the method). Reported, not bound.", ""]
    L += corner_table(run, "noise", ("est_period_jitter_ppm", "est_resolution_floor_mk"),
                      ["period jitter (ppm rms)", "temperature noise of a conversion (mK rms)"])
    L += ["", "## Power and area", ""]
    flow = run.bench("flow", "")  # the flow runs once, with no corner
    if not flow:
        flows = glob.glob(os.path.join(run.dir, "spec", "flow", "*", "command.log"))
        flow = read_log(flows[0]) if flows else {}
    act = fig["active analog current"].get("tt")
    pd = fig["powered-down analog current"].get("ff_hot")
    L += table([
        ("analog active current (tt, 1.8 V, 27 C)", fmt(act), "nA", "transistors (extracted core)"),
        ("analog powered-down current (ff, 2.0 V, 70 C)", fmt(pd), "nA", "transistors"),
        ("converter power", fmt(flow.get("power_uw")), "uW", "OpenROAD flow (bench flow)"),
        ("converter area (cells)", fmt(flow.get("area_um2"), 5), "um2", "OpenROAD flow (bench flow)"),
        ("converter setup / hold slack, worst of slow and fast", f"{fmt(flow.get('setup_slack_ns'))} / "
         f"{fmt(flow.get('hold_slack_ns'))}", "ns", "OpenROAD flow (bench flow)"),
        ("drawn core (header and ring)", "505.8", "um2", "layout/jts_core.py (31.59 x 16.01 um)"),
    ], ["", "value", "unit", "view"])
    L += ["", "![the drawn core](jts_core_layout.png)", "",
          "## What this run did not cover", "",
          "- `make corners` (twelve macro runs at 1.6 and 2.0 V, 0 and 70 C), `make lshift-mc` and",
          "  `make crossings` run outside CI; the README gives their last figures and runs.",
          "- Rows left open by this run are in signoff/pending with their reasons:"]
    for item in run.report.get("checks", {}).get("spec", {}).get("items", []):
        if item.get("status") not in ("pass", "stretch", "na"):
            L.append(f"  - {item.get('name')}: {item.get('status')}: {item.get('text', '')}")
    return "\n".join(L) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        run = Run(argv[1])
        try:
            stamp = json.load(open(argv[2]))
        except (OSError, ValueError) as e:
            raise DatasheetError(f"{argv[2]}: {e}") from None
        text = write(run, stamp)
    except (DatasheetError, MeasurementError, KeyError) as e:
        print(f"doc/datasheet.py: error: {e}", file=sys.stderr)
        return 1
    with open(OUT_MD, "w") as fh:
        fh.write(text)
    print(f"wrote {OUT_MD} and {', '.join(PNG.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
