"""One ngspice batch run for the command benches (oscbench.py, macro.py, lshift_mc.py): the run,
its log, and the log's check. A run that exits non-zero, or whose log holds a line that voids its
results, raises MeasurementError naming the line and the log.
"""
import os
import re
import subprocess
import time

from jts.errors import MeasurementError

STOPPED = re.compile(r"condition met: stop\s+when")
VOIDS = re.compile(r"Timestep too small|simulation\(s\) aborted|interrupted due to error|"
                   r"no such vector|no such command|can't find|is not available|"
                   r"Undefined parameter|Unable to open", re.I)


def ngspice_errors(text):
    """Lines of an ngspice log that void its results. ngspice reports a run that `stop when` ended
    as "Too many iterations without convergence" and "tran simulation interrupted" right after its
    "condition met" line: that is the stop, not an error."""
    lines = text.splitlines()
    bad = []
    for i, line in enumerate(lines):
        s = line.strip()
        if re.search(r"Too many iterations without convergence|simulation interrupted", s):
            if not STOPPED.search("\n".join(lines[max(0, i - 3):i + 1])):
                bad.append(s)
        elif re.match(r"(?i)(error|fatal)\b(?!\s*=)", s) or VOIDS.search(s):
            bad.append(s)
    return bad


def run_ngspice(deck, run_dir, log_name):
    """Runs `ngspice -b deck` in run_dir with its output in run_dir/log_name; returns the run's wall
    time in seconds and the log's text."""
    log_path = os.path.join(run_dir, log_name)
    start = time.monotonic()
    with open(log_path, "w") as log:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    with open(log_path, errors="replace") as fh:
        text = fh.read()
    if rc != 0:
        raise MeasurementError(f"ngspice exited {rc} on {deck} (see {log_path})")
    bad = ngspice_errors(text)
    if bad:
        raise MeasurementError(f"ngspice on {deck}: {'; '.join(bad[:3])} (see {log_path})")
    return wall, text
