"""The post script of the plain-deck bench macro: it reads the waveforms that its deck wrote in
$SIGNOFF_DIR and prints the bench's figures as `name = number` lines, through the measurement
package jts. (The benches that run the oscillator are command benches: benches/oscbench.py.)

    python3 benches/post.py BENCH

Any measurement that cannot be made ends the script with an error (non-zero exit) and prints no
figure in its place.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from jts.cli import emit  # noqa: E402
from jts.edges import rising_edges  # noqa: E402
from jts.errors import MeasurementError  # noqa: E402
from jts.freq import frequency  # noqa: E402
from jts.io import read_wrdata  # noqa: E402


def corner_vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_VDD is not set to a number: run this through signoff")


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasurementError("SIGNOFF_DIR is not set: run this through signoff")
    return d


F_REF_HZ = 32768.0
TYP_PRESCALER = 1  # TRIM_P = 00 in benches/macro.sp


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


def bench_macro(d):
    c = read_printed(os.path.join(d, "macro_counts.txt"), ["n_osc", "n_ref", "done_end", "err_end"])
    if c["err_end"] or not c["done_end"]:
        raise MeasurementError(f"the conversion did not end with DONE (DONE {c['done_end']:g}, "
                               f"ERR {c['err_end']:g})")
    if c["n_ref"] <= 0 or c["n_osc"] <= 0:
        raise MeasurementError(f"empty counts: N_OSC {c['n_osc']:g}, N_REF {c['n_ref']:g}")
    f_conv = TYP_PRESCALER * c["n_osc"] / c["n_ref"] * F_REF_HZ
    wave = read_wrdata(os.path.join(d, "macro.dat"), ["v(osc)", "v(busy)", "v(done)", "v(xtop.xana.vreg)"])
    t, vdd = wave["time"], corner_vdd()
    busy_rise = rising_edges(t, wave["v(busy)"], vdd)
    done_rise = rising_edges(t, wave["v(done)"], vdd)
    if len(busy_rise) != 1 or len(done_rise) != 1:
        raise MeasurementError(f"expected one BUSY and one DONE rise, got {len(busy_rise)} and "
                               f"{len(done_rise)}")
    f_wave = frequency(rising_edges(t, wave["v(osc)"], vdd), after=busy_rise[0],
                       before=done_rise[0]).freq_hz
    n_fast = max(c["n_osc"] * TYP_PRESCALER, c["n_ref"])
    emit("conversion_err_counts", n_fast * abs(f_conv / f_wave - 1.0))
    emit("n_osc", c["n_osc"])
    emit("n_ref", c["n_ref"])
    emit("freq_conv_hz", f_conv)
    emit("freq_wave_hz", f_wave)
    emit("conv_time_ms", 1e3 * (done_rise[0] - busy_rise[0]))
    emit("vreg_v", float(wave["v(xtop.xana.vreg)"][-1]))


BENCHES = {"macro": bench_macro}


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
