"""oscbench: the command benches that run the oscillator, with their one deck writer and run logic.

    python3 benches/oscbench.py BENCH    BENCH: freq linesens psrr mode active wakeup header mc
                                                modelfit model

signoff runs it once for each corner (and each mismatch sample, for mc), from the project's root,
with $SIGNOFF_HEADER (models, options, temperature, seed), $SIGNOFF_NETLIST (the cells),
$SIGNOFF_DIR (the run's folder) and the corner's $SIGNOFF_VDD and $SIGNOFF_TEMP set. It writes one
deck a session into $SIGNOFF_DIR, runs ngspice on it there, measures the waveforms through the
measurement package jts, and prints the bench's figures as `name = number` lines. Any simulation or
measurement that fails ends it with a message on stderr and exit code 1, and prints no figure in
place of the one that it could not make.

Every run is the macro's analog top (spice/jts_analog.spice) as the macro sees it
(benches/bench_drive.spice): VDD through 10 ohm, EN and HOLD from a logic driver's 5 kOhm with
1 ns ramps, OSC into the converter's clock input and wire (spice/jts_osc_load.spice).

How a session runs (one ngspice process, one transient a run, each run at its own temperature):
- Start. A frequency run starts from the operating point with EN high and HOLD low (the ring held
  in its one rest state, design review R3), and HOLD is released RELEASE_S later: no frequency run
  starts from zero state. The mode, wake-up and header-settling runs start from zero state (the
  specification, ring_mode_ok and wakeup_ms): every node at 0 V but the supply, EN rising at EN_S
  and HOLD released 4 reference cycles later, as the converter releases it.
- Length by count. An edge counter in the deck (XSPICE: an adc_bridge on OSC and one d_fdiv a
  segment) raises a control signal at the end of each segment, after a set count of OSC's rising
  edges, and the run stops on the last one (ngspice's `stop when`). A segment is SETTLE_EDGES edges
  of settling and PERIODS whole periods that are measured, whatever the frequency: no probe, and no
  run length guessed from a period. (The wake-up and header-settling runs have the fixed lengths
  that their figures define.)
- Conditions inside one run. A segment's end can step the supply (line sensitivity: 1.6, 1.8 and
  2.0 V in one transient) or switch the supply wave on (supply rejection: without and with the wave
  in one transient); the step or switch follows a 1 us ramp (the wave keeps its own 5 ns edges), and
  each segment is measured after its own settling edges.
- Step. The step is the simulator's own, error-controlled; its maximum is tied to the period,
  1/STEPS_PER_PERIOD of it, loose enough that the error control, not the maximum, sets the step
  everywhere: a maximum that binds on some runs and not on others (a twentieth of a period from
  estimates that miss by tens of percent) moved the inaccuracy figure by 0.03 C (doc/notes). The
  period is the one that the bench knows (mc's sample: its nominal's), else the mean period of the
  session's run before it (its length over its edges) scaled to this run's temperature on the
  short side; a session's first run, which has no period yet, takes the slowest period that the
  plan allows (1 / FLOOR_HZ).
- Bound. A run whose counter never ends it (a stopped ring or level shifter) ends at its bound,
  BOUND_PERIODS times its count of the longest period expected, and fails (mode: ring_mode_ok = 0).
- Precision. The deck's error control is the tighter, option by option, of signoff's [spice]
  options and PRECISION (see there).

Proof of settling (the specification, Figures, "Settled"): with JTS_BENCH_CHECK=long every segment
lasts twice as long (twice the settling edges and twice the measured periods; where the figure
takes an exact count of periods, that count after a settling twice the segment's length less it);
with JTS_BENCH_CHECK=half the maximum step is halved; with JTS_BENCH_CHECK=tol reltol and chgtol are
divided by 8, which halves the error-controlled step of a second-order method (it scales with the
cube root of the tolerance). doc/notes record each bench's figures under the three against the
plain run. They are never CI runs.
"""

import dataclasses
import os
import re
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from jts import oscmodel, trim  # noqa: E402
from jts.cli import emit, signoff_env, report_ring_mode  # noqa: E402
from jts.edges import rising_edges, transitions  # noqa: E402
from jts.errors import MeasurementError  # noqa: E402
from jts.freq import MIN_PERIODS, charge_per_period, settled_frequency, window_mean  # noqa: E402
from jts.io import read_wrdata  # noqa: E402
from jts.mode import MIN_PERIODS as MODE_MIN_PERIODS  # noqa: E402
from jts.segments import windows  # noqa: E402
from jts.temp_equiv import line_sensitivity, sensitivity, shift_c  # noqa: E402
from jts.wakeup import wakeup_time  # noqa: E402
# ngspice_errors is imported for the tests of the log check (tests/test_oscbench.py)
from ngrun import ngspice_errors, run_ngspice  # noqa: E402,F401

# --- run lengths, by count of OSC's rising edges
SETTLE_EDGES = 3      # left out at the start of each segment (doc/notes: settled from the first)
PERIODS = 8           # whole periods measured in each segment (the period repeats within 1e-4)
PSRR_PERIODS = 16     # the specification, supply_shift_c: the frequency over 16 periods
ACTIVE_PERIODS = 16   # the specification, active_current_na: at least 16 whole periods
MODE_PERIODS = 8      # the mode bench: whole periods after settling (its check needs 4)
STEPS_PER_PERIOD = 5  # the maximum step, a fifth of the expected period: it binds nowhere (doc/notes)
FLOOR_HZ = 8e3        # the slowest frequency that the plan allows (architecture: ss_cold >= 8 kHz)
BOUND_PERIODS = 3.0   # a run's bound: this many times its count of the longest period expected
SLOPE_FAST = 0.06     # 1/C: scales a period to a hotter run's, on the short side (S <= 6 %/C)
SLOPE_SLOW = 0.02     # 1/C: the same to a colder run's, on the short side (S >= 2 %/C)

# --- stimulus
RELEASE_S = 2e-6              # held start: HOLD released this long after the operating point
EN_S = 10e-6                  # zero start: EN rises here (t0 of the wake-up figure)
REF_HZ = 32768.0
HOLD_AFTER_EN_S = 4 / REF_HZ  # the converter releases HOLD 4 reference cycles after EN
EDGE_S = 1e-9                 # the logic controls' ramps (benches/bench_drive.spice)
WAVE_V = 0.1                  # the supply-rejection wave (the specification, supply_shift_c)
WAVE_HZ = 100e3
WAVE_EDGE_S = 5e-9
SUPPLIES = (1.6, 1.8, 2.0)    # line sensitivity (the specification, line_sensitivity_c_per_v)

# Precision of the runs. The ring's nodes move a few fC an edge, below ngspice's default chgtol
# (1e-14 C): at the default the step is not error-controlled on them, and the frequency wanders by
# about 3e-3 from segment to segment (line sensitivity at tt: 0.36 C/V, and 0.51 C/V in a run twice
# as long); at chgtol 1e-15 still 0.12 against 0.06 C/V. At chgtol = 1e-16, 0.0816 and 0.0800 C/V
# (doc/notes give each bench's checks).
PRECISION = {"method": "gear", "reltol": 1e-3, "chgtol": 1e-16}
# ngspice lowers trtol from 7 to 1 when a deck has XSPICE devices (here only the edge counter, whose
# bridges read OSC and drive the control signals): xtrtol keeps the default 7.
XTRTOL = 7
# OSC's edges last a fraction of a nanosecond: at reltol 1e-3 the steps straddle them and the
# 10-90 % transition reads 6 to 11 ns, at 1e-4 0.42 ns (1.25e-5: 0.42 ns). The run that measures
# them (freq's "edge" run, a few periods) takes the tighter error control (doc/notes).
EDGE_PRECISION = {"method": "gear", "reltol": 1e-4, "chgtol": 1e-16}
EDGE_PERIODS = 4
# The wake-up figure and the header's settling band judge periods and VREG to 1 %: their long runs
# from zero state (2 ms of a 1 MHz ring at ff_hot) take chgtol = 1e-15, where the periods at ff_hot
# scatter by 8e-4 rms (4e-3 at most); at 3e-15 by 6e-3 rms and at 1e-14 by 1.3e-2, which no
# longer settles within 1 % (doc/notes).
WAKE_PRECISION = {"method": "gear", "reltol": 1e-3, "chgtol": 1e-15}

COUNTER_DIVIDE = 2_000_000  # the counters' d_fdiv: rises at the n-th edge and stays high
UNUSED_COUNT = COUNTER_DIVIDE // 4


def env_float(name):
    try:
        return float(signoff_env(name))
    except ValueError:
        raise MeasurementError(f"${name} = {os.environ.get(name)!r} is not a number") from None


def check_mode():
    mode = os.environ.get("JTS_BENCH_CHECK", "")
    if mode not in ("", "long", "half", "tol"):
        raise MeasurementError(f"JTS_BENCH_CHECK = {mode!r}: it is long, half, tol or unset")
    return mode


# ------------------------------------------------------------------------------------------------
# Runs


@dataclasses.dataclass
class Segment:
    """Part of a run: SETTLE_EDGES edges of settling, then `periods` whole periods measured (with
    exact = True the figure takes exactly that many)."""
    vdd: float            # the supply (at the ideal source) during the segment
    wave: bool = False    # the supply-rejection wave on
    periods: int = PERIODS
    exact: bool = False

    @property
    def settle(self):
        if check_mode() != "long":
            return SETTLE_EDGES
        return 2 * SETTLE_EDGES + (self.periods if self.exact else 0)

    @property
    def measured(self):
        return self.periods * (2 if check_mode() == "long" and not self.exact else 1)

    @property
    def edges(self):
        """OSC's rising edges that end it (counted from its start)."""
        return self.settle + self.measured + 1


@dataclasses.dataclass
class Run:
    name: str
    temp: float
    segments: list            # empty: a run of fixed length, end_s
    start: str = "held"       # "held": operating point, HOLD low, released at RELEASE_S; "zero"
    period_s: float = None    # the expected period where the bench knows it
    end_s: float = None       # a fixed length (no segments)
    precision: dict = None    # this run's own error control, in place of PRECISION

    def __post_init__(self):
        if self.start not in ("held", "zero"):
            raise MeasurementError(f"run {self.name}: start is held or zero, not {self.start!r}")
        if bool(self.segments) == (self.end_s is not None):
            raise MeasurementError(f"run {self.name}: give segments or a fixed length, one of them")

    @property
    def en_s(self):
        return 0.0 if self.start == "held" else EN_S

    @property
    def release_s(self):
        return RELEASE_S if self.start == "held" else EN_S + HOLD_AFTER_EN_S

    @property
    def edges(self):
        return sum(s.edges for s in self.segments)


def options_of(header_text):
    """The .option settings of signoff's header (its [spice] options), as {name: value}."""
    found = {}
    for line in header_text.splitlines():
        if line.strip().lower().startswith(".option"):
            for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                found[k.lower()] = v
    return found


def precision(header_text, mode="", own=None):
    """The tighter, option by option, of signoff's options and `own` (PRECISION); reltol and
    chgtol / 8 under the tol check."""
    own = own or PRECISION
    given = options_of(header_text)
    method = given.get("method", "trap").lower()
    out = {"method": "gear" if "gear" in (method, own["method"]) else method}
    for k in ("reltol", "chgtol"):
        v = own[k]
        if k in given:
            try:
                v = min(v, float(given[k]))
            except ValueError:
                raise MeasurementError(f"signoff's header gives {k} = {given[k]!r}, not a number") from None
        out[k] = v / 8 if mode == "tol" else v
    return out


def step_and_bound(run, previous, mode=""):
    """Control lines that set $jts_tmax (the maximum step) and $jts_bound (the run's end if its
    counter never ends it), from the run's expected period (see the module)."""
    half = 0.5 if mode == "half" else 1.0
    if run.end_s is not None:
        p = run.period_s or 1 / FLOOR_HZ
        return [f"set jts_tmax = {half * p / STEPS_PER_PERIOD:.6g}", f"set jts_bound = {run.end_s:.9g}"]
    if run.period_s or previous is None:
        p = run.period_s or 1 / FLOOR_HZ
        return [f"set jts_tmax = {half * p / STEPS_PER_PERIOD:.6g}",
                f"set jts_bound = {run.release_s + BOUND_PERIODS * run.edges * p:.6g}"]
    dt = run.temp - previous.temp
    short, long = (SLOPE_FAST, SLOPE_SLOW) if dt > 0 else (SLOPE_SLOW, SLOPE_FAST)
    return [f"let jts_tmax = {half / STEPS_PER_PERIOD:.6g} * $jts_per * exp({-short * dt:.6g})",
            f"let jts_bound = {run.release_s:.9g} + {BOUND_PERIODS * run.edges:.6g} * $jts_per"
            f" * exp({-long * dt:.6g})",
            "set jts_tmax = $&jts_tmax", "set jts_bound = $&jts_bound"]


# ------------------------------------------------------------------------------------------------
# Sessions


class Session:
    """One ngspice session: the circuit once, then its runs one after the other."""

    def __init__(self, bench, run_dir, nominal=False, probe_header=False, saves=()):
        self.bench, self.dir = bench, run_dir
        self.nominal, self.probe_header, self.saves = nominal, probe_header, list(saves)
        self.header, self.netlist = signoff_env("SIGNOFF_HEADER"), signoff_env("SIGNOFF_NETLIST")
        self.mode = check_mode()

    # --- the deck

    def analog_top(self):
        """spice/jts_analog.spice, or with probe_header a copy of it with a 0 V source, vjts_hdr, in
        the core's VDDSW: its current is the header's (the core draws all of it through the header)."""
        path = os.path.join(ROOT, "spice", "jts_analog.spice")
        if not self.probe_header:
            return f'.include "{path}"'
        return probed_analog_top(open(path).read(), core_ports(open(self.netlist).read()), path)

    def deck(self, runs):
        nseg = max(len(r.segments) for r in runs)  # 0: runs of fixed length only, no counter
        prec = precision(open(self.header).read(), self.mode)
        first = self.params(runs[0], nseg)
        supply = " + ".join(
            [f"jts_u1 + {WAVE_V} * v(jts_wave) * jts_w1"]
            + [f"((jts_u{j + 1} - jts_u{j}) + {WAVE_V} * v(jts_wave) * (jts_w{j + 1} - jts_w{j}))"
               f" * v(jts_seg{j})" for j in range(1, nseg)])
        period = 1 / WAVE_HZ
        lines = [
            f"* oscbench {self.bench}: {len(runs)} runs (benches/oscbench.py wrote this deck)",
            f'.include "{self.header}"',
            *([".param MC_MM_SWITCH=0"] if self.nominal else []),
            ".option " + " ".join(f"{k}={v}" for k, v in prec.items()),
            f'.include "{self.netlist}"',
            self.analog_top().rstrip(),
            f'.include "{os.path.join(ROOT, "spice", "jts_osc_load.spice")}"',
            f'.include "{os.path.join(ROOT, "benches", "bench_drive.spice")}"',
            "* each run sets these with alterparam: per segment its supply (u), wave (w) and the",
            "* count of OSC's rising edges at its end (n); EN's level at the start, HOLD's release",
            ".param " + " ".join(f"{k}={v}" for k, v in first.items()),
            "* the supply: an ideal source with its steps and wave, through 10 ohm into the VDD pin",
            f"bjts_sup jts_vs 0 v = {supply}",
            f"vjts_wave jts_wave 0 pulse(0 1 0 {WAVE_EDGE_S:g} {WAVE_EDGE_S:g} "
            f"{period / 2 - WAVE_EDGE_S:g} {period:g})",
            "xjts_sup jts_vs vdd jts_bench_supply",
            *([".ic v(jts_vs)={jts_u1} v(vdd)={jts_u1}"] if any(r.start == "zero" for r in runs) else []),
            "* EN and HOLD from logic drivers on the VDD pin (controls from 0 to 1, 1 ns ramps)",
            "vjts_en jts_en_ctl 0 pwl(0 {jts_en0} {jts_ens} {jts_en0} {jts_ens + %g} 1)" % EDGE_S,
            "xjts_en vdd 0 jts_en_ctl en jts_bench_logic",
            "vjts_hold jts_hold_ctl 0 pwl(0 0 {jts_rel} 0 {jts_rel + %g} 1)" % EDGE_S,
            "xjts_hold vdd 0 jts_hold_ctl hold jts_bench_logic",
            "xdut vdd 0 en hold osc jts_analog",
            "xjts_load osc 0 jts_osc_load",
        ]
        if nseg:
            lines += ["* the edge counter: OSC's rising edges; jts_segJ rises at the end of segment J "
                      "and stays", "ajts_cnt [osc] [jts_d_osc] jts_cnt_in",
                      ".model jts_cnt_in adc_bridge(in_low=0.6 in_high=0.9)"]
            for j in range(1, nseg + 1):
                lines += [f"ajts_div{j} jts_d_osc jts_d_seg{j} jts_div{j}",
                          f".model jts_div{j} d_fdiv(div_factor={COUNTER_DIVIDE} high_cycles="
                          f"{COUNTER_DIVIDE // 2} i_count={{{COUNTER_DIVIDE + 1} - jts_n{j}}})"]
            segs = " ".join(f"jts_d_seg{j}" for j in range(1, nseg + 1))
            lines += [f"ajts_seg [{segs}] [{segs.replace('jts_d_seg', 'jts_seg')}] jts_seg_out",
                      ".model jts_seg_out dac_bridge(out_low=0 out_high=1 t_rise=1u t_fall=1u)"]
        vectors = self.vectors(nseg)
        lines += [".save " + " ".join(vectors), ".control", f"set xtrtol={XTRTOL}",
                  "set wr_singlescale", "set wr_vecnames", "set numdgt=16"]
        previous = None  # the last run with segments: its mean period sizes the next run's step
        for r in runs:
            lines += self.control(r, previous, nseg, vectors)
            previous = r if r.segments else previous
        return "\n".join(lines + [".endc", ".end", ""])

    def vectors(self, nseg):
        v = ["v(osc)", "v(vdd)"] + [f"v(jts_seg{j})" for j in range(1, nseg + 1)]
        if self.probe_header:
            v.append("i(v.xdut.vjts_hdr)")
        return v + [s for s in self.saves if s not in v]

    def params(self, run, nseg):
        p, total = {}, 0
        for j in range(1, max(nseg, 1) + 1):
            seg = run.segments[j - 1] if j <= len(run.segments) else None
            total = total + seg.edges if seg else UNUSED_COUNT
            last = seg or (run.segments[-1] if run.segments else None)
            if nseg:
                p[f"jts_n{j}"] = total
            p[f"jts_u{j}"] = f"{last.vdd:g}" if last else signoff_env("SIGNOFF_VDD")
            p[f"jts_w{j}"] = int(last.wave) if last else 0
        p["jts_en0"] = 1 if run.start == "held" else 0
        p["jts_ens"] = f"{max(run.en_s, EDGE_S):.9g}"
        p["jts_rel"] = f"{run.release_s:.9g}"
        return p

    def control(self, run, previous, nseg, vectors):
        out = [f"* run {run.name}: {run.temp:g} C, "
               + (f"{len(run.segments)} segments, {run.edges} edges" if run.segments
                  else f"{run.end_s:g} s")]
        out += [f"alterparam {k} = {v}" for k, v in self.params(run, nseg).items()]
        out += ["reset", "delete all", f"set temp = {run.temp:g}"]
        if run.precision:  # reset has restored the deck's options; this run tightens them
            prec = precision(open(self.header).read(), self.mode, run.precision)
            out.append("option " + " ".join(f"{k}={v}" for k, v in prec.items()))
        out += step_and_bound(run, previous, self.mode)
        if run.segments:
            out.append(f"stop when v(jts_seg{len(run.segments)}) > 0.95")
        out += ["tran $jts_tmax $jts_bound 0 $jts_tmax" + (" uic" if run.start == "zero" else ""),
                f"wrdata {self.datafile(run)} {' '.join(vectors)}"]
        if run.segments:  # the run's mean period, for the next run's step
            out += [f"let jts_per = (time[length(time) - 1] - {run.release_s:.9g}) / {run.edges}",
                    "set jts_per = $&jts_per"]
        return out + ["destroy all"]

    def datafile(self, run):
        return f"{self.bench}_{run.name}.dat"

    # --- running

    def run(self, runs, tag="", finished=True):
        name = f"{self.bench}{tag}"
        path = os.path.join(self.dir, f"{name}.sp")
        with open(path, "w") as fh:
            fh.write(self.deck(runs))
        run_ngspice(path, self.dir, f"{name}.log")
        return [Record(os.path.join(self.dir, self.datafile(r)), r, finished) for r in runs]


def core_ports(netlist_text):
    """The ports of jts_core in a netlist."""
    for line in netlist_text.splitlines():
        w = line.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1].lower() == "jts_core":
            return w[2:]
    raise MeasurementError("the netlist has no subcircuit jts_core")


def probed_analog_top(text, ports, path="jts_analog"):
    """The analog top's text with a 0 V source, vjts_hdr, between the supply node and the core's
    VDDSW port (the node jts_hdr_i)."""
    core = list(re.finditer(r"(?im)^(x\S+)((?:[ \t]+\S+)+?)[ \t]+jts_core[ \t]*$", text))
    if len(core) != 1:
        raise MeasurementError(f"{path}: expected one instance of jts_core, found {len(core)}")
    nodes = core[0].group(2).split()
    if len(nodes) != len(ports):
        raise MeasurementError(f"{path}: jts_core has {len(ports)} ports, its instance {len(nodes)} nodes")
    if "vddsw" not in [p.lower() for p in ports]:
        raise MeasurementError(f"jts_core has no port VDDSW (ports: {' '.join(ports)})")
    k = [p.lower() for p in ports].index("vddsw")
    supply, nodes[k] = nodes[k], "jts_hdr_i"
    line = f"{core[0].group(1)} {' '.join(nodes)} jts_core\nvjts_hdr {supply} jts_hdr_i 0"
    return ("* spice/jts_analog.spice with the header's current probed (benches/oscbench.py)\n"
            + text[:core[0].start()] + line + text[core[0].end():])


class Record:
    """One run's waveforms and its segments."""

    def __init__(self, path, run, finished=True):
        """finished: a run with segments must have reached its last count, else it failed; with
        False a run that its bound ended is kept, without segments (the mode bench judges the ring)."""
        self.run = run
        nseg = len(run.segments)
        self.wave = read_wrdata(path, ["v(osc)", "v(vdd)"] + [f"v(jts_seg{j})" for j in range(1, nseg + 1)])
        self.t = self.wave["time"]
        self.windows = None
        if not nseg:
            return
        try:
            self.windows = windows(self.t, [(f"segment {j}'s end (jts_seg{j})", self.wave[f"v(jts_seg{j})"])
                                            for j in range(1, nseg + 1)])
        except MeasurementError as e:
            if finished:
                raise MeasurementError(
                    f"run {run.name} ({run.temp:g} C): OSC did not give its {run.edges} rising edges "
                    f"before the run's bound, {self.t[-1]:g} s ({e}): the ring or the level shifter "
                    "stopped") from None

    def vdd_in(self, k):
        """The VDD pin's mean over segment k's second half: the threshold of its edges is half of it."""
        a, b = self.windows[k]
        m = (self.t > (a + b) / 2) & (self.t <= b)
        return float(self.wave["v(vdd)"][m].mean())

    def freq(self, k=0):
        """Segment k's frequency after its settling edges (at least its measured periods)."""
        seg = self.run.segments[k]
        a, b = self.windows[k]
        edges = rising_edges(self.t, self.wave["v(osc)"], self.vdd_in(k))
        return settled_frequency(edges, a, b, seg.settle, periods=seg.measured if seg.exact else None,
                                 min_periods=min(seg.measured, MIN_PERIODS))

    def mean(self, column, f):
        """The mean of a vector over the whole periods of the Frequency f."""
        return window_mean(self.t, self.wave[column], f.first_edge_s, f.last_edge_s)


def held(name, temp, vdd):
    return Run(name, temp, [Segment(vdd)])


# ------------------------------------------------------------------------------------------------
# The benches


def bench_freq(d):
    """f and S = d ln f/dT at the corner (f at T - 2.5, T, T + 2.5 C); the header's current and the
    charge per period at 0, 27 and 70 C at the corner's process and supply (design review F3);
    OSC's 10-90 % transitions into its load (design review G3), the worse of rise and fall."""
    vdd, temp = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_TEMP")
    s = Session("freq", d, probe_header=True, saves=["v(xdut.vreg)"])
    extra = sorted((t for t in (0.0, 27.0, 70.0) if abs(t - temp) > 1e-9), key=lambda t: abs(t - temp))
    runs = [held("t", temp, vdd), held("tm", temp - 2.5, vdd), held("tp", temp + 2.5, vdd)]
    runs += [held(f"{t:g}c", t, vdd) for t in extra]
    runs.append(Run("edge", temp, [Segment(vdd, periods=EDGE_PERIODS)], precision=EDGE_PRECISION))
    rec = {r.run.name: r for r in s.run(runs)}
    f = {k: r.freq() for k, r in rec.items()}
    emit("freq_hz", f["t"].freq_hz)
    emit("sens_pct_per_c", 100 * sensitivity(f["tm"].freq_hz, f["tp"].freq_hz, 5.0))
    emit("vreg_v", rec["t"].mean("v(xdut.vreg)", f["t"]))
    edge = rec["edge"]
    tr = transitions(edge.t, edge.wave["v(osc)"], edge.vdd_in(0), after=f["edge"].first_edge_s)
    emit("osc_rise_ns", 1e9 * float(tr.rise_s.max()))
    emit("osc_fall_ns", 1e9 * float(tr.fall_s.max()))
    emit("osc_transition_ns", 1e9 * tr.worst_s)
    for t in (0.0, 27.0, 70.0):
        k = "t" if abs(t - temp) < 1e-9 else f"{t:g}c"
        i = rec[k].mean("i(v.xdut.vjts_hdr)", f[k])
        emit(f"freq_{t:g}c_hz", f[k].freq_hz)
        emit(f"header_current_{t:g}c_na", 1e9 * i)
        emit(f"charge_per_period_{t:g}c_fc", 1e15 * charge_per_period(rec[k].t, rec[k].wave["i(v.xdut.vjts_hdr)"], f[k]))


def bench_linesens(d):
    """Line sensitivity at the corner's process and temperature (the specification,
    line_sensitivity_c_per_v): f at 1.6, 1.8 and 2.0 V, three segments of one transient; S from f at
    T - 2.5 and T + 2.5 C at 1.8 V."""
    temp = env_float("SIGNOFF_TEMP")
    s = Session("linesens", d)
    runs = [Run("vdd", temp, [Segment(v) for v in SUPPLIES]), held("tm", temp - 2.5, 1.8),
            held("tp", temp + 2.5, 1.8)]
    rec = {r.run.name: r for r in s.run(runs)}
    f = [rec["vdd"].freq(k).freq_hz for k in range(len(SUPPLIES))]
    sens = sensitivity(rec["tm"].freq().freq_hz, rec["tp"].freq().freq_hz, 5.0)
    emit("line_sensitivity_c_per_v", line_sensitivity(f[0], f[1], f[2], sens))
    emit("sens_pct_per_c", 100 * sens)
    for v, fk in zip(SUPPLIES, f):
        emit(f"freq_v{round(10 * v)}_hz", fk)


def bench_psrr(d):
    """Supply rejection (the specification, supply_shift_c): the frequency over 16 periods after
    settling without the wave, then with it, two segments of one transient at the corner's supply;
    S from f at T - 2.5 and T + 2.5 C without it."""
    vdd, temp = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_TEMP")
    s = Session("psrr", d)
    runs = [Run("wave", temp, [Segment(vdd, periods=PSRR_PERIODS, exact=True),
                               Segment(vdd, wave=True, periods=PSRR_PERIODS, exact=True)]),
            held("tm", temp - 2.5, vdd), held("tp", temp + 2.5, vdd)]
    rec = {r.run.name: r for r in s.run(runs)}
    off, on = rec["wave"].freq(0).freq_hz, rec["wave"].freq(1).freq_hz
    sens = sensitivity(rec["tm"].freq().freq_hz, rec["tp"].freq().freq_hz, 5.0)
    emit("supply_shift_c", shift_c(off, on, sens))
    emit("freq_off_hz", off)
    emit("freq_on_hz", on)
    emit("sens_pct_per_c", 100 * sens)


def ring_taps(netlist_text):
    """The ring's taps, one a stage as the edge travels (p1, n2, OUTP), and their complements, as
    vectors of the deck: v(xdut.xcore.xring.p1) in the schematic, v(xdut.xcore.xring_p1) in the
    extracted core (its nets keep the schematic's names with / as _)."""
    lines = netlist_text.splitlines()
    try:
        a = next(i for i, l in enumerate(lines) if l.split()[:2] and l.split()[0].lower() == ".subckt"
                 and len(l.split()) > 1 and l.split()[1].lower() == "jts_core")
    except StopIteration:
        raise MeasurementError("the netlist has no subcircuit jts_core") from None
    body = []
    for line in lines[a + 1:]:
        if line.strip().lower().startswith(".ends"):
            break
        body.append(line)
    words = {w.lower() for line in body for w in line.split()}
    if any(line.split() and line.split()[0].lower() == "xring" for line in body):
        ring = "v(xdut.xcore.xring.{})"
    elif {"xring_p1", "xring_n1", "xring_p2", "xring_n2"} <= words:
        ring = "v(xdut.xcore.xring_{})"
    else:
        raise MeasurementError("jts_core has neither an instance xring nor the nets xring_p1, xring_n1, "
                               "xring_p2, xring_n2: the ring's taps can't be found")
    return ([ring.format("p1"), ring.format("n2"), "v(xdut.outp)"],
            [ring.format("n1"), ring.format("p2"), "v(xdut.outn)"])


MODE_HELD_FROM_S = 50e-6  # the held state is reached from zero state by then (doc/notes)


def bench_mode(d):
    """The ring's mode from zero state, mismatch off (design review R3; the specification,
    ring_mode_ok): EN rising at EN_S, HOLD released 4 reference cycles later. While held, no rising
    edge on any ring node from MODE_HELD_FROM_S to the release (held_edges, the project row
    ring_hold); once released, one edge circulating and OUTP/OUTN in anti-phase, over MODE_PERIODS
    periods after settling. A wrong mode is the row's verdict (ring_mode_ok = 0), not an error."""
    vdd, temp = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_TEMP")
    taps, inv = ring_taps(open(signoff_env("SIGNOFF_NETLIST")).read())
    s = Session("mode", d, nominal=True, saves=["v(xdut.vreg)"] + taps + inv)
    seg = Segment(vdd, periods=MODE_PERIODS)
    run = Run("mode", temp, [seg], start="zero")
    rec = s.run([run], finished=False)[0]
    vreg = float(rec.wave["v(xdut.vreg)"][-1])
    held_edges = [rising_edges(rec.t, rec.wave[k], vreg) for k in taps + inv]
    emit("held_edges", sum(int(((e > MODE_HELD_FROM_S) & (e < run.release_s)).sum()) for e in held_edges))
    osc = rising_edges(rec.t, rec.wave["v(osc)"], vdd)
    osc = osc[osc > run.release_s]
    after = osc[seg.settle - 1] if len(osc) >= seg.settle else run.release_s
    report_ring_mode(rec.wave, taps, inv, vreg, after, MODE_MIN_PERIODS)


def bench_active(d):
    """Active analog current (the specification, active_current_na): EN high, the ring running
    after settling; the mean current from VDD into the analog top over ACTIVE_PERIODS whole periods (the
    level shifter's output stage charges OSC's load from it too)."""
    vdd, temp = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_TEMP")
    s = Session("active", d, saves=["i(bjts_sup)", "v(xdut.vreg)"])
    rec = s.run([Run("active", temp, [Segment(vdd, periods=ACTIVE_PERIODS)])])[0]
    f = rec.freq()
    emit("active_current_na", -1e9 * rec.mean("i(bjts_sup)", f))
    emit("freq_hz", f.freq_hz)
    emit("vreg_v", rec.mean("v(xdut.vreg)", f))


WAKEUP_END_S = EN_S + 2e-3  # the specification, wakeup_ms: up to t0 + 2 ms


def bench_wakeup(d):
    """Wake-up from zero state (the specification, wakeup_ms): every node at 0 V, VDD at the
    corner's supply, EN rising at t0 = EN_S, HOLD released 4 reference cycles later; the run ends at
    t0 + 2 ms. A wrong ring mode fails the run."""
    vdd, temp = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_TEMP")
    taps, inv = ring_taps(open(signoff_env("SIGNOFF_NETLIST")).read())
    s = Session("wakeup", d, saves=["v(xdut.vreg)"] + taps + inv)
    run = Run("wakeup", temp, [], start="zero", end_s=WAKEUP_END_S + 1e-6, precision=WAKE_PRECISION)
    rec = s.run([run])[0]
    w = wakeup_time(rising_edges(rec.t, rec.wave["v(osc)"], vdd), EN_S, WAKEUP_END_S)
    vreg = float(rec.wave["v(xdut.vreg)"][-1])
    if not report_ring_mode(rec.wave, taps, inv, vreg, EN_S + w.wakeup_s, MODE_MIN_PERIODS):
        raise MeasurementError("wrong ring mode: the run has no wake-up time")
    emit("wakeup_ms", 1e3 * w.wakeup_s)
    emit("final_freq_hz", 1.0 / w.final_period_s)
    emit("vreg_v", vreg)


HEADER_END_S = 0.6e-3     # the settling run's length
SETTLE_TOLERANCE = 0.01   # of VREG's final mean, outside its final ripple band
FINAL_SPAN_S = 0.2e-3     # the final band: VREG's least and greatest over the run's last 0.2 ms


def bench_header(d):
    """The regulated rail VREG (design review R4). Settling: from zero state, EN at EN_S, HOLD
    released as the converter releases it; VREG carries the ring's ripple (one dip an edge), so it
    settles into a band, VREG's range over the run's last 0.2 ms widened by 1 % of its mean there;
    vreg_settle_ms (the project row vreg_settle) is the time from EN after which VREG never leaves
    it. VREG against temperature and supply at the corner's process: its mean over whole periods at
    0, 27 and 70 C (1.8 V) and at 1.6 and 2.0 V (27 C)."""
    s = Session("header", d, saves=["v(xdut.vreg)"])
    runs = [Run("settle", env_float("SIGNOFF_TEMP"), [], start="zero", end_s=HEADER_END_S,
                precision=WAKE_PRECISION),
            Run("vdd", 27.0, [Segment(v) for v in SUPPLIES]), held("t0", 0.0, 1.8), held("t70", 70.0, 1.8)]
    rec = {r.run.name: r for r in s.run(runs)}
    t, v = rec["settle"].t, rec["settle"].wave["v(xdut.vreg)"]
    tail = t >= t[-1] - FINAL_SPAN_S
    mean = window_mean(t, v, t[-1] - FINAL_SPAN_S, t[-1])
    if not mean > 0:
        raise MeasurementError(f"VREG's final mean is {mean:g} V: the header does not start")
    lo, hi = v[tail].min() - SETTLE_TOLERANCE * mean, v[tail].max() + SETTLE_TOLERANCE * mean
    outside = (v < lo) | (v > hi)
    last_out = t[outside][-1] if outside.any() else t[0]
    emit("vreg_settle_ms", 1e3 * max(0.0, last_out - EN_S))
    emit("vreg_v", mean)
    emit("vreg_ripple_mv", 1e3 * float(v[tail].max() - v[tail].min()))
    vdd_run = rec["vdd"]
    points = {"t0": (rec["t0"], 0), "t27": (vdd_run, 1), "t70": (rec["t70"], 0),
              "v16": (vdd_run, 0), "v20": (vdd_run, 2)}
    for name, (r, k) in points.items():
        emit(f"vreg_{name}_v", r.mean("v(xdut.vreg)", r.freq(k)))


MC_TEMPS = (0.0, 10.0, 35.0, 60.0, 70.0)  # the specification, inaccuracy_c
MC_VDD = 1.8                              # the row is at 1.8 V at every corner


def bench_mc(d):
    """One mismatch sample of the inaccuracy row (the specification, inaccuracy_c; the extracted
    core): the corner's nominal circuit (mismatch off)
    and the sample, each one session over 0, 10, 35, 60 and 70 C at 1.8 V; the sample's runs take
    their steps and bounds from the nominal's periods. Prints inaccuracy_c (the signed trimmed
    error of largest magnitude at 0, 35, 70 C), inaccuracy_systematic_c (the same figure of the
    nominal circuit read against its own batch curve: the cubic's own misfit, design review F2),
    untrimmed_c, extrap_c and the frequencies."""
    nominal = Session("mc", d, nominal=True)
    recs = nominal.run([held(f"nominal_{t:g}c", t, MC_VDD) for t in MC_TEMPS], tag="_nominal")
    f_nom = [r.freq().freq_hz for r in recs]
    sample = Session("mc", d)
    recs = sample.run([Run(f"sample_{t:g}c", t, [Segment(MC_VDD)], period_s=1 / f)
                       for t, f in zip(MC_TEMPS, f_nom)], tag="_sample")
    f_smp = [r.freq().freq_hz for r in recs]
    curve = trim.batch_curve(MC_TEMPS, f_nom)
    r = trim.read_sample(curve, MC_TEMPS, f_smp)
    emit("inaccuracy_c", r.inaccuracy_c)
    emit("inaccuracy_systematic_c", trim.read_sample(curve, MC_TEMPS, f_nom).inaccuracy_c)
    emit("untrimmed_c", r.untrimmed_c)
    emit("extrap_c", r.extrap_c)
    for t, fn, fs in zip(MC_TEMPS, f_nom, f_smp):
        emit(f"freq_nominal_{t:g}c_hz", fn)
        emit(f"freq_sample_{t:g}c_hz", fs)


# --- the real-number model (model/jts_osc_model.sv): its fit points and its check points
FIT_TEMPS = (5.0, 20.0, 35.0, 50.0, 65.0)  # the architecture, Budgets, model agreement
FIT_VDD_TEMP = 35.0                        # d: f at 1.6, 1.8 and 2.0 V at this temperature
CHECK_TEMPS = (0.0, 27.0, 70.0)            # the specification, freq_error_pct
S_STEP_C = 2.5                             # S from f at T - 2.5 and T + 2.5 C (the specification)
MODEL_PERIODS = 16                         # the model's OSC: whole periods measured a point


def bench_modelfit(d):
    """The model's fit points at the corner (make model; never a CI row): f at 5, 20, 35, 50 and
    65 C at the corner's supply, and f at 1.6, 1.8 and 2.0 V at 35 C (three segments of one
    transient). model/fit.py reads these lines from the run's command.log."""
    vdd = env_float("SIGNOFF_VDD")
    s = Session("modelfit", d)
    runs = [held(f"fit_{t:g}c", t, vdd) for t in FIT_TEMPS]
    runs.append(Run("fit_vdd", FIT_VDD_TEMP, [Segment(v) for v in SUPPLIES]))
    rec = {r.run.name: r for r in s.run(runs)}
    emit("fit_vdd_v", vdd)
    for t in FIT_TEMPS:
        emit(f"freq_{t:g}c_hz", rec[f"fit_{t:g}c"].freq().freq_hz)
    for k, v in enumerate(SUPPLIES):
        emit(f"freq_{FIT_VDD_TEMP:g}c_v{round(10 * v)}_hz", rec["fit_vdd"].freq(k).freq_hz)


def bench_model(d):
    """Model agreement (the specification, freq_error_pct; the design review, R10 and G4): at the
    corner's process and supply, the transistors' f at 0, 27 and 70 C and at 2.5 C either side of
    each (one session), against the real-number model's OSC run in Icarus at the same points
    (jts/oscmodel.py, MODEL_PERIODS whole periods a point); prints freq_error_pct = 100 max |f_model / f_tr - 1| and
    s_error_pct = 100 max |S_model / S_tr - 1|, S from the same 5 C differences in both views."""
    vdd = env_float("SIGNOFF_VDD")
    corner = oscmodel.corner_index(signoff_env("SIGNOFF_CORNER"))
    temps = sorted({t + k * S_STEP_C for t in CHECK_TEMPS for k in (-1, 0, 1)})
    s = Session("model", d)
    recs = s.run([held(f"chk_{t:g}c", t, vdd) for t in temps])
    f_tr = {t: r.freq().freq_hz for t, r in zip(temps, recs)}
    got = oscmodel.model_freqs(os.path.join(d, "model"), [(corner, t, vdd) for t in temps], MODEL_PERIODS)
    f_md = {t: f_run for t, (_, f_run) in zip(temps, got)}
    ferr, serr = [], []
    for t in CHECK_TEMPS:
        lo, hi = t - S_STEP_C, t + S_STEP_C
        s_tr = sensitivity(f_tr[lo], f_tr[hi], 2 * S_STEP_C)
        s_md = sensitivity(f_md[lo], f_md[hi], 2 * S_STEP_C)
        ferr.append(100 * (f_md[t] / f_tr[t] - 1))
        serr.append(100 * (s_md / s_tr - 1))
        emit(f"freq_tr_{t:g}c_hz", f_tr[t])
        emit(f"freq_model_{t:g}c_hz", f_md[t])
        emit(f"freq_error_{t:g}c_pct", ferr[-1])
        emit(f"sens_tr_{t:g}c_pct_per_c", 100 * s_tr)
        emit(f"sens_model_{t:g}c_pct_per_c", 100 * s_md)
        emit(f"s_error_{t:g}c_pct", serr[-1])
    emit("freq_error_pct", max(abs(e) for e in ferr))
    emit("s_error_pct", max(abs(e) for e in serr))


BENCHES = {"freq": bench_freq, "linesens": bench_linesens, "psrr": bench_psrr, "mode": bench_mode,
           "active": bench_active, "wakeup": bench_wakeup, "header": bench_header, "mc": bench_mc,
           "modelfit": bench_modelfit, "model": bench_model}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: oscbench.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](signoff_env("SIGNOFF_DIR"))
    except MeasurementError as e:
        print(f"oscbench {argv[1]}: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
