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

Beside them, the temperature that firmware would read from the conversion: reading_c, firmware's
two-point formula (jts/firmware.py) on the conversion's counts, with the class that the trim rule
picks for the corner's nominal die, that die's calibration readings f10 and f60 (the model's
frequencies at 10 and 60 C, as for its trim words) and the class's batch curve G from
rtl/jts_fdc_trim.json; reading_error_c = reading_c - the run's temperature. A plain line says how
they were made: model view for the calibration readings and G, transistors + converter RTL for the
conversion.
"""
import math
import os
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from jts import firmware, lut, oscmodel  # noqa: E402
from jts.cli import emit, signoff_env  # noqa: E402
from jts.edges import falling_edges, rising_edges  # noqa: E402
from jts.errors import MeasurementError  # noqa: E402
from jts.freq import frequency, window_mean  # noqa: E402
from jts.io import read_wrdata  # noqa: E402
from ngrun import run_ngspice  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

F_REF_HZ = 32768.0
T_REF_S = 1.0 / F_REF_HZ

# ------------------------------------------------------------------------------------------------
# Trim words: the trim rule (jts/lut.py, its constants generated with the look-up table in
# rtl/jts_fdc_trim.json) applied to the die's two calibration readings at 10 and 60 C. The die is
# the nominal die of the run's process at the run's supply, and its readings are the real-number
# model's frequencies there (model/jts_osc_model.sv, the model's corner of that process; the
# converter's own calibration conversions through its RTL are bench resolution's). The same model
# gives the run's expected frequency, for its maximum step.
TRIM_JSON = os.path.join(ROOT, "rtl", "jts_fdc_trim.json")


def window_m(trim_m):
    """M = {2, 3}[TRIM_M[0]] << (2 + TRIM_M[3:1]): 8 .. 1536 (as rtl/jts_fdc.sv)."""
    return lut.m_len(trim_m)


def model_die(run_dir, process, vdd, temps):
    """The model's f of the process's nominal die at vdd, at each of temps."""
    if process not in oscmodel.PROCESS_CORNER:
        raise MeasurementError(f"process {process!r} has no corner in the model "
                               f"(known: {', '.join(oscmodel.PROCESS_CORNER)})")
    c = oscmodel.corner_index(oscmodel.PROCESS_CORNER[process])
    got = oscmodel.model_freqs(os.path.join(run_dir, "model"), [(c, t, vdd) for t in temps], periods=0)
    return [f for f, _ in got]


def trim_words(run_dir, process, vdd):
    """(TRIM_P, TRIM_M, class name, f10, f60) of the trim rule for the nominal die's readings at 10
    and 60 C."""
    f10, f60 = model_die(run_dir, process, vdd, lut.CAL_TEMPS)
    rule = lut.load_rule(TRIM_JSON)
    cls, trim_p, trim_m = rule.pick(f10, f60)
    return trim_p, trim_m, rule.names[cls], f10, f60


# ------------------------------------------------------------------------------------------------
# Run length and step: the model's frequency of the die at the run's temperature gives the run its
# maximum step, a fraction of the expected period. The step bounds only the time between points:
# the level shifter's and the converter's edges are resolved by the step control and the bridges'
# breakpoints.
STEPS_PER_PERIOD = 40
MAX_STEP_S = 1e-6

# Stimulus (from zero state): RST_N rises at 2 us and EN at 10 us; START rises a quarter
# reference period after the 10th rising reference edge (0.31 ms, during the wake) and falls at
# 1.25 ms, after BUSY has risen (the wake ends 33 to 34 reference periods after EN, 1.02-1.05 ms);
# the bench checks that BUSY rose while START was high. The run stops where DONE or ERR rises
# (ngspice's `stop when`), or at RUN_END_S: the wake, then 16 ms, more than the conversion_time
# row's 10 ms, so a run that reaches RUN_END_S had no result.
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

def write_deck(run_dir, corner, vdd, process, temp, trim_p, trim_m):
    levels = {"tp0": trim_p & 1, "tp1": trim_p >> 1 & 1,
              **{f"tm{b}": trim_m >> b & 1 for b in range(4)}}
    trim_drivers = "\n".join(f"r{pin} {pin} {'vsup' if bit else '0'} 8k" for pin, bit in levels.items())
    f_die = model_die(run_dir, process, vdd, [temp])[0]
    tmax = min(MAX_STEP_S, 1.0 / (f_die * STEPS_PER_PERIOD))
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
    """The converter's RTL compiled for d_cosim into the run folder (jts_top loads jts_fdc.vvp):
    tb/jts_fdc_cosim.sv (the converter with its N_OSC and N_REF latched while DONE is high, whose
    header says why) as the top, over rtl/jts_fdc.sv."""
    cmd = ["iverilog", "-g2012", "-I", os.path.join(ROOT, "rtl"), "-s", "jts_fdc_cosim", "-o",
           os.path.join(run_dir, "jts_fdc.vvp"), os.path.join(ROOT, "tb", "jts_fdc_cosim.sv"),
           os.path.join(ROOT, "rtl", "jts_fdc.sv")]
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
    return n_osc, n_ref


def reading(n_osc, n_ref, trim_p, cls, f10, f60, temp):
    """Firmware's reading of the conversion and its error against the run's temperature."""
    t_read = firmware.reading_c(n_osc, n_ref, 2 ** trim_p, f10, f60, cls,
                                firmware.load_batch_curves(TRIM_JSON))
    emit("reading_c", t_read)
    emit("reading_error_c", t_read - temp)
    emit("cal_freq_10c_hz", f10)
    emit("cal_freq_60c_hz", f60)
    print(f"reading_c: firmware's two-point formula on this conversion's counts (transistors + "
          f"converter RTL), with class {cls}'s batch curve G from rtl/jts_fdc_trim.json and the "
          f"nominal die's calibration readings f10, f60 from the real-number model (model view)")


def main():
    try:
        run_dir = signoff_env("SIGNOFF_DIR")
        corner, process = signoff_env("SIGNOFF_CORNER"), signoff_env("SIGNOFF_PROCESS")
        vdd, temp = float(signoff_env("SIGNOFF_VDD")), float(signoff_env("SIGNOFF_TEMP"))
        trim_p, trim_m, cls, f10, f60 = trim_words(run_dir, process, vdd)
        compile_rtl(run_dir)
        deck, tmax = write_deck(run_dir, corner, vdd, process, temp, trim_p, trim_m)
        wall = run_deck(run_dir, deck)
        emit("trim_p", trim_p)
        emit("trim_m", trim_m)
        emit("prescaler_p", 2 ** trim_p)
        emit("window_m", window_m(trim_m))
        emit("max_step_ns", 1e9 * tmax)
        emit("sim_wall_s", wall)
        n_osc, n_ref = measure(run_dir, vdd, trim_p)
        reading(n_osc, n_ref, trim_p, cls, f10, f60, temp)
        # The waveform (0.1-1 GB over a conversion) has served once the figures are printed; a
        # run without a value keeps it for the diagnosis.
        os.remove(os.path.join(run_dir, "macro.dat"))
    except MeasurementError as e:
        print(f"macro: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
