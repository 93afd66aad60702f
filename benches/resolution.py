"""Bench resolution: the converter's RTL driven by the real-number model (the specification,
res_spread_pct and conv_time_max_ms; the design review, R1, R2 and F4; the model view).

    python3 benches/resolution.py

signoff runs it once a corner, in $SIGNOFF_DIR, with $SIGNOFF_CORNER and $SIGNOFF_VDD set. The
corner's die is the model's nominal die at the corner (model/jts_osc_model.sv, its coefficients
for the corner, at the corner's supply). The project's rows add the same die with f scaled by
2^(k/32), k = -16..31 (0.71 to 1.96 times the nominal die's f: no die is the nominal one), of
which the dies 2^(k/8), k = 0..7, are the design review R1's set; and the same 48 dies at six
start phases a degree (a chip's conversions start at any phase of the free-running oscillator
against the reference). For each die, in Icarus
(tb/jts_fdc_res_tb.sv, rtl/jts_fdc.sv):
1. the two calibration readings, at 10 and 60 C with the calibration word (P = 8, M = 1536):
   f10, f60 = 8 N_OSC / N_REF x 32768 Hz;
2. the trim rule (jts/lut.py with the generated constants of rtl/jts_fdc_trim.json) picks TRIM_P
   and TRIM_M from the two readings;
3. one conversion at each whole degree from 0 to 70 C with those trim words, each with its own
   fixed-seed starting phase of the oscillator and of EN against the reference (each die its own
   seeded stream, so that a die's phases do not depend on which other dies run);
4. five more conversions at each whole degree with the same trim words, each at the next phases of
   the die's stream: with the conversion of step 3, six start phases a degree.
r(T) = 1 / (N_fast S(T)), N_fast the larger of N_OSC and N_REF, S(T) = d ln f / dT of the model
at the corner (from f at T - 0.5 and T + 0.5 C); res_spread_pct = 100 max |r / 0.1 C - 1| over the
71 conversions of step 3; conv_time_max_ms the longest from START's rising edge to DONE's.

Prints, for the nominal die: res_spread_pct, conv_time_max_ms, its trim words, its worst
temperature, its calibration readings' resolution and time; over R1's eight dies:
res_spread_scaled_pct and conv_time_scaled_max_ms; over all 48 dies: res_spread_dies_pct,
conv_time_dies_max_ms and the worst die's scale res_dies_worst_scale; over all 48 dies at the six
phases a degree (steps 3 and 4, 426 conversions a die): res_spread_phases_pct,
conv_time_phases_max_ms, the worst conversion's die res_phases_worst_scale, temperature
res_phases_worst_temp_c and r res_phases_worst_mc, and res_phases_over_count, the conversions whose
|r / 0.1 C - 1| exceeds 25 %; conversions_failed (jobs of any die without DONE, or with ERR). Each die's trim words and figures go to stderr. A nominal
conversion without DONE, or with ERR, leaves its figure unmade: the bench exits 1.
"""

import math
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from jts import lut, oscmodel  # noqa: E402
from jts.cli import emit, signoff_env  # noqa: E402
from jts.errors import MeasurementError  # noqa: E402
from jts.resolution import res_spread_pct, resolution_c  # noqa: E402

TEMPS = tuple(float(t) for t in range(0, 71))    # each whole degree, the specification
DIES_K = tuple(range(-16, 32))                   # f scaled by 2^(k/32); k = 0 is the nominal die
R1_K = tuple(range(0, 32, 4))                    # 2^(k/8), k = 0..7: the design review R1's dies
PHASES = 6                                       # start phases a degree (step 3's and five more)
SPREAD_LIMIT_PCT = 25.0                          # the specification, res_spread_pct
S_STEP_C = 0.5
SEED = 20261222
CAL_TIMEOUT_MS = 2000.0
CONV_TIMEOUT_MS = 50.0
# vvp processes at once: a fixed count (each job's counts are its own, so the figures do not depend
# on it), which halves the wall time without crowding the benches that signoff runs beside it
CONV_PROCS = 2
CPU_WALL = [0.0, 0.0]                            # the vvp processes' CPU and wall seconds
TRIM_JSON = os.path.join(ROOT, "rtl", "jts_fdc_trim.json")
_CONV = re.compile(r"^conv (\d+) ([01]) ([01]) (\d+) (\d+) (\S+)$")


def run(cmd, cwd, what):
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    if p.returncode != 0:
        raise MeasurementError(f"{what} exited {p.returncode}: {(p.stderr or p.stdout).strip()[-800:]}")
    return p.stdout


def conversions(work, vvp, jobs, timeout_ms, tag):
    """Runs the jobs (tuples of the job line) in CONV_PROCS vvp processes at once, job i in process
    i mod CONV_PROCS (each job sets its own phases against the reference, so a job's counts do not
    depend on the jobs run before it in its process); returns [(done, err, n_osc, n_ref, t_ms)] in
    the jobs' order, and adds the processes' CPU and wall seconds to CPU_WALL."""
    n = min(CONV_PROCS, len(jobs))
    procs = []
    t0, c0 = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    for i in range(n):
        path = os.path.join(work, f"jobs_{tag}_{i}.txt")
        with open(path, "w") as fh:
            for j in jobs[i::n]:
                fh.write(" ".join(f"{x:.9g}" if isinstance(x, float) else str(x) for x in j) + "\n")
        log = open(os.path.join(work, f"conv_{tag}_{i}.log"), "w+")
        procs.append((subprocess.Popen(["vvp", "-n", vvp, f"+jobs={path}", f"+timeout_ms={timeout_ms:g}"],
                                       cwd=work, stdout=log, stderr=subprocess.STDOUT, text=True), log))
    outs = []
    try:
        for p, log in procs:
            rc = p.wait()
            log.seek(0)
            out = log.read()
            if rc != 0:
                raise MeasurementError(f"vvp ({tag}) exited {rc}: {out.strip()[-800:]}")
            outs.append(out)
    finally:                    # a failed process leaves none of the others running
        for p, log in procs:
            if p.poll() is None:
                p.kill()
                p.wait()
            log.close()
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU_WALL[0] += (c1.ru_utime + c1.ru_stime) - (c0.ru_utime + c0.ru_stime)
    CPU_WALL[1] += time.monotonic() - t0
    got = [None] * len(jobs)
    for i, out in enumerate(outs):
        mine = list(range(i, len(jobs), n))
        rows = []
        for line in out.splitlines():
            m = _CONV.match(line.strip())
            if m:
                rows.append((int(m.group(2)), int(m.group(3)), int(m.group(4)), int(m.group(5)),
                             float(m.group(6))))
        if len(rows) != len(mine) or f"jobs {len(mine)}" not in out:
            raise MeasurementError(f"the conversion bench printed {len(rows)} of {len(mine)} jobs "
                                   f"({tag}, process {i})")
        for j, row in zip(mine, rows):
            got[j] = row
    return got


def phases(corner, k, n):
    """n (oscillator phase, EN delay in ns) pairs of die k at the corner: its own seeded stream."""
    rng = np.random.default_rng([SEED, corner, k + 64])
    return [(float(rng.random()), float(rng.random() * 1e4)) for _ in range(n)]


def worst(figures, keys):
    """(largest spread, longest time, key of the largest spread) over the dies in keys that have
    figures; None when none has."""
    have = [k for k in keys if k in figures]
    if not have:
        return None
    kw = max(have, key=lambda k: figures[k][0])
    return figures[kw][0], max(figures[k][1] for k in have), kw


def main():
    work = signoff_env("SIGNOFF_DIR")
    corner_name = signoff_env("SIGNOFF_CORNER")
    corner = oscmodel.corner_index(corner_name)
    vdd = float(signoff_env("SIGNOFF_VDD"))
    rule = lut.load_rule(TRIM_JSON)
    scale = {k: 2.0 ** (k / 32) for k in DIES_K}
    ph = {k: phases(corner, k, len(lut.CAL_TEMPS) + PHASES * len(TEMPS)) for k in DIES_K}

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
    cal_jobs = [(corner, vdd, scale[k], t, lut.CAL_TRIM_P, lut.CAL_TRIM_M) + ph[k][j]
                for k in DIES_K for j, t in enumerate(lut.CAL_TEMPS)]
    cal = conversions(work, vvp, cal_jobs, CAL_TIMEOUT_MS, "calibration")
    trims, failed = {}, 0
    for i, k in enumerate(DIES_K):
        (d10, e10, o10, r10, t10), (d60, e60, o60, r60, t60) = cal[2 * i], cal[2 * i + 1]
        if not (d10 and d60 and not e10 and not e60 and r10 > 0 and r60 > 0):
            if k == 0:
                raise MeasurementError(f"{corner_name}: the nominal die's calibration reading ended "
                                       f"without DONE or with ERR (10 C: {cal[2 * i]}, 60 C: {cal[2 * i + 1]})")
            print(f"die 2^({k}/32): a calibration reading ended without DONE or with ERR "
                  f"(10 C: {cal[2 * i]}, 60 C: {cal[2 * i + 1]})", file=sys.stderr)
            failed += 2
            continue
        f10 = 8 * o10 / r10 * lut.F_REF
        f60 = 8 * o60 / r60 * lut.F_REF
        cls, tp, tm = rule.pick(f10, f60)
        trims[k] = (tp, tm, rule.names[cls])
        if k == 0:
            emit("cal_freq_10c_hz", f10)
            emit("cal_freq_60c_hz", f60)
            for t, (o, r, ms) in zip(lut.CAL_TEMPS, ((o10, r10, t10), (o60, r60, t60))):
                emit(f"cal_resolution_{t:g}c_mc", 1e3 * resolution_c([max(o, r)], [sens[int(t)]])[0])
                emit(f"cal_time_{t:g}c_ms", ms)

    # 3. and 4. conversions at each whole degree, every die that has its trim words: phase 0 is
    # step 3's (the rows on one phase a degree), phases 1 .. 5 step 4's
    jobs, owner = [], []
    n0 = len(lut.CAL_TEMPS)
    for k in DIES_K:
        if k not in trims:
            continue
        tp, tm = trims[k][:2]
        for q in range(PHASES):
            for j, t in enumerate(TEMPS):
                jobs.append((corner, vdd, scale[k], t, tp, tm) + ph[k][n0 + q * len(TEMPS) + j])
                owner.append((k, q, j))
    got = conversions(work, vvp, jobs, CONV_TIMEOUT_MS, "conversions")

    figures, all_phases = {}, []
    for k in DIES_K:
        rows = [g for g, o in zip(got, owner) if o[0] == k and o[1] == 0]
        if not rows:
            continue
        ok = [(j, g) for j, g in enumerate(rows) if g[0] and not g[1]]
        bad = len(rows) - len(ok)
        failed += bad
        if k == 0:
            if bad:
                j, g = next((j, g) for j, g in enumerate(rows) if not (g[0] and not g[1]))
                raise MeasurementError(f"{corner_name}: the nominal die's conversion at {TEMPS[j]:g} C "
                                       f"ended without DONE or with ERR ({g})")
            n_fast = np.array([max(g[2], g[3]) for g in rows], float)
            r = resolution_c(n_fast, sens)
            w = int(np.argmax(np.abs(r / 0.1 - 1)))
            emit("res_spread_pct", res_spread_pct(r))
            emit("conv_time_max_ms", max(g[4] for g in rows))
            emit("res_worst_temp_c", TEMPS[w])
            emit("res_worst_mc", 1e3 * r[w])
            emit("res_min_mc", 1e3 * float(r.min()))
            emit("res_max_mc", 1e3 * float(r.max()))
            emit("trim_p", trims[k][0])
            emit("trim_m", trims[k][1])
            np.savetxt(os.path.join(work, "resolution_nominal.csv"),
                       np.column_stack([TEMPS, [g[2] for g in rows], [g[3] for g in rows],
                                        [g[4] for g in rows], 100 * sens, 1e3 * r]),
                       delimiter=",", header="temp_c,n_osc,n_ref,time_ms,sens_pct_per_c,res_mc",
                       comments="", fmt="%.6g")
        if bad:
            print(f"die 2^({k}/32): {bad} of {len(rows)} conversions ended without DONE or with ERR",
                  file=sys.stderr)
        if ok:
            idx = [j for j, _ in ok]
            r = resolution_c(np.array([max(g[2], g[3]) for _, g in ok], float), sens[idx])
            w = int(np.argmax(np.abs(r / 0.1 - 1)))
            figures[k] = (res_spread_pct(r), max(g[4] for _, g in ok), TEMPS[idx[w]])
        # step 4: the die's other phases; every phase's conversion with DONE and no ERR counts
        more = [(o[2], g) for g, o in zip(got, owner) if o[0] == k and o[1] > 0]
        bad = sum(1 for _, g in more if not (g[0] and not g[1]))
        failed += bad
        if bad:
            print(f"die 2^({k}/32): {bad} of {len(more)} conversions at the other phases ended "
                  f"without DONE or with ERR", file=sys.stderr)
        for j, g in [(j, g) for j, g in enumerate(rows)] + more:
            if g[0] and not g[1]:
                r = float(resolution_c([max(g[2], g[3])], [sens[j]])[0])
                all_phases.append((100 * abs(r / 0.1 - 1), k, TEMPS[j], r, g))
    for k in DIES_K:
        if k in figures:
            tp, tm, cls = trims[k]
            sp, ms, tw = figures[k]
            print(f"die 2^({k}/32) = {scale[k]:.4f}: class {cls}, TRIM_P {tp}, TRIM_M {tm}: "
                  f"spread {sp:.2f} % (at {tw:g} C), longest {ms:.3f} ms", file=sys.stderr)
    for tag, keys in (("scaled", R1_K), ("dies", DIES_K)):
        got_w = worst(figures, keys)
        if got_w is None:
            raise MeasurementError(f"{corner_name}: no die of the {tag} set has a conversion with DONE")
        emit(f"res_spread_{tag}_pct", got_w[0])
        emit(f"conv_time_{tag}_max_ms", got_w[1])
        if tag == "dies":
            emit("res_dies_worst_scale", scale[got_w[2]])
    if not all_phases:
        raise MeasurementError(f"{corner_name}: no conversion at the six phases ended with DONE")
    dev, kw, tw, rw, gw = max(all_phases, key=lambda x: x[0])
    over = [x for x in all_phases if x[0] > SPREAD_LIMIT_PCT]
    emit("res_spread_phases_pct", dev)
    emit("conv_time_phases_max_ms", max(x[4][4] for x in all_phases))
    emit("res_phases_worst_scale", scale[kw])
    emit("res_phases_worst_temp_c", tw)
    emit("res_phases_worst_mc", 1e3 * rw)
    emit("res_phases_over_count", len(over))
    emit("res_phases_conversions", len(all_phases))
    for d, k, t, r, g in sorted(over, reverse=True):
        print(f"six phases: die 2^({k}/32) = {scale[k]:.4f}, {t:g} C, TRIM_P {trims[k][0]}, TRIM_M "
              f"{trims[k][1]}: N_OSC {g[2]}, N_REF {g[3]}, r = {1e3 * r:.1f} mC, {d:.2f} %", file=sys.stderr)
    emit("conversions_failed", failed)
    # the vvp processes' own core-minutes and wall minutes (.ci/run adds the difference to the
    # bench's wall time, which it counts as one core)
    emit("conv_core_min", CPU_WALL[0] / 60.0)
    emit("conv_wall_min", CPU_WALL[1] / 60.0)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as e:
        print(f"resolution: error: {e}", file=sys.stderr)
        sys.exit(1)
