"""fdc: the converter's self-checking bench and reset test in Icarus (a command bench; the
converter's RTL around the oscillator's real-number model).

The specification, section Figures, bench_failures and reset_unknown_outputs. In $SIGNOFF_DIR it
compiles with `iverilog -g2012` and runs with `vvp -n`:
  - tb/jts_fdc_tb.sv, the self-checking bench, with the product table (rtl/jts_fdc_lut.svh);
  - the same bench with the test table tb/lut_handover/jts_fdc_lut.svh first on the include path
    (+handover: the window handed over to reference edges, a path that the product table need
    not reach; the test table's header says why);
  - tb/jts_fdc_reset_tb.sv, the reset test.
Each run's output goes to its own log there (NAME.log); every failure line of the benches and
their summaries are copied to stderr. Prints
  bench_failures, bench_checks            the two runs of the self-checking bench, summed
  reset_unknown_outputs, reset_samples    the reset test's X or Z output bits and sample points
  reset_failures, reset_checks            the reset test's own checks of each next conversion
It exits non-zero, printing no figure, when a compile or a run fails, when a run does not end in
its own $finish, or when a figure line is missing, repeated or not a whole number: a check that
can't run is never a pass.

No corner bears on it (an RTL simulation: no process, supply or temperature); signoff runs it
once.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from jts.cli import emit, signoff_env  # noqa: E402
from jts.errors import MeasurementError  # noqa: E402

RTL = [os.path.join(ROOT, "rtl", "jts_fdc.sv"), os.path.join(ROOT, "model", "jts_osc_model.sv")]
INCLUDES = [os.path.join(ROOT, d) for d in ("rtl", "model", "tb")]

# name, testbench, extra include directories (searched first), plusargs, figures it must print
RUNS = [
    ("jts_fdc_tb", "tb/jts_fdc_tb.sv", [], [], ["checks", "failures"]),
    ("jts_fdc_tb_handover", "tb/jts_fdc_tb.sv", ["tb/lut_handover"], ["+handover"],
     ["checks", "failures"]),
    ("jts_fdc_reset_tb", "tb/jts_fdc_reset_tb.sv", [], [],
     ["unknown_outputs", "samples", "checks", "failures"]),
]

FIGURE = re.compile(r"^(\w+) = (.*)$")
ECHO = re.compile(r"^(FAIL|UNKNOWN) |conversions, worst|^(cal|f4|wdog|slow|fast|trim|near1|words) ")


def build_and_run(run_dir, name, tb, extra_inc, plusargs):
    """Compiles and runs one bench; returns its output's lines."""
    vvp = os.path.join(run_dir, name + ".vvp")
    inc = [os.path.join(ROOT, d) for d in extra_inc] + INCLUDES
    cmd = ["iverilog", "-g2012", "-o", vvp] + [f"-I{d}" for d in inc] + \
          [os.path.join(ROOT, tb)] + RTL
    done = subprocess.run(cmd, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"iverilog exited {done.returncode} on {tb}: "
                               f"{done.stderr.strip()[:600]}")
    if done.stderr.strip():
        print(f"fdc: iverilog on {tb}: {done.stderr.strip()}", file=sys.stderr)
    log_path = os.path.join(run_dir, name + ".log")
    with open(log_path, "w") as log:
        rc = subprocess.run(["vvp", "-n", vvp] + plusargs, cwd=run_dir, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    with open(log_path, errors="replace") as fh:
        lines = fh.read().splitlines()
    if rc != 0:
        raise MeasurementError(f"vvp exited {rc} on {name} (see {log_path})")
    if not any("$finish called" in line for line in lines):
        raise MeasurementError(f"{name} did not end in its own $finish (see {log_path})")
    return lines, log_path


def figures(lines, names, log_path):
    """The bench's `name = N` lines for names: each once, a whole number."""
    found = {}
    for line in lines:
        m = FIGURE.match(line.strip())
        if m and m.group(1) in names:
            if m.group(1) in found:
                raise MeasurementError(f"{log_path}: {m.group(1)} printed twice")
            if not re.fullmatch(r"\d+", m.group(2).strip()):
                raise MeasurementError(f"{log_path}: unparsed line {line.strip()!r}")
            found[m.group(1)] = int(m.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasurementError(f"{log_path}: no line for {', '.join(missing)}")
    return found


def main():
    try:
        run_dir = signoff_env("SIGNOFF_DIR")
        got = {}
        for name, tb, extra_inc, plusargs, names in RUNS:
            lines, log_path = build_and_run(run_dir, name, tb, extra_inc, plusargs)
            for line in lines:
                if ECHO.search(line):
                    print(f"{name}: {line}", file=sys.stderr)
            got[name] = figures(lines, names, log_path)
        main_run, handover, reset = (got[r[0]] for r in RUNS)
        emit("bench_failures", main_run["failures"] + handover["failures"])
        emit("bench_checks", main_run["checks"] + handover["checks"])
        emit("reset_unknown_outputs", reset["unknown_outputs"])
        emit("reset_samples", reset["samples"])
        emit("reset_failures", reset["failures"])
        emit("reset_checks", reset["checks"])
    except MeasurementError as e:
        print(f"fdc: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
