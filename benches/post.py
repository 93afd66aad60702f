"""Post scripts of the benches: each reads the waveforms that its deck wrote in $SIGNOFF_DIR and
prints the bench's figures as `name = number` lines, through the measurement package jts.

    python3 benches/post.py BENCH

Any measurement that cannot be made ends the script with an error (non-zero exit) and prints no
figure in its place.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from jts.cli import emit, report_ring_mode  # noqa: E402
from jts.edges import rising_edges  # noqa: E402
from jts.errors import MeasurementError  # noqa: E402
from jts.freq import frequency, window_mean  # noqa: E402
from jts.io import read_wrdata  # noqa: E402
from jts.mode import MIN_PERIODS as MODE_MIN_PERIODS  # noqa: E402
from jts.temp_equiv import line_sensitivity, sensitivity, shift_c  # noqa: E402
from jts.wakeup import wakeup_time  # noqa: E402

# Settling: edges before this share of a run are not used (a run is at least 30 periods
# long, so at least 18 whole periods remain).
SETTLE_SHARE = 1.0 / 3.0


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasurementError("SIGNOFF_DIR is not set: run this through signoff")
    return d


def corner_vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_VDD is not set to a number: run this through signoff")


def osc_freq(path, node="v(osc)", periods=None):
    """Frequency of OSC in one waveform file, after the settling share of the run. The threshold is
    half the supply: the file's v(vdd) where it has one (runs at another supply), else the corner's."""
    wave = read_wrdata(path)
    t = wave["time"]
    vdd = float(wave["v(vdd)"][0]) if "v(vdd)" in wave.names else corner_vdd()
    edges = rising_edges(t, wave[node], vdd)
    after = t[0] + SETTLE_SHARE * (t[-1] - t[0])
    f = frequency(edges, after=after, periods=periods)
    return f.freq_hz


def bench_freq(d):
    f = {dt: osc_freq(os.path.join(d, f"freq_{dt}.dat")) for dt in ("-2.5", "0", "2.5")}
    s = sensitivity(f["-2.5"], f["2.5"], 5.0)
    emit("freq_hz", f["0"])
    emit("sens_pct_per_c", 100.0 * s)
    wave = read_wrdata(os.path.join(d, "freq_0.dat"), ["v(xdut.vreg)"])
    emit("vreg_v", float(wave["v(xdut.vreg)"][-1]))


RING = "v(xdut.xcore.xring.{})"
TAPS = [RING.format("p1"), RING.format("n2"), "v(xdut.outp)"]
INV = [RING.format("n1"), RING.format("p2"), "v(xdut.outn)"]


# The mode bench holds the ring from the start to this time (benches/mode.sp); edges are counted
# from HELD_FROM_S, once the held state has settled (from zero state the nodes take ~22 us to
# reach it at ss_cold: OUTN rose at 21.6 us in the CI run of commit 547a1a8).
HOLD_RELEASE_S = 100e-6
HELD_FROM_S = 50e-6


def bench_mode(d):
    wave = read_wrdata(os.path.join(d, "mode.dat"), ["v(xdut.vreg)"] + TAPS + INV)
    t = wave["time"]
    vreg = float(wave["v(xdut.vreg)"][-1])
    held = [rising_edges(t, wave[n], vreg) for n in TAPS + INV]
    emit("held_edges", sum(int(((e > HELD_FROM_S) & (e < HOLD_RELEASE_S)).sum()) for e in held))
    # A wrong mode (several edges, OUTP and OUTN in phase, a stopped ring) is the row's verdict,
    # printed as ring_mode_ok = 0, not an error of the measurement.
    report_ring_mode(wave, TAPS, INV, vreg, t[0] + SETTLE_SHARE * (t[-1] - t[0]), MODE_MIN_PERIODS)


# The wake-up bench's EN edge and the end of its run (t0 + 2 ms), as benches/wakeup.sp sets them.
WAKEUP_T0_S = 10e-6
WAKEUP_END_S = WAKEUP_T0_S + 2e-3
# The active bench averages after wake-up, from this time on (benches/active.sp).
ACTIVE_AFTER_S = 0.6e-3


def bench_wakeup(d):
    wave = read_wrdata(os.path.join(d, "wakeup.dat"), ["v(osc)", "v(xdut.vreg)"] + TAPS + INV)
    w = wakeup_time(rising_edges(wave["time"], wave["v(osc)"], corner_vdd()),
                    WAKEUP_T0_S, WAKEUP_END_S)
    vreg = float(wave["v(xdut.vreg)"][-1])
    if not report_ring_mode(wave, TAPS, INV, vreg, WAKEUP_T0_S + w.wakeup_s, MODE_MIN_PERIODS):
        raise MeasurementError("wrong ring mode: the run has no wake-up time")
    emit("wakeup_ms", 1e3 * w.wakeup_s)
    emit("final_freq_hz", 1.0 / w.final_period_s)
    emit("vreg_v", vreg)


def bench_active(d):
    wave = read_wrdata(os.path.join(d, "active.dat"), ["v(osc)", "i(vdd)", "v(xdut.vreg)"])
    t = wave["time"]
    f = frequency(rising_edges(t, wave["v(osc)"], corner_vdd()), after=ACTIVE_AFTER_S)
    emit("active_current_na", -1e9 * window_mean(t, wave["i(vdd)"], f.first_edge_s, f.last_edge_s))
    emit("freq_hz", f.freq_hz)
    emit("vreg_v", float(wave["v(xdut.vreg)"][-1]))


def bench_linesens(d):
    f = {k: osc_freq(os.path.join(d, f"linesens_{k}.dat")) for k in ("v16", "v18", "v20", "tm", "tp")}
    s = sensitivity(f["tm"], f["tp"], 5.0)
    emit("line_sensitivity_c_per_v", line_sensitivity(f["v16"], f["v18"], f["v20"], s))
    emit("sens_pct_per_c", 100.0 * s)
    for k in ("v16", "v18", "v20"):
        emit(f"freq_{k}_hz", f[k])


def bench_psrr(d):
    f = {k: osc_freq(os.path.join(d, f"psrr_{k}.dat"), periods=16 if k in ("off", "on") else None)
         for k in ("off", "on", "tm", "tp")}
    s = sensitivity(f["tm"], f["tp"], 5.0)
    emit("supply_shift_c", shift_c(f["off"], f["on"], s))
    emit("freq_off_hz", f["off"])
    emit("freq_on_hz", f["on"])


HEADER_EN_S = 10e-6     # EN's rise in benches/header.sp
SETTLE_TOLERANCE = 0.01  # of VREG's final mean, outside its final ripple band
FINAL_SPAN_S = 0.2e-3    # the final band: VREG's least and greatest over the run's last 0.2 ms


def bench_header(d):
    """VREG carries the ring's ripple (one dip an edge), so it settles into a band, not to a value:
    the band is VREG's range over the last 0.2 ms, widened by 1 % of its mean there; the figure is
    the time from EN after which VREG never leaves it."""
    wave = read_wrdata(os.path.join(d, "header_settle.dat"), ["v(xdut.vreg)"])
    t, v = wave["time"], wave["v(xdut.vreg)"]
    tail = t >= t[-1] - FINAL_SPAN_S
    mean = window_mean(t, v, t[-1] - FINAL_SPAN_S, t[-1])
    if not mean > 0:
        raise MeasurementError(f"VREG's final mean is {mean:g} V: the header does not start")
    lo, hi = v[tail].min() - SETTLE_TOLERANCE * mean, v[tail].max() + SETTLE_TOLERANCE * mean
    outside = (v < lo) | (v > hi)
    last_out = t[outside][-1] if outside.any() else t[0]
    emit("vreg_settle_ms", 1e3 * max(0.0, last_out - HEADER_EN_S))
    emit("vreg_v", mean)
    emit("vreg_ripple_mv", 1e3 * float(v[tail].max() - v[tail].min()))


BENCHES = {"header": bench_header, "freq": bench_freq, "mode": bench_mode, "wakeup": bench_wakeup, "active": bench_active,
           "linesens": bench_linesens, "psrr": bench_psrr}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](run_dir())
    except MeasurementError as e:
        print(f"post.py {argv[1]}: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
