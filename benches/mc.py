"""mc: one mismatch sample of the inaccuracy row (a command bench; schematic view until the core is
drawn, then the extracted core).

The specification, section Figures, inaccuracy_c: the sample's frequency at 0, 10, 35, 60 and 70 C
at 1.8 V, and the corner's nominal circuit (mismatch off) at the same five temperatures, whose
least-squares cubic G(ln f) is the batch curve; two-point trim at 10 and 60 C. Per design review R9,
one ngspice session for the sample and one for the nominal circuit, each with the five-temperature
loop inside. signoff runs this once per corner and sample, with $SIGNOFF_HEADER (models, corner,
seed) and $SIGNOFF_NETLIST (the cells) set; it runs in $SIGNOFF_DIR.

Prints inaccuracy_c (the signed trimmed error of largest magnitude at 0, 35, 70 C), untrimmed_c,
extrap_c (how far the sample lies outside the nominal's span, in C) and the frequencies.
"""
import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from jts.cli import emit  # noqa: E402
from jts.edges import rising_edges  # noqa: E402
from jts.errors import MeasurementError  # noqa: E402
from jts.freq import frequency  # noqa: E402
from jts.io import read_wrdata  # noqa: E402
from jts import trim  # noqa: E402

TEMPS = (0, 10, 35, 60, 70)
VDD = 1.8  # the row is at 1.8 V at every corner

# One deck, two sessions: the nominal circuit, whose mismatch switch is turned off after the models
# (the kit's MC_MM_SWITCH), then the sample (mismatch as signoff draws it). HOLD is released at
# 20 us. The nominal session probes each temperature for 50 us and counts OSC's edges: n edges in the
# 30 us after the release bound the period by 30 us / (n - 1) (0.15 ms, the slowest expected, when
# n < 2); it then runs 20 us plus RUN_PERIODS of those periods, at a hundredth of a period a step.
# The sample session needs no probe: each temperature runs 20 us plus RUN_PERIODS x SAMPLE_STRETCH
# of the nominal's periods, so a sample up to a fifth slower than the nominal still has RUN_PERIODS
# of its own. The first SETTLE_EDGES edges after the release are left out; jts.freq then needs
# 16 whole periods and fails the run otherwise.
HEAD = """* mc {what}: f at 0, 10, 35, 60, 70 C, 1.8 V
.include {header}
{nominal}
.include {netlist}
.include {root}/spice/jts_analog.spice
vdd vdd 0 {vdd}
ven en vdd 0
bhold hold 0 v = v(vdd) * v(hstep)
vhstep hstep 0 pwl(0 0 20u 0 20.005u 1)
xdut vdd 0 en hold osc jts_analog
.save v(vdd) v(osc)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=16
"""
PROBED = """foreach tc {temps}
  set temp = $tc
  tran 50n 50u 0 uic
  let vh = v(vdd)[0] / 2
  let b = v(osc) gt vh
  let nb = length(b)
  let d = b[1,nb-1] - b[0,nb-2]
  let cnt = mean(d gt 0.5) * (nb - 1)
  let per = (cnt ge 2) * 30e-6 / (cnt - 1 + (cnt lt 2) * (2 - cnt)) + (cnt lt 2) * 0.15e-3
  let tstop = 20e-6 + {periods} * per
  let tstep = per / 100
  set tstep = $&tstep
  set tstop = $&tstop
  destroy all
  tran $tstep $tstop 0 uic
  wrdata {what}_{{$tc}}.dat v(osc)
  destroy all
end
.endc
.end
"""
SIZED = """set temps = ( {temps} )
set tsteps = ( {tsteps} )
set tstops = ( {tstops} )
foreach k 1 2 3 4 5
  set temp = $temps[$k]
  tran $tsteps[$k] $tstops[$k] 0 uic
  wrdata {what}_{{$temps[$k]}}.dat v(osc)
  destroy all
end
.endc
.end
"""
RUN_PERIODS = 22
SAMPLE_STRETCH = 1.25
SETTLE_EDGES = 3


def env(name):
    v = os.environ.get(name)
    if not v:
        raise MeasurementError(f"${name} is not set: run this bench through signoff")
    return v


def run_session(what, run_dir, nominal_freqs=None):
    """Runs one session (the nominal's with probes; the sample's sized from the nominal's
    frequencies) and returns the frequency at each temperature."""
    head = HEAD.format(what=what, header=env("SIGNOFF_HEADER"), netlist=env("SIGNOFF_NETLIST"),
                       root=os.path.abspath(ROOT), vdd=VDD,
                       nominal=".param MC_MM_SWITCH=0" if what == "nominal" else "")
    temps = " ".join(map(str, TEMPS))
    if nominal_freqs is None:
        deck = head + PROBED.format(what=what, temps=temps, periods=RUN_PERIODS)
    else:
        periods = [SAMPLE_STRETCH / f for f in nominal_freqs]
        deck = head + SIZED.format(what=what, temps=temps,
                                   tsteps=" ".join(f"{p / 100 / SAMPLE_STRETCH:.6g}" for p in periods),
                                   tstops=" ".join(f"{20e-6 + RUN_PERIODS * p:.6g}" for p in periods))
    path = os.path.join(run_dir, f"mc_{what}.sp")
    with open(path, "w") as fh:
        fh.write(deck)
    with open(os.path.join(run_dir, f"mc_{what}.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", path], cwd=run_dir, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    if rc != 0:
        raise MeasurementError(f"ngspice exited {rc} on {path}: see mc_{what}.log")
    freqs = []
    for t in TEMPS:
        wave = read_wrdata(os.path.join(run_dir, f"{what}_{t}.dat"), ["v(osc)"])
        tt = wave["time"]
        edges = rising_edges(tt, wave["v(osc)"], VDD)
        if len(edges) <= SETTLE_EDGES:
            raise MeasurementError(f"{what} at {t} C: {len(edges)} edges on OSC (the ring or the "
                                   "level shifter stopped)")
        freqs.append(frequency(edges, after=edges[SETTLE_EDGES]).freq_hz)
    return freqs


def main():
    try:
        run_dir = env("SIGNOFF_DIR")
        f_nom = run_session("nominal", run_dir)
        f_smp = run_session("sample", run_dir, f_nom)
        curve = trim.batch_curve(TEMPS, f_nom)
        r = trim.read_sample(curve, TEMPS, f_smp)
    except MeasurementError as e:
        print(f"mc: error: {e}", file=sys.stderr)
        return 1
    emit("inaccuracy_c", r.inaccuracy_c)
    emit("untrimmed_c", r.untrimmed_c)
    emit("extrap_c", r.extrap_c)
    for t, fn, fs in zip(TEMPS, f_nom, f_smp):
        emit(f"freq_nominal_{t}c_hz", fn)
        emit(f"freq_sample_{t}c_hz", fs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
