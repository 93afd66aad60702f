"""macro: the whole macro at the corner, from zero state to one conversion (a command bench;
transistors of the analog part, with the drawn core's extracted netlist as signoff's
configuration gives it, and the converter's RTL).

The specification, section Figures, conversion_err_counts. jts_top from zero state (all nodes at
0 V, VDD already at the corner's supply): RST_N rises, EN rises, the converter's wake sequence
releases HOLD and ends; START is raised off the reference's edges during the wake and held until
BUSY has risen; one conversion runs against a 32.768 kHz reference with 5 ns edges. The
converter's frequency, f_conv = P N_OSC / N_REF x 32768 Hz, is compared with OSC's own frequency
over the same conversion (the rising edges of OSC between BUSY's rise and DONE's rise):
    conversion_err_counts = N_fast |f_conv / f_OSC - 1|,  N_fast = max(N_OSC, N_REF),
the converter's own counts: with P > 1 one count of N_OSC is P oscillator cycles (design review
G1). A run that ends without DONE, or with ERR, has no value: the bench then exits non-zero.

signoff runs this once per corner (SIGNOFF_CORNER, _PROCESS, _VDD, _TEMP set; with `--at` the
supply and temperature of `make corners`) in $SIGNOFF_DIR, with $SIGNOFF_HEADER (models, corner,
the [spice] options) and $SIGNOFF_NETLIST (the cells). It compiles the converter's RTL there for
ngspice's d_cosim (Icarus), writes the deck macro.sp and runs it in one ngspice session.

Prints conversion_err_counts, the counts, the trim words, the two frequencies, the conversion
time (BUSY's rise to DONE's rise), the time from EN to BUSY and the simulation's wall time.
"""
import math
import os
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from jts.cli import emit, signoff_env  # noqa: E402
from jts.edges import falling_edges, rising_edges  # noqa: E402
from jts.errors import MeasurementError  # noqa: E402
from jts.freq import frequency, window_mean  # noqa: E402
from jts.io import read_wrdata  # noqa: E402
from ngrun import run_ngspice  # noqa: E402

F_REF_HZ = 32768.0
T_REF_S = 1.0 / F_REF_HZ

# ------------------------------------------------------------------------------------------------
# Trim words. The trim rule belongs to the model (the architecture, section "Macro pins": a rule
# that the model owns picks the die's trim words from its two calibration readings at 10 and 60 C),
# which is not built yet. Until it is, this interim rule picks them from the same two readings:
#   P: the largest of 1, 2, 4, 8 that keeps the prescaled oscillator at 10 C at or above the
#      reference. From 10 C up the oscillator counter is then the faster one, so a conversion
#      takes about N_fast P / f, under N_fast / f_ref; more prescaling would move the die's
#      range across f_ref, where the first hand table's bins are slowest (12-14 ms), while any
#      prescaling lowers the rate at which the oscillator domain runs.
#   M: the least M of the trim's set ({1, 1.5} x 2^(3..10)) that gives K >= 7 reference cycles in
#      the estimation window at 70 C (two valid bits; the architecture, "Frequency plan"), with
#      f(70) extrapolated from the readings as ln f linear in T: f60 (f60 / f10)^(1/5).
# The readings are those of each process's nominal die at 1.8 V: OSC of the analog top (switch,
# extracted core, level shifter) with its load (jts_osc_load), gear, a maximum step of a
# hundredth of a period, 40 periods after 0.3 ms; scratch runs (ngspice, the kit's combined
# models) of the blocks and the drawn core as they stand on this branch. The rule gives ss P = 1,
# M = 64; tt P = 1, M = 128; ff P = 4, M = 64. Closest to a threshold: ss's f(70) estimate needs
# M >= 49.1 (2 % above M = 48), tt's 10 C reading is 6 % under 2 f_ref (P = 2).
CAL_HZ = {"ss": (18.09e3, 150.4e3), "tt": (61.51e3, 365.4e3), "ff": (182.5e3, 763.1e3)}
K_MIN_70C = 7


def window_m(trim_m):
    """M = {2, 3}[TRIM_M[0]] << (2 + TRIM_M[3:1]): 8 .. 1536 (as rtl/jts_fdc.sv)."""
    return (3 if trim_m & 1 else 2) << (2 + (trim_m >> 1))


def trim_words(f10, f60):
    """(TRIM_P, TRIM_M) of the interim rule from a die's readings at 10 and 60 C, in Hz."""
    trim_p = max(tp for tp in range(4) if tp == 0 or f10 / 2 ** tp >= F_REF_HZ)
    f70 = f60 * (f60 / f10) ** (10.0 / 50.0)
    for trim_m in sorted(range(16), key=window_m):
        if window_m(trim_m) * 2 ** trim_p * F_REF_HZ / f70 >= K_MIN_70C:
            return trim_p, trim_m
    raise MeasurementError(f"no window M gives K >= {K_MIN_70C} at 70 C (f70 ~ {f70:g} Hz)")


# ------------------------------------------------------------------------------------------------
# Run length and step. The nominal die's frequency at 0, 10, 27, 60 and 70 C, 1.8 V (the same
# scratch runs as the readings) gives the run its maximum step, a fraction of the expected period
# (ln f interpolated in T; the supply moves f by well under 1 % over 1.6-2.0 V). The step bounds
# only the time between points: the level shifter's and the converter's edges are resolved by the
# step control and the bridges' breakpoints.
F_NOMINAL_HZ = {
    "ss": {0: 10.28e3, 10: 18.09e3, 27: 42.09e3, 60: 150.4e3, 70: 204.0e3},
    "tt": {0: 37.40e3, 10: 61.51e3, 27: 127.4e3, 60: 365.4e3, 70: 466.9e3},
    "ff": {0: 120.6e3, 10: 182.5e3, 27: 329.8e3, 60: 763.1e3, 70: 928.7e3},
}
STEPS_PER_PERIOD = 40
MAX_STEP_S = 1e-6

# Stimulus (from zero state): RST_N rises at 2 us and EN at 10 us; START rises a quarter
# reference period after the 10th rising reference edge (0.31 ms, during the wake) and falls at
# 1.25 ms, after BUSY has risen (the wake ends 33 to 34 reference periods after EN, 1.02-1.05 ms);
# the bench checks that BUSY rose while START was high. The run stops where DONE or ERR rises
# (ngspice's `stop when`), or at RUN_END_S: the wake, then 16 ms, more than the first hand
# table's longest conversion (about 14 ms), so a run that reaches RUN_END_S had no result.
RST_RISE_S = 2e-6
EN_RISE_S = 10e-6
START_RISE_S = 10.25 * T_REF_S
START_FALL_S = 1.25e-3
EDGE_S = 5e-9
RUN_END_S = 1.1e-3 + 16e-3

# Drivers: the chip's supply reaches the macro's VDD pin through 10 ohm (the supply-rejection
# row's source impedance); every logic input is an ideal ramp with 5 ns edges (the reference's)
# behind the output resistance of a sky130_fd_sc_hd__buf_1, about 8 kOhm (its rise delay grows by
# 7.9 ps per fF of load in the kit's Liberty, tt, 25 C, 1.8 V); the trim pins are driven levels.
DECK = """* macro at {corner}: process {process}, vdd {vdd} V, temp {temp} C; enable, wake, one conversion
* (jts_top: the analog part's transistors and the converter's RTL; written by benches/macro.py)
.include {header}
.include {netlist}
.include {root}/spice/jts_analog.spice
.include {root}/spice/jts_osc_load.spice
.include {root}/spice/jts_top.spice
vsup vsup 0 {vdd}
rsup vsup vdd 10
vclk clk_s 0 pulse(0 {vdd} 0 {edge} {edge} {clk_high} {t_ref})
rclk clk_s clk_ref 8k
vrst rst_s 0 pwl(0 0 {rst_rise} 0 {rst_rise_end} {vdd})
rrst rst_s rst_n 8k
ven en_s 0 pwl(0 0 {en_rise} 0 {en_rise_end} {vdd})
ren en_s en 8k
vst st_s 0 pwl(0 0 {st_rise} 0 {st_rise_end} {vdd} {st_fall} {vdd} {st_fall_end} 0)
rstart st_s start 8k
{trim_drivers}
xtop vdd 0 en start clk_ref rst_n tp0 tp1 tm0 tm1 tm2 tm3 busy done err
+ no0 no1 no2 no3 no4 no5 no6 no7 no8 no9 no10 no11 no12 no13 no14 no15
+ nr0 nr1 nr2 nr3 nr4 nr5 nr6 nr7 nr8 nr9 nr10 nr11 nr12 nr13 nr14 nr15
+ osc jts_top
.save v(vdd) v(en) v(start) v(osc) v(busy) v(done) v(err) v(xtop.hold) v(xtop.xana.vreg)
+ v(no0) v(no1) v(no2) v(no3) v(no4) v(no5) v(no6) v(no7) v(no8) v(no9) v(no10) v(no11) v(no12)
+ v(no13) v(no14) v(no15) v(nr0) v(nr1) v(nr2) v(nr3) v(nr4) v(nr5) v(nr6) v(nr7) v(nr8) v(nr9)
+ v(nr10) v(nr11) v(nr12) v(nr13) v(nr14) v(nr15)
.control
* XSPICE lowers trtol from 7 to 1 once a circuit has 'A' devices, a sevenfold tighter bound on
* every analog step's truncation error (at tt the run took 2.5 times as long); the bridges and
* d_cosim are event-driven and take no truncation error, so the analog part keeps the default of
* every other bench
set xtrtol=7
set wr_singlescale
set wr_vecnames
set numdgt=12
stop when v(done) > {v_stop}
stop when v(err) > {v_stop}
tran {tmax} {tstop} 0 {tmax} uic
let last = length(time) - 1
let n_osc = 0
let n_ref = 0
let w = 1
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let n_osc = n_osc + w * (v(no$b)[last] gt {v_half})
  let n_ref = n_ref + w * (v(nr$b)[last] gt {v_half})
  let w = w * 2
end
let done_end = v(done)[last] gt {v_half}
let err_end = v(err)[last] gt {v_half}
let t_end = time[last]
print n_osc n_ref done_end err_end t_end > macro_counts.txt
wrdata macro.dat v(en) v(start) v(osc) v(busy) v(done) v(err) v(xtop.hold) v(xtop.xana.vreg)
.endc
"""

def expected_freq(process, temp):
    """The nominal die's frequency at temp (ln f interpolated, and extrapolated, in T)."""
    table = sorted(F_NOMINAL_HZ[process].items())
    ts = [t for t, _ in table]
    i = min(max(1, next((k for k, t in enumerate(ts) if t >= temp), len(ts) - 1)), len(ts) - 1)
    (t0, f0), (t1, f1) = table[i - 1], table[i]
    return math.exp(math.log(f0) + (temp - t0) * (math.log(f1) - math.log(f0)) / (t1 - t0))


def write_deck(run_dir, corner, vdd, process, temp, trim_p, trim_m):
    levels = {"tp0": trim_p & 1, "tp1": trim_p >> 1 & 1,
              **{f"tm{b}": trim_m >> b & 1 for b in range(4)}}
    trim_drivers = "\n".join(f"r{pin} {pin} {'vsup' if bit else '0'} 8k" for pin, bit in levels.items())
    tmax = min(MAX_STEP_S, 1.0 / (expected_freq(process, temp) * STEPS_PER_PERIOD))
    deck = DECK.format(
        corner=corner, process=process, temp=temp, header=signoff_env("SIGNOFF_HEADER"),
        netlist=signoff_env("SIGNOFF_NETLIST"), root=ROOT,
        vdd=vdd, edge=EDGE_S, clk_high=f"{T_REF_S / 2 - EDGE_S:.9g}", t_ref=f"{T_REF_S:.9g}",
        rst_rise=RST_RISE_S, rst_rise_end=RST_RISE_S + EDGE_S,
        en_rise=EN_RISE_S, en_rise_end=EN_RISE_S + EDGE_S,
        st_rise=f"{START_RISE_S:.9g}", st_rise_end=f"{START_RISE_S + EDGE_S:.9g}",
        st_fall=START_FALL_S, st_fall_end=START_FALL_S + EDGE_S,
        trim_drivers=trim_drivers, v_stop=f"{0.9 * vdd:.6g}", v_half=f"{0.5 * vdd:.6g}",
        tmax=f"{tmax:.4g}", tstop=RUN_END_S)
    path = os.path.join(run_dir, "macro.sp")
    with open(path, "w") as fh:
        fh.write(deck + ".end\n")
    return path, tmax


def compile_rtl(run_dir):
    """The converter's RTL compiled for d_cosim into the run folder (jts_top loads jts_fdc.vvp)."""
    cmd = ["iverilog", "-g2012", "-I", os.path.join(ROOT, "rtl"), "-o",
           os.path.join(run_dir, "jts_fdc.vvp"), os.path.join(ROOT, "rtl", "jts_fdc.sv")]
    done = subprocess.run(cmd, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"iverilog exited {done.returncode}: {done.stderr.strip()[:400]}")


def run_deck(run_dir, deck):
    wall, text = run_ngspice(deck, run_dir, "macro.log")
    if "Override trtol to 7" not in text:
        raise MeasurementError(f"ngspice did not take xtrtol=7 (see {os.path.join(run_dir, 'macro.log')})")
    return wall


def read_printed(path, names):
    """Values that ngspice's `print a b > FILE` wrote as `name = number` lines."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file (the deck did not reach its print)")
    values = {}
    with open(path) as fh:
        for line in fh:
            if "=" in line:
                k, _, v = line.partition("=")
                try:
                    values[k.strip()] = float(v)
                except ValueError:
                    raise MeasurementError(f"{path}: garbled line {line.strip()!r}")
    missing = [n for n in names if n not in values]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return values


def one_edge(edges, what):
    if len(edges) != 1:
        raise MeasurementError(f"expected one {what}, found {len(edges)}")
    return float(edges[0])


def measure(run_dir, vdd, trim_p):
    c = read_printed(os.path.join(run_dir, "macro_counts.txt"),
                     ["n_osc", "n_ref", "done_end", "err_end", "t_end"])
    if c["err_end"] or not c["done_end"]:
        raise MeasurementError(f"the conversion did not end with DONE (DONE {c['done_end']:g}, "
                               f"ERR {c['err_end']:g} at {c['t_end']:g} s): no value")
    n_osc, n_ref = int(c["n_osc"]), int(c["n_ref"])
    if n_osc <= 0 or n_ref <= 0:
        raise MeasurementError(f"empty counts: N_OSC {n_osc}, N_REF {n_ref}")
    wave = read_wrdata(os.path.join(run_dir, "macro.dat"),
                       ["v(en)", "v(start)", "v(osc)", "v(busy)", "v(done)", "v(err)",
                        "v(xtop.hold)", "v(xtop.xana.vreg)"])
    t = wave["time"]
    en_rise = one_edge(rising_edges(t, wave["v(en)"], vdd), "EN rise")
    hold_rise = one_edge(rising_edges(t, wave["v(xtop.hold)"], vdd), "HOLD rise")
    start_rise = one_edge(rising_edges(t, wave["v(start)"], vdd), "START rise")
    start_fall = one_edge(falling_edges(t, wave["v(start)"], vdd), "START fall")
    busy_rise = one_edge(rising_edges(t, wave["v(busy)"], vdd), "BUSY rise")
    done_rise = one_edge(rising_edges(t, wave["v(done)"], vdd), "DONE rise")
    if len(rising_edges(t, wave["v(err)"], vdd)):
        raise MeasurementError("ERR rose: no value")
    if not en_rise < hold_rise < start_rise < busy_rise < start_fall < done_rise:
        raise MeasurementError(
            f"the sequence is not EN, HOLD, START, BUSY, START low, DONE: EN {en_rise:g}, "
            f"HOLD {hold_rise:g}, START {start_rise:g}, BUSY {busy_rise:g}, START low "
            f"{start_fall:g}, DONE {done_rise:g} s")
    f_osc = frequency(rising_edges(t, wave["v(osc)"], vdd), after=busy_rise, before=done_rise)
    p = 2 ** trim_p
    f_conv = p * n_osc / n_ref * F_REF_HZ
    n_fast = max(n_osc, n_ref)
    emit("conversion_err_counts", n_fast * abs(f_conv / f_osc.freq_hz - 1.0))
    emit("n_osc", n_osc)
    emit("n_ref", n_ref)
    emit("n_fast", n_fast)
    emit("freq_conv_hz", f_conv)
    emit("freq_osc_hz", f_osc.freq_hz)
    emit("osc_periods", f_osc.periods)
    emit("conv_time_ms", 1e3 * (done_rise - busy_rise))
    emit("take_ms", 1e3 * (busy_rise - en_rise))
    emit("hold_ms", 1e3 * (hold_rise - en_rise))
    emit("vreg_v", window_mean(t, wave["v(xtop.xana.vreg)"], busy_rise, done_rise))


def main():
    try:
        run_dir = signoff_env("SIGNOFF_DIR")
        corner, process = signoff_env("SIGNOFF_CORNER"), signoff_env("SIGNOFF_PROCESS")
        vdd, temp = float(signoff_env("SIGNOFF_VDD")), float(signoff_env("SIGNOFF_TEMP"))
        if process not in CAL_HZ:
            raise MeasurementError(f"process {process!r} has no calibration readings here "
                                   f"(known: {', '.join(CAL_HZ)})")
        trim_p, trim_m = trim_words(*CAL_HZ[process])
        compile_rtl(run_dir)
        deck, tmax = write_deck(run_dir, corner, vdd, process, temp, trim_p, trim_m)
        wall = run_deck(run_dir, deck)
        emit("trim_p", trim_p)
        emit("trim_m", trim_m)
        emit("prescaler_p", 2 ** trim_p)
        emit("window_m", window_m(trim_m))
        emit("max_step_ns", 1e9 * tmax)
        emit("sim_wall_s", wall)
        measure(run_dir, vdd, trim_p)
        # The waveform (0.1-1 GB over a conversion) has served once the figures are printed; a
        # run without a value keeps it for the diagnosis.
        os.remove(os.path.join(run_dir, "macro.dat"))
    except MeasurementError as e:
        print(f"macro: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
