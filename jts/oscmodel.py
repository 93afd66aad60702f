"""The real-number model (model/jts_osc_model.sv) as the benches and the LUT generator use it: the
model is run in Icarus (tb/jts_osc_model_tb.sv), never re-implemented here, so every figure made
from it is the SystemVerilog model's own.

model_freqs(work_dir, points, periods) -> [(f_eq, f_run), ...] for points (corner, temp_c, vdd):
f_eq from the model's equation, f_run from its OSC over `periods` whole periods (0: not run).
"""

import os
import re
import subprocess

from .errors import MeasurementError

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
MODEL = os.path.join(ROOT, "model", "jts_osc_model.sv")
MODEL_DIR = os.path.join(ROOT, "model")
MODEL_TB = os.path.join(ROOT, "tb", "jts_osc_model_tb.sv")

# The model's corners (model/jts_osc_coeffs.svh): sign-off's corner names and the model's index.
CORNERS = {"ss_cold": 0, "tt": 1, "ff_hot": 2}
CORNER_VDD = {"ss_cold": 1.6, "tt": 1.8, "ff_hot": 2.0}   # the specification, section Corners
PROCESS_CORNER = {"ss": "ss_cold", "tt": "tt", "ff": "ff_hot"}   # the model's corner of a process
RUN_AGREEMENT = 1e-6   # f_run against f_eq: the model's OSC must keep its own equation's frequency

_POINT = re.compile(r"^point (\d+) (\S+) (\S+) (\S+) (\S+)$")


def corner_index(name):
    if name not in CORNERS:
        raise MeasurementError(f"corner {name!r} has no coefficients in the model "
                               f"(it has {', '.join(CORNERS)})")
    return CORNERS[name]


def run(cmd, cwd, what):
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    if p.returncode != 0:
        raise MeasurementError(f"{what} exited {p.returncode}: {(p.stderr or p.stdout).strip()[-800:]}")
    return p.stdout


def compile_model_tb(work_dir):
    """Compiles the model's point bench into work_dir; returns the .vvp path (absolute: the tools
    run with work_dir as their folder, where a path relative to the caller's would not resolve)."""
    work_dir = os.path.abspath(work_dir)
    os.makedirs(work_dir, exist_ok=True)
    vvp = os.path.join(work_dir, "jts_osc_model_tb.vvp")
    run(["iverilog", "-g2012", "-I", MODEL_DIR, "-o", vvp, MODEL_TB, MODEL], work_dir,
        "iverilog (the model's point bench)")
    return vvp


def model_freqs(work_dir, points, periods=16):
    """The model's frequency at each (corner index, temp_c, vdd): [(f_eq, f_run)]. With
    periods > 0, f_run is measured on the model's OSC and must agree with f_eq to RUN_AGREEMENT."""
    if not points:
        raise MeasurementError("model_freqs: no points")
    work_dir = os.path.abspath(work_dir)   # vvp runs inside it: every path it is given is absolute
    vvp = compile_model_tb(work_dir)
    path = os.path.join(work_dir, "model_points.txt")
    with open(path, "w") as fh:
        for c, t, v in points:
            fh.write(f"{int(c)} {float(t):.6f} {float(v):.6f}\n")
    out = run(["vvp", "-n", vvp, f"+points={path}", f"+periods={int(periods)}"], work_dir,
              "vvp (the model's point bench)")
    got = []
    for line in out.splitlines():
        m = _POINT.match(line.strip())
        if m:
            got.append((float(m.group(4)), float(m.group(5))))
    if len(got) != len(points) or f"points {len(points)}" not in out:
        raise MeasurementError(f"the model's point bench printed {len(got)} of {len(points)} points")
    for (c, t, v), (feq, frun) in zip(points, got):
        if not feq > 0:
            raise MeasurementError(f"the model gives f = {feq} at corner {c}, {t} C, {v} V")
        if periods > 0 and abs(frun / feq - 1) > RUN_AGREEMENT:
            raise MeasurementError(f"the model's OSC runs at {frun} Hz against its equation's {feq} Hz "
                                   f"(corner {c}, {t} C, {v} V)")
    return got
