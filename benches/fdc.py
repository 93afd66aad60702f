"""fdc: the converter's self-checking bench and reset test in Icarus (a command bench; the
converter's RTL around the oscillator's real-number model).

The specification, section Figures, bench_failures and reset_unknown_outputs. In $SIGNOFF_DIR it
compiles with `iverilog -g2012` and runs with `vvp -n`:
  - tb/jts_fdc_tb.sv, the self-checking bench, with the product table (rtl/jts_fdc_lut.svh),
    given the trim rule's words of each class's nominal die (+trim_p_C / +trim_m_C, as for the
    SoC model's run below) for its cases that stop and pause the oscillator (design review H1);
  - the same bench with the test table tb/lut_handover/jts_fdc_lut.svh first on the include path
    (+handover: results from the window of the clock that the entry did not name, a path that the
    product table need not reach; the test table's header says why);
  - tb/jts_fdc_reset_tb.sv, the reset test;
  - tb/jts_top_model_tb.sv, the SoC model of the whole macro (model/jts_top_model.sv: the model
    and the converter's RTL) read by firmware's sequence at each corner's nominal die at 10, 35 and
    60 C, with the trim rule's words for each die passed as +trim_p_C / +trim_m_C (C the model's
    corner index): the trim rule (jts/lut.py with rtl/jts_fdc_trim.json) on the model's readings of
    that die at 10 and 60 C at the corner's supply, as bench macro picks its words.
Each run's output goes to its own log there (NAME.log); every failure line of the benches and
their summaries are copied to stderr. Prints
  bench_failures, bench_checks            the two runs of the self-checking bench, summed
  stop_cases, done_after_stop             its conversions with OSC stopped, or paused past the
                                          watchdog's limit, while the window ran; those of them
                                          that ended in DONE (design review H1)
  done_monitored                          DONEs whose N the bench's monitor watched (H3)
  reset_unknown_outputs, reset_samples    the reset test's X or Z output bits and sample points
  reset_failures, reset_checks            the reset test's own checks of each next conversion
  soc_model_checks, soc_model_failures    the SoC model's bench
It exits non-zero, printing no figure, when a compile or a run fails, when a run does not end in
its own $finish, or when a figure line is missing, repeated or not a whole number: a check that
can't run is never a pass.

No corner of signoff's bears on it (an RTL simulation: no process, supply or temperature; the SoC
model's run sets each corner's die, supply and temperatures itself); signoff runs it once.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from jts import lut, oscmodel  # noqa: E402
from jts.cli import emit, signoff_env  # noqa: E402
from jts.errors import MeasurementError  # noqa: E402

RTL = [os.path.join(ROOT, "rtl", "jts_fdc.sv"), os.path.join(ROOT, "model", "jts_osc_model.sv")]
INCLUDES = [os.path.join(ROOT, d) for d in ("rtl", "model", "tb")]


def trim_plusargs(run_dir):
    """+trim_p_C=N +trim_m_C=N of each model corner C's nominal die at the corner's supply: the trim
    rule on the model's frequencies at the calibration temperatures (as bench macro)."""
    rule = lut.load_rule(os.path.join(ROOT, "rtl", "jts_fdc_trim.json"))
    names = sorted(oscmodel.CORNERS, key=oscmodel.CORNERS.get)
    pts = [(oscmodel.CORNERS[n], t, oscmodel.CORNER_VDD[n]) for n in names for t in lut.CAL_TEMPS]
    f = [feq for feq, _ in oscmodel.model_freqs(os.path.join(run_dir, "model"), pts, periods=0)]
    args = []
    for i, n in enumerate(names):
        f10, f60 = f[2 * i], f[2 * i + 1]
        _, tp, tm = rule.pick(f10, f60)
        c = oscmodel.CORNERS[n]
        print(f"fdc: {n} nominal die: f10 {f10:.1f} Hz, f60 {f60:.1f} Hz: TRIM_P {tp}, TRIM_M {tm}",
              file=sys.stderr)
        args += [f"+trim_p_{c}={tp}", f"+trim_m_{c}={tm}"]
    return args


# name, testbench, extra include directories (searched first), plusargs (a list, or a function of
# the run folder that returns one), figures it must print, extra sources
RUNS = [
    ("jts_fdc_tb", "tb/jts_fdc_tb.sv", [], trim_plusargs,
     ["checks", "failures", "stop_cases", "done_after_stop", "done_monitored"], []),
    ("jts_fdc_tb_handover", "tb/jts_fdc_tb.sv", ["tb/lut_handover"], ["+handover"],
     ["checks", "failures"], []),
    ("jts_fdc_reset_tb", "tb/jts_fdc_reset_tb.sv", [], [],
     ["unknown_outputs", "samples", "checks", "failures"], []),
    ("jts_top_model_tb", "tb/jts_top_model_tb.sv", [], trim_plusargs, ["checks", "failures"],
     ["model/jts_top_model.sv"]),
]

FIGURE = re.compile(r"^(\w+) = (.*)$")
ECHO = re.compile(r"^(FAIL|UNKNOWN) |conversions, worst|^(cal|f4|wdog|slow|fast|trim|near1|words|soc|stop) ")


def build_and_run(run_dir, name, tb, extra_inc, plusargs, sources=()):
    """Compiles and runs one bench; returns its output's lines."""
    vvp = os.path.join(run_dir, name + ".vvp")
    inc = [os.path.join(ROOT, d) for d in extra_inc] + INCLUDES
    cmd = ["iverilog", "-g2012", "-o", vvp] + [f"-I{d}" for d in inc] + \
          [os.path.join(ROOT, tb)] + RTL + [os.path.join(ROOT, f) for f in sources]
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
        for name, tb, extra_inc, plusargs, names, sources in RUNS:
            if callable(plusargs):
                plusargs = plusargs(run_dir)
            lines, log_path = build_and_run(run_dir, name, tb, extra_inc, plusargs, sources)
            for line in lines:
                if ECHO.search(line):
                    print(f"{name}: {line}", file=sys.stderr)
            got[name] = figures(lines, names, log_path)
        main_run, handover, reset, soc = (got[r[0]] for r in RUNS)
        emit("bench_failures", main_run["failures"] + handover["failures"])
        emit("bench_checks", main_run["checks"] + handover["checks"])
        emit("stop_cases", main_run["stop_cases"])
        emit("done_after_stop", main_run["done_after_stop"])
        emit("done_monitored", main_run["done_monitored"])
        emit("reset_unknown_outputs", reset["unknown_outputs"])
        emit("reset_samples", reset["samples"])
        emit("reset_failures", reset["failures"])
        emit("reset_checks", reset["checks"])
        emit("soc_model_checks", soc["checks"])
        emit("soc_model_failures", soc["failures"])
    except MeasurementError as e:
        print(f"fdc: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
