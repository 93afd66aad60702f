"""lshift_mc: the level shifter under mismatch (design review F1; a command bench of
signoff/lshift_mc.toml, run by `make lshift-mc`, outside CI).

One mismatch sample of the analog top (switch, header, ring, level shifter; the core extracted,
the shifter and switch from their schematics) at the corner's process and temperature, 1.8 V:
from zero state with EN high, HOLD released at 20 us, then RUN_PERIODS ring periods. Every ring
period (OUTP's rising edges at half of VREG) must hold exactly one rising edge of OSC (at half of
VDD), from the fifth period after the release on.
Prints edge_errors (ring periods without exactly one OSC edge), ring_periods, and the
frequencies of OSC and of the ring over the same edges. The waveform file is kept only for a
sample with an edge error. signoff runs this once per corner and
sample, with $SIGNOFF_HEADER (models, corner, seed, options) and $SIGNOFF_NETLIST (the cells).
"""
import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from jts.cli import emit, signoff_env  # noqa: E402
from jts.edges import rising_edges  # noqa: E402
from jts.errors import MeasurementError  # noqa: E402
from jts.io import read_wrdata  # noqa: E402
from ngrun import run_ngspice  # noqa: E402

VDD = 1.8
HOLD_RELEASE_S = 20e-6
RUN_PERIODS = 30
SKIP_PERIODS = 5
# The nominal ring's frequency at 1.8 V at the four conditions (linesens on the extracted core at ss
# and ff; scratch runs of the analog top at ss 70 C and ff 0 C), which sizes the run: samples run up
# to 30 % slower, so the run lasts RUN_PERIODS of a ring that much slower, at a hundredth of the
# nominal period a step at most.
F_NOMINAL_HZ = {("ss", 0): 10.3e3, ("ss", 70): 216e3, ("ff", 0): 117e3, ("ff", 70): 930e3}
SLOW_MARGIN = 1.3

DECK = """* lshift_mc: one mismatch sample of the analog top, {process} {temp} C, 1.8 V
.include {header}
.include {netlist}
.include {root}/spice/jts_analog.spice
.include {root}/spice/jts_osc_load.spice
vdd vdd 0 {vdd}
ven en vdd 0
bhold hold 0 v = v(vdd) * v(hstep)
vhstep hstep 0 pwl(0 0 {hold} 0 {hold_end} 1)
xdut vdd 0 en hold osc jts_analog
xload osc 0 jts_osc_load
.save v(osc) v(xdut.outp) v(xdut.vreg)
.control
set wr_singlescale
set wr_vecnames
set numdgt=16
tran {tstep} {tstop} 0 uic
wrdata lshift_mc.dat v(osc) v(xdut.outp) v(xdut.vreg)
.endc
.end
"""


def nominal_freq(process, temp):
    key = (process, round(temp))
    if key not in F_NOMINAL_HZ:
        raise MeasurementError(f"no run length for process {process} at {temp:g} C: the bench runs "
                               f"at {', '.join(f'{p} {t} C' for p, t in F_NOMINAL_HZ)}")
    return F_NOMINAL_HZ[key]


def main():
    try:
        run_dir = signoff_env("SIGNOFF_DIR")
        process = signoff_env("SIGNOFF_PROCESS")
        temp = float(signoff_env("SIGNOFF_TEMP"))
        f_nom = nominal_freq(process, temp)
        deck = DECK.format(process=process, temp=f"{temp:g}", header=signoff_env("SIGNOFF_HEADER"),
                           netlist=signoff_env("SIGNOFF_NETLIST"), root=os.path.abspath(ROOT), vdd=VDD,
                           hold=HOLD_RELEASE_S, hold_end=HOLD_RELEASE_S + 5e-9,
                           tstep=f"{1 / f_nom / 100:.4g}",
                           tstop=f"{HOLD_RELEASE_S + RUN_PERIODS * SLOW_MARGIN / f_nom:.4g}")
        path = os.path.join(run_dir, "lshift_mc.sp")
        with open(path, "w") as fh:
            fh.write(deck)
        run_ngspice(path, run_dir, "lshift_mc.log")
        wave = read_wrdata(os.path.join(run_dir, "lshift_mc.dat"),
                           ["v(osc)", "v(xdut.outp)", "v(xdut.vreg)"])
        t = wave["time"]
        vreg = float(wave["v(xdut.vreg)"][-1])
        ring = rising_edges(t, wave["v(xdut.outp)"], vreg)
        if len(ring) < SKIP_PERIODS + 17:
            raise MeasurementError(f"{len(ring)} ring edges in the run: the ring did not run "
                                   f"{SKIP_PERIODS + 16} periods")
        ring = ring[SKIP_PERIODS:]
        osc = rising_edges(t, wave["v(osc)"], VDD)
        per_period = [int(((osc >= a) & (osc < b)).sum()) for a, b in zip(ring[:-1], ring[1:])]
        osc_in = osc[(osc >= ring[0]) & (osc < ring[-1])]
    except MeasurementError as e:
        print(f"lshift_mc: error: {e}", file=sys.stderr)
        return 1
    errors = sum(1 for n in per_period if n != 1)
    if errors == 0:
        os.remove(os.path.join(run_dir, "lshift_mc.dat"))  # 0.8 MB a sample; kept where an edge is wrong
    emit("edge_errors", errors)
    emit("ring_periods", len(per_period))
    emit("freq_ring_hz", (len(ring) - 1) / (ring[-1] - ring[0]))
    if len(osc_in) > 1:
        emit("freq_osc_hz", (len(osc_in) - 1) / (osc_in[-1] - osc_in[0]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
