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
SETTLE_SHARE = 1.0 / 3.0

# One deck, two sessions: the sample (mismatch as signoff draws it) and the nominal circuit, whose
# mismatch switch is turned off after the models (the kit's MC_MM_SWITCH).
DECK = """* mc {what}: f at 0, 10, 35, 60, 70 C, 1.8 V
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
foreach tc {temps}
  set temp = $tc
  * probe 0.1 ms at 20 ns steps to count OSC's edges; then 60 periods at a hundredth of a
  * period a step (the period is taken as 0.1 ms when the probe sees fewer than two edges)
  tran 20n 0.1m 0 uic
  let vh = v(vdd)[0] / 2
  let b = v(osc) gt vh
  let nb = length(b)
  let d = b[1,nb-1] - b[0,nb-2]
  let cnt = mean(d gt 0.5) * (nb - 1)
  let per = 0.1e-3 / (cnt + (cnt lt 2) * (1 - cnt))
  let tstop = 60 * per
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


def env(name):
    v = os.environ.get(name)
    if not v:
        raise MeasurementError(f"${name} is not set: run this bench through signoff")
    return v


def run_session(what, run_dir):
    deck = DECK.format(what=what, header=env("SIGNOFF_HEADER"), netlist=env("SIGNOFF_NETLIST"),
                       root=os.path.abspath(ROOT), vdd=VDD, temps=" ".join(map(str, TEMPS)),
                       nominal=".param MC_MM_SWITCH=0" if what == "nominal" else "")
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
        freqs.append(frequency(edges, after=tt[0] + SETTLE_SHARE * (tt[-1] - tt[0])).freq_hz)
    return freqs


def main():
    try:
        run_dir = env("SIGNOFF_DIR")
        f_nom = run_session("nominal", run_dir)
        f_smp = run_session("sample", run_dir)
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
