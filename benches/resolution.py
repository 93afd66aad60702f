"""Bench resolution: the converter's RTL driven by the real-number model (the specification,
res_spread_pct and conv_time_max_ms; the design review, R1, R2 and F4; the model view).

    python3 benches/resolution.py

signoff runs it once a corner, in $SIGNOFF_DIR, with $SIGNOFF_CORNER and $SIGNOFF_VDD set. The
corner's die is the model's nominal die at the corner (model/jts_osc_model.sv, its coefficients
for the corner, at the corner's supply); the project's row on R1 adds the same die with f scaled
by 2^(k/8), k = 1..7. For each die, in Icarus (tb/jts_fdc_res_tb.sv, rtl/jts_fdc.sv):
1. the two calibration readings, at 10 and 60 C with the calibration word (P = 8, M = 1536):
   f10, f60 = 8 N_OSC / N_REF x 32768 Hz;
2. the trim rule (jts/lut.py with the generated constants of rtl/jts_fdc_trim.json) picks TRIM_P
   and TRIM_M from the two readings;
3. one conversion at each whole degree from 0 to 70 C with those trim words, each with its own
   fixed-seed starting phase of the oscillator and of EN against the reference.
r(T) = 1 / (N_fast S(T)), N_fast the larger of N_OSC and N_REF, S(T) = d ln f / dT of the model
at the corner (from f at T - 0.5 and T + 0.5 C); res_spread_pct = 100 max |r / 0.1 C - 1| over the
71 conversions; conv_time_max_ms the longest from START's rising edge to DONE's.

Prints, for the nominal die: res_spread_pct, conv_time_max_ms, its trim words, its worst
temperature, its calibration readings' resolution and time; over the eight dies:
res_spread_scaled_pct, conv_time_scaled_max_ms and conversions_failed (jobs without DONE, or
with ERR). A nominal conversion without DONE, or with ERR, leaves its figure unmade: the bench
exits 1.
"""

import json
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from jts import lut, oscmodel  # noqa: E402
from jts.cli import emit, signoff_env  # noqa: E402
from jts.errors import MeasurementError  # noqa: E402
from jts.resolution import res_spread_pct, resolution_c  # noqa: E402

TEMPS = tuple(float(t) for t in range(0, 71))    # each whole degree, the specification
SCALES = lut.SCALES                              # 2^(k/8), k = 0..7; k = 0 is the nominal die
S_STEP_C = 0.5
SEED = 20261222
CAL_TIMEOUT_MS = 2000.0
CONV_TIMEOUT_MS = 50.0
TRIM_JSON = os.path.join(ROOT, "rtl", "jts_fdc_trim.json")
_CONV = re.compile(r"^conv (\d+) ([01]) ([01]) (\d+) (\d+) (\S+)$")


def run(cmd, cwd, what):
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    if p.returncode != 0:
        raise MeasurementError(f"{what} exited {p.returncode}: {(p.stderr or p.stdout).strip()[-800:]}")
    return p.stdout


def rule_of(path=TRIM_JSON):
    try:
        d = json.load(open(path))
        return lut.TrimRule(d["classes"], d["trim_p"], d["slope_per_c"], d["rise70"], d["k_min"],
                            d["half"])
    except (OSError, ValueError, KeyError) as e:
        raise MeasurementError(f"{path}: the trim rule's constants can't be read ({e})") from None


def conversions(work, vvp, jobs, timeout_ms, tag):
    """Runs the jobs (tuples of the job line); returns [(done, err, n_osc, n_ref, t_ms)]."""
    path = os.path.join(work, f"jobs_{tag}.txt")
    with open(path, "w") as fh:
        for j in jobs:
            fh.write(" ".join(f"{x:.9g}" if isinstance(x, float) else str(x) for x in j) + "\n")
    out = run(["vvp", "-n", vvp, f"+jobs={path}", f"+timeout_ms={timeout_ms:g}"], work, f"vvp ({tag})")
    with open(os.path.join(work, f"conv_{tag}.log"), "w") as fh:
        fh.write(out)
    got = []
    for line in out.splitlines():
        m = _CONV.match(line.strip())
        if m:
            got.append((int(m.group(2)), int(m.group(3)), int(m.group(4)), int(m.group(5)),
                        float(m.group(6))))
    if len(got) != len(jobs) or f"jobs {len(jobs)}" not in out:
        raise MeasurementError(f"the conversion bench printed {len(got)} of {len(jobs)} jobs ({tag})")
    return got


def main():
    work = signoff_env("SIGNOFF_DIR")
    corner_name = signoff_env("SIGNOFF_CORNER")
    corner = oscmodel.corner_index(corner_name)
    vdd = float(signoff_env("SIGNOFF_VDD"))
    rule = rule_of()
    rng = np.random.default_rng(SEED + corner)

    vvp = os.path.join(work, "jts_fdc_res_tb.vvp")
    run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "rtl"), "-I", os.path.join(ROOT, "model"),
         "-o", vvp, os.path.join(ROOT, "tb", "jts_fdc_res_tb.sv"), os.path.join(ROOT, "rtl", "jts_fdc.sv"),
         os.path.join(ROOT, "model", "jts_osc_model.sv")], work, "iverilog (the conversion bench)")

    # S(T) of the model at the corner (scale does not change it)
    pts = [(corner, t + d, vdd) for t in TEMPS for d in (-S_STEP_C, S_STEP_C)]
    f_eq = [f for f, _ in oscmodel.model_freqs(os.path.join(work, "model"), pts, periods=0)]
    sens = np.array([(math.log(f_eq[2 * i + 1]) - math.log(f_eq[2 * i])) / (2 * S_STEP_C)
                     for i in range(len(TEMPS))])

    # 1. calibration readings
    cal_jobs = [(corner, vdd, sc, t, lut.CAL_TRIM_P, lut.CAL_TRIM_M, float(rng.random()),
                 float(rng.random() * 1e4)) for sc in SCALES for t in lut.CAL_TEMPS]
    cal = conversions(work, vvp, cal_jobs, CAL_TIMEOUT_MS, "calibration")
    trims, failed = [], 0
    for i, sc in enumerate(SCALES):
        (d10, e10, o10, r10, t10), (d60, e60, o60, r60, t60) = cal[2 * i], cal[2 * i + 1]
        if not (d10 and d60 and not e10 and not e60 and r10 > 0 and r60 > 0):
            if sc == 1.0:
                raise MeasurementError(f"{corner_name}: the nominal die's calibration reading ended "
                                       f"without DONE or with ERR (10 C: {cal[0]}, 60 C: {cal[1]})")
            trims.append(None)
            failed += 2
            continue
        f10 = 8 * o10 / r10 * lut.F_REF
        f60 = 8 * o60 / r60 * lut.F_REF
        cls, tp, tm = rule.pick(f10, f60)
        trims.append((tp, tm, f10, f60, rule.names[cls]))
        if sc == 1.0:
            emit("cal_freq_10c_hz", f10)
            emit("cal_freq_60c_hz", f60)
            for t, (o, r, ms) in zip(lut.CAL_TEMPS, ((o10, r10, t10), (o60, r60, t60))):
                emit(f"cal_resolution_{t:g}c_mc", 1e3 * resolution_c([max(o, r)], [sens[int(t)]])[0])
                emit(f"cal_time_{t:g}c_ms", ms)

    # 2. one conversion at each whole degree, every die
    jobs, owner = [], []
    for i, sc in enumerate(SCALES):
        if trims[i] is None:
            continue
        tp, tm = trims[i][:2]
        for t in TEMPS:
            jobs.append((corner, vdd, sc, t, tp, tm, float(rng.random()), float(rng.random() * 1e4)))
            owner.append(i)
    got = conversions(work, vvp, jobs, CONV_TIMEOUT_MS, "conversions")

    spread, longest = {}, {}
    for i, sc in enumerate(SCALES):
        rows = [g for g, o in zip(got, owner) if o == i]
        if not rows:
            continue
        ok = [(k, g) for k, g in enumerate(rows) if g[0] and not g[1]]
        bad = len(rows) - len(ok)
        failed += bad
        if sc == 1.0:
            if bad:
                k, g = next((k, g) for k, g in enumerate(rows) if not (g[0] and not g[1]))
                raise MeasurementError(f"{corner_name}: the nominal die's conversion at {TEMPS[k]:g} C "
                                       f"ended without DONE or with ERR ({g})")
            n_fast = np.array([max(g[2], g[3]) for g in rows], float)
            r = resolution_c(n_fast, sens)
            worst = int(np.argmax(np.abs(r / 0.1 - 1)))
            emit("res_spread_pct", res_spread_pct(r))
            emit("conv_time_max_ms", max(g[4] for g in rows))
            emit("res_worst_temp_c", TEMPS[worst])
            emit("res_worst_mc", 1e3 * r[worst])
            emit("res_min_mc", 1e3 * float(r.min()))
            emit("res_max_mc", 1e3 * float(r.max()))
            emit("trim_p", trims[i][0])
            emit("trim_m", trims[i][1])
            np.savetxt(os.path.join(work, "resolution_nominal.csv"),
                       np.column_stack([TEMPS, [g[2] for g in rows], [g[3] for g in rows],
                                        [g[4] for g in rows], 100 * sens, 1e3 * r]),
                       delimiter=",", header="temp_c,n_osc,n_ref,time_ms,sens_pct_per_c,res_mc",
                       comments="", fmt="%.6g")
        if ok:
            idx = [k for k, _ in ok]
            r = resolution_c(np.array([max(g[2], g[3]) for _, g in ok], float), sens[idx])
            spread[i] = res_spread_pct(r)
            longest[i] = max(g[4] for _, g in ok)
    for i, sc in enumerate(SCALES):
        if i in spread:
            tp, tm = trims[i][:2]
            print(f"scale 2^({i}/8): TRIM_P {tp}, TRIM_M {tm}, class {trims[i][4]}: "
                  f"spread {spread[i]:.2f} %, longest {longest[i]:.3f} ms", file=sys.stderr)
    emit("res_spread_scaled_pct", max(spread.values()))
    emit("conv_time_scaled_max_ms", max(longest.values()))
    emit("conversions_failed", failed)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as e:
        print(f"resolution: error: {e}", file=sys.stderr)
        sys.exit(1)
