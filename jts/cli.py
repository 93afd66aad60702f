"""Command line of the measurement package: `python3 -m jts SUBCOMMAND ...`.

Each subcommand prints its figures on stdout as `name = number` lines, one a
line and nothing else; diagnostics go to stderr. Any failure to measure exits
non-zero (1) with a message naming the cause, and prints no figure in place
of the one it could not make; a wrong ring mode exits 3 after printing the
figures it measured. Usage errors exit 2.
"""

import argparse
import os
import sys

from . import trim
from .edges import rising_edges
from .errors import MeasurementError
from .freq import MIN_PERIODS, frequency, window_mean
from .io import read_table, read_wrdata
from .mode import MIN_PERIODS as MODE_MIN_PERIODS
from .mode import check_ring_mode
from .resolution import res_spread_pct, resolution_c
from .temp_equiv import line_sensitivity, sensitivity, shift_c
from .wakeup import wakeup_time

WRONG_MODE = 3


def emit(name, value):
    print(f"{name} = {value:.10g}")


def signoff_env(name):
    """A variable that signoff sets for a command bench ($SIGNOFF_DIR, $SIGNOFF_HEADER, ...)."""
    v = os.environ.get(name)
    if not v:
        raise MeasurementError(f"${name} is not set: run this bench through signoff")
    return v


def _names(text):
    return [s for s in text.split(",") if s]


def _edges(wave, node, vdd):
    return rising_edges(wave["time"], wave[node], vdd)


def cmd_freq(a):
    wave = read_wrdata(a.file, [a.node])
    f = frequency(_edges(wave, a.node, a.vdd), a.after, a.before, a.min_periods, a.periods)
    print(f"{a.file}: {f.periods} periods, {f.first_edge_s:.6g} to {f.last_edge_s:.6g} s",
          file=sys.stderr)
    emit(a.name, f.freq_hz)


def report_ring_mode(wave, taps, inv, vdd, after, min_periods):
    r = check_ring_mode(wave["time"], [wave[n] for n in taps], [wave[n] for n in inv],
                        vdd, after, min_periods)
    if r.freq_hz is not None:
        emit("ring_freq_hz", r.freq_hz)
        emit("ring_edges", r.edges)
        emit("ring_lag_min", min(r.lags))
        emit("ring_lag_max", max(r.lags))
        emit("ring_phase_min", min(r.phase))
        emit("ring_phase_max", max(r.phase))
    emit("ring_mode_ok", int(r.ok))
    print(f"ring mode: {r.verdict}", file=sys.stderr)
    return r.ok


def cmd_mode(a):
    taps, inv = _names(a.taps), _names(a.inv)
    wave = read_wrdata(a.file, taps + inv)
    return 0 if report_ring_mode(wave, taps, inv, a.vdd, a.after, a.min_periods) else WRONG_MODE


def cmd_wakeup(a):
    taps, inv = _names(a.taps or ""), _names(a.inv or "")
    if bool(taps) != bool(inv) or (taps and a.ring_vdd is None):
        raise MeasurementError("the mode check needs --taps, --inv and --ring-vdd together")
    wave = read_wrdata(a.file, [a.node] + taps + inv)
    w = wakeup_time(_edges(wave, a.node, a.vdd), a.t0, a.end)
    if taps and not report_ring_mode(wave, taps, inv, a.ring_vdd, a.t0 + w.wakeup_s,
                               MODE_MIN_PERIODS):
        print("wrong ring mode: the run has no wake-up time", file=sys.stderr)
        return WRONG_MODE
    print(f"{a.file}: {w.periods} periods to {a.end:g} s", file=sys.stderr)
    emit("wakeup_ms", 1e3 * w.wakeup_s)
    emit("final_freq_hz", 1.0 / w.final_period_s)
    return 0


def _five(path):
    tab = read_table(path, ["temp_c", "freq_hz"])
    return tab["temp_c"], tab["freq_hz"]


def cmd_inaccuracy(a):
    curve = trim.batch_curve(*_five(a.nominal))
    r = trim.read_sample(curve, *_five(a.sample))
    emit("inaccuracy_c", r.inaccuracy_c)
    emit("untrimmed_c", r.untrimmed_c)
    emit("extrap_c", r.extrap_c)


def cmd_spread(a):
    curve = trim.batch_curve(*_five(a.nominal))
    readings = [trim.read_sample(curve, *_five(p)) for p in a.samples]
    lo, hi = trim.three_sigma([r.inaccuracy_c for r in readings])
    emit("inaccuracy_lo_c", lo)
    emit("inaccuracy_hi_c", hi)
    emit("untrimmed_spread_c", trim.untrimmed_spread_c(readings))
    emit("extrap_max_c", max(r.extrap_c for r in readings))


def cmd_sens(a):
    emit("sens_per_c", sensitivity(a.f_minus, a.f_plus, a.step))


def cmd_shift(a):
    emit(a.name, shift_c(a.f_a, a.f_b, sensitivity(a.f_minus, a.f_plus, a.step)))


def cmd_linesens(a):
    s = sensitivity(a.f_minus, a.f_plus, a.step)
    emit("line_sensitivity_c_per_v", line_sensitivity(a.f16, a.f18, a.f20, s))
    emit("sens_per_c", s)


def cmd_resolution(a):
    tab = read_table(a.table, ["n_fast", "sens_per_c"])
    emit("res_spread_pct", res_spread_pct(resolution_c(tab["n_fast"], tab["sens_per_c"])))


def cmd_mean(a):
    wave = read_wrdata(a.file, [a.column] + ([a.node] if a.node else []))
    start, end = a.after, a.before if a.before is not None else float(wave["time"][-1])
    if a.node:
        if a.vdd is None:
            raise MeasurementError("--node needs --vdd")
        f = frequency(_edges(wave, a.node, a.vdd), a.after, a.before, a.min_periods)
        start, end = f.first_edge_s, f.last_edge_s
        print(f"{a.file}: mean over {f.periods} periods", file=sys.stderr)
    emit(a.name, a.scale * window_mean(wave["time"], wave[a.column], start, end))


INACCURACY_HELP = """\
Reads two tables with columns `temp_c freq_hz`, one row at each of 0, 10, 35,
60 and 70 C: the corner's nominal circuit and one mismatch sample. Prints
inaccuracy_c: the signed error of largest magnitude at 0, 35 and 70 C after
the two-point trim at 10 and 60 C onto the batch curve G (cubic in ln f fitted
to the nominal); untrimmed_c: the signed error of largest magnitude over the
five temperatures of the reading G(ln f) with no trim; extrap_c: how far the
sample's farthest point lies outside the nominal's ln f span, as a temperature
on the nominal curve, |G(ln f) - G(nearest end of the span)| in C (0 when all
points lie inside). A G that is not monotonic over the span used fails."""


def _parser():
    p = argparse.ArgumentParser(prog="python3 -m jts", description=__doc__.split("\n\n")[1],
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = p.add_subparsers(dest="command", required=True)

    s = sub.add_parser("freq", help="frequency from rising edges: whole periods over their time")
    s.add_argument("file")
    s.add_argument("--node", required=True, help="vector name, e.g. v(osc)")
    s.add_argument("--vdd", type=float, required=True, help="the node's supply; threshold vdd/2")
    s.add_argument("--after", type=float, required=True, help="settling time, s")
    s.add_argument("--before", type=float, help="end of the window, s")
    s.add_argument("--min-periods", type=int, default=MIN_PERIODS)
    s.add_argument("--periods", type=int, help="use exactly the first N periods")
    s.add_argument("--name", default="freq_hz", help="figure name printed")
    s.set_defaults(run=cmd_freq)

    s = sub.add_parser("mode", help="ring mode: one edge, outputs in anti-phase (exit 3 if not)")
    s.add_argument("file")
    s.add_argument("--taps", required=True,
                   help="one output per stage, comma-separated, in the order the edge travels, "
                   "each rising T/(2N) after the one before (inverting stages: OUTP, "
                   "OUTN, OUTP, ... alternately)")
    s.add_argument("--inv", required=True, help="the complement of each tap, same order")
    s.add_argument("--vdd", type=float, required=True, help="the taps' supply (VREG)")
    s.add_argument("--after", type=float, required=True, help="settling time, s")
    s.add_argument("--min-periods", type=int, default=MODE_MIN_PERIODS)
    s.set_defaults(run=cmd_mode)

    s = sub.add_parser("wakeup", help="wake-up time, ms (optionally with the ring mode check)")
    s.add_argument("file")
    s.add_argument("--node", required=True)
    s.add_argument("--vdd", type=float, required=True)
    s.add_argument("--t0", type=float, required=True, help="EN rising time, s")
    s.add_argument("--end", type=float, required=True, help="end of the run, t0 + 2 ms, s")
    s.add_argument("--taps", help="ring taps for the mode check (as for mode)")
    s.add_argument("--inv", help="their complements")
    s.add_argument("--ring-vdd", type=float, help="the taps' supply (VREG)")
    s.set_defaults(run=cmd_wakeup)

    s = sub.add_parser("inaccuracy", help="one sample's trimmed and untrimmed error",
                       description=INACCURACY_HELP,
                       formatter_class=argparse.RawDescriptionHelpFormatter)
    s.add_argument("--nominal", required=True)
    s.add_argument("--sample", required=True)
    s.set_defaults(run=cmd_inaccuracy)

    s = sub.add_parser("spread", help="mean +- 3 sigma over samples, untrimmed spread",
                       description="Tables as for inaccuracy, many samples. Prints "
                       "inaccuracy_lo_c and inaccuracy_hi_c (mean -+ 3 sigma, n - 1), "
                       "untrimmed_spread_c (largest 3 sigma of the untrimmed reading "
                       "over the five temperatures), extrap_max_c.")
    s.add_argument("--nominal", required=True)
    s.add_argument("samples", nargs="+")
    s.set_defaults(run=cmd_spread)

    def sens_args(s):
        s.add_argument("--f-minus", type=float, required=True, help="f at T - 2.5 C, Hz")
        s.add_argument("--f-plus", type=float, required=True, help="f at T + 2.5 C, Hz")
        s.add_argument("--step", type=float, default=5.0, help="their temperature step, C")

    s = sub.add_parser("sens", help="S = d ln f / dT, 1/C")
    sens_args(s)
    s.set_defaults(run=cmd_sens)

    s = sub.add_parser("shift", help="a frequency shift as temperature, |d ln f| / S")
    s.add_argument("--f-a", type=float, required=True)
    s.add_argument("--f-b", type=float, required=True)
    s.add_argument("--name", default="shift_c")
    sens_args(s)
    s.set_defaults(run=cmd_shift)

    s = sub.add_parser("linesens", help="line sensitivity, C/V, from f at 1.6, 1.8, 2.0 V")
    s.add_argument("--f16", type=float, required=True)
    s.add_argument("--f18", type=float, required=True)
    s.add_argument("--f20", type=float, required=True)
    sens_args(s)
    s.set_defaults(run=cmd_linesens)

    s = sub.add_parser("resolution", help="res_spread_pct from a table: n_fast sens_per_c")
    s.add_argument("table")
    s.set_defaults(run=cmd_resolution)

    s = sub.add_parser("mean", help="time average of a vector (whole periods with --node)")
    s.add_argument("file")
    s.add_argument("--column", required=True, help="vector to average, e.g. i(vmeas)")
    s.add_argument("--node", help="oscillator node: average over whole periods")
    s.add_argument("--vdd", type=float)
    s.add_argument("--after", type=float, required=True)
    s.add_argument("--before", type=float)
    s.add_argument("--min-periods", type=int, default=MIN_PERIODS)
    s.add_argument("--scale", type=float, default=1.0, help="factor applied; a negative one written as --scale=-1e9 (A into nA, sign flipped)")
    s.add_argument("--name", required=True)
    s.set_defaults(run=cmd_mean)
    return p


def main(argv=None):
    a = _parser().parse_args(argv)
    try:
        return a.run(a) or 0
    except MeasurementError as e:
        print(f"jts {a.command}: error: {e}", file=sys.stderr)
        return 1
