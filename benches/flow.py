"""flow: the converter through the kit's stock OpenROAD flow on sky130_fd_sc_hd (bench flow of
signoff/jalthermosc.toml: the rows flow_violations, flow_setup_slack, flow_hold_slack and the
project's flow_unconstrained_endpoints).

Runs the flow afresh (flow/run.sh: an empty build/flow/, then synthesis of rtl/ as it stands,
floorplan, placement, clock tree, routing and the final report), then judges its routed design:
- violations: the detailed router's DRC markers after the final route (its report, checked
  against its log's last count) plus the antenna violations (pins) of check_antennas on the final
  database, in a session of its own (flow/antenna.tcl);
- setup_slack_ns, hold_slack_ns: the worst over the slow and fast corners, each timed in an
  OpenSTA session of its own (flow/sta.tcl: the corner's Liberty alone, the routed nets extracted
  afresh with the kit's OpenRCX rules, max at slow and min at fast, the SDC flow/jts_fdc.sdc with
  its 5 % derate, clocks propagated). Setup takes setup, recovery and output checks; hold takes
  hold, removal and output checks;
- unconstrained_endpoints: OpenSTA's count of endpoints with no timing check (check_setup's
  unconstrained endpoints, flow/checks.tcl), the larger of the two corners;
- in the same sessions, each a failure of the bench when not clean: check_setup's other checks
  (unclocked registers, missing port delays, loops, generated clocks), registers with more than
  one clock other than the prescaled domain behind its tap mux, path ends between unrelated
  clocks that no set_max_delay bounds (crossing_paths_unbounded), and the bounds that the SDC
  records for OpenSTA to measure (each crossing bus's skew and the tap mux's select delay):
  bound_margin_ns is the least margin, bus_skew_max_ns the largest skew measured.
Reported, not bound: power_uw (the flow's report_power, the larger of its two corners),
area_um2 (the converter's own cells: the flow's standard-cell area, which counts the tap cells
and not the fill, less the tap cells; tap_area_um2 beside it), utilisation_pct, and the run's wall
time and core-minutes.

Power's activity: OpenSTA's defaults in the flow's final report: each clock toggles at the SDC's
rate (OSC and OSC / P at 3 MHz, P = 1: the fastest oscillator at ff_hot, running all the time;
CLK_REF at 32.768 kHz), every data input toggles with probability 0.1 a clock period, and
activity propagates through the logic from there.

Prints `name = number` lines; exits non-zero when the flow fails or a report is missing or
unparsed, and then prints no figure in place of the one it could not make.
"""
import json
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from jts.cli import emit  # noqa: E402

WORK = os.path.join(ROOT, "build", "flow")
BASE = "sky130hd/jts_fdc/base"
RESULTS = os.path.join(WORK, "results", BASE)
REPORTS = os.path.join(WORK, "reports", BASE)
LOGS = os.path.join(WORK, "logs", BASE)
PDK = os.environ.get("PDK_ROOT", "")
LIB = os.path.join(PDK, "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib")
RCX = os.path.join(PDK, "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre")
# The flow's corners (flow/config.mk): Liberty and the extraction rules that go with each.
CORNERS = {"slow": ("ss_100C_1v60", "max"), "fast": ("ff_n40C_1v95", "min")}
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")


class FlowError(Exception):
    pass


def need(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing: {path}")
    return path


def read(path):
    with open(need(path), errors="replace") as fh:
        return fh.read()


def run(cmd, log_path, env=None):
    """Runs cmd from the project's root with its output in log_path; returns the output."""
    with open(log_path, "w") as log:
        rc = subprocess.run(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                            env=env).returncode
    text = read(log_path)
    if rc != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise FlowError(f"{' '.join(cmd)} exited {rc} (see {log_path}):\n{tail}")
    return text


def figures(text, names, where):
    """The last `name = number` of each name in text; every name must be there."""
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            found[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise FlowError(f"{where}: no {', '.join(missing)}")
    return found


def openroad(script, log_path, extra_env):
    env = dict(os.environ, **extra_env)
    return run(["openroad", "-no_init", "-no_splash", "-exit", script], log_path, env)


def route_drc():
    """The detailed router's DRC markers after its last iteration: the report's entries, which
    must agree with the log's last count."""
    report = read(os.path.join(REPORTS, "5_route_drc.rpt"))
    markers = len(re.findall(r"^\s*violation type:", report, re.M))
    counts = re.findall(r"Number of violations = (\d+)", read(os.path.join(LOGS, "5_2_route.log")))
    if not counts:
        raise FlowError("5_2_route.log: no 'Number of violations' line")
    if int(counts[-1]) != markers:
        raise FlowError(f"5_route_drc.rpt lists {markers} markers, the router's log "
                        f"{counts[-1]}")
    return markers


def antennas(out):
    text = openroad(os.path.join(ROOT, "flow", "antenna.tcl"), os.path.join(out, "antenna.log"),
                    {"JTS_ODB": need(os.path.join(RESULTS, "6_final.odb")),
                     "JTS_OUT": out})
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError(f"{out}/antenna.log: no single check_antennas summary")
    return int(nets[0]), int(pins[0])


def corner_timing(corner, out):
    lib, rc = CORNERS[corner]
    cdir = os.path.join(out, corner)
    os.makedirs(cdir, exist_ok=True)
    text = openroad(os.path.join(ROOT, "flow", "sta.tcl"), os.path.join(cdir, "sta.log"),
                    {"JTS_ODB": need(os.path.join(RESULTS, "6_final.odb")),
                     "JTS_LIB": need(LIB.format(lib)), "JTS_RCX": need(RCX.format(rc)),
                     "JTS_SDC": need(os.path.join(ROOT, "flow", "jts_fdc.sdc")),
                     "JTS_OUT": cdir})
    return figures(text, ["setup_slack_ns", "hold_slack_ns", "setup_endpoints_failing",
                          "hold_endpoints_failing", "electrical_violations",
                          "check_setup_lines", "unconstrained_endpoints",
                          "multiple_clock_outside_mux", "crossing_paths_unbounded",
                          "bound_margin_ns", "bus_skew_max_ns"],
                   f"{cdir}/sta.log")


def flow_power():
    """report_power of the flow's final report: each corner's total, in W."""
    text = read(os.path.join(REPORTS, "6_finish.rpt"))
    section = text.split("report_power", 1)
    if len(section) != 2:
        raise FlowError("6_finish.rpt: no report_power section")
    totals = dict(re.findall(r"Corner: (\w+)\n(?:.*\n)*?Total\s+\S+\s+\S+\s+\S+\s+(\S+)",
                             section[1]))
    if set(totals) != set(CORNERS):
        raise FlowError(f"6_finish.rpt: report_power has corners {sorted(totals)}, "
                        f"not {sorted(CORNERS)}")
    return {c: float(v) for c, v in totals.items()}


def flow_area():
    """The converter's cell area (the standard cells less the tap cells; fill is not counted in
    the flow's standard-cell area), the tap cells' area, core and die area from the final metrics."""
    metrics = json.loads(read(os.path.join(LOGS, "6_report.json")))
    try:
        stdcell = float(metrics["finish__design__instance__area__stdcell"])
        taps = float(metrics["finish__design__instance__area__class:tap_cell"])
        core = float(metrics["finish__design__core__area"])
        die = float(metrics["finish__design__die__area"])
    except (KeyError, ValueError) as e:
        raise FlowError(f"6_report.json: {e}")
    return stdcell - taps, taps, core, die


def main():
    start = time.monotonic()
    os.makedirs(os.path.dirname(WORK), exist_ok=True)
    flow_log = os.path.join(ROOT, "build", "flow.log")
    run([os.path.join(ROOT, "flow", "run.sh")], flow_log)
    wall = time.monotonic() - start
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = ru.ru_utime + ru.ru_stime

    out = os.path.join(WORK, "signoff")
    os.makedirs(out, exist_ok=True)
    drc = route_drc()
    ant_nets, ant_pins = antennas(out)
    timing = {c: corner_timing(c, out) for c in CORNERS}
    for c, t in timing.items():
        if t["check_setup_lines"]:
            raise FlowError(f"{c}: check_setup finds unclocked registers, missing port delays, "
                            f"loops or generated-clock problems ({out}/{c}/check_setup.rpt)")
        if t["multiple_clock_outside_mux"]:
            raise FlowError(f"{c}: registers with more than one clock outside the tap mux's "
                            f"domain ({out}/{c}/multiple_clock.rpt)")
        if t["crossing_paths_unbounded"]:
            raise FlowError(f"{c}: {t['crossing_paths_unbounded']:g} path ends between unrelated "
                            f"clocks with no max delay of their own ({out}/{c}/crossings.rpt)")
        if t["bound_margin_ns"] < 0:
            raise FlowError(f"{c}: a bus skew or select delay over its bound "
                            f"({out}/{c}/bounds.rpt)")
    power = flow_power()
    cells, taps, core, die = flow_area()

    emit("violations", drc + ant_pins)
    emit("route_drc_markers", drc)
    emit("antenna_pins", ant_pins)
    emit("antenna_nets", ant_nets)
    emit("setup_slack_ns", min(t["setup_slack_ns"] for t in timing.values()))
    emit("hold_slack_ns", min(t["hold_slack_ns"] for t in timing.values()))
    emit("unconstrained_endpoints", max(t["unconstrained_endpoints"] for t in timing.values()))
    for c, t in timing.items():
        emit(f"setup_slack_{c}_ns", t["setup_slack_ns"])
        emit(f"hold_slack_{c}_ns", t["hold_slack_ns"])
        emit(f"unconstrained_endpoints_{c}", t["unconstrained_endpoints"])
        emit(f"electrical_violations_{c}", t["electrical_violations"])
        emit(f"crossing_paths_unbounded_{c}", t["crossing_paths_unbounded"])
    emit("bound_margin_ns", min(t["bound_margin_ns"] for t in timing.values()))
    emit("bus_skew_max_ns", max(t["bus_skew_max_ns"] for t in timing.values()))
    emit("power_uw", max(power.values()) * 1e6)
    for c, p in power.items():
        emit(f"power_{c}_uw", p * 1e6)
    emit("area_um2", cells)
    emit("tap_area_um2", taps)
    emit("core_area_um2", core)
    emit("die_area_um2", die)
    emit("utilisation_pct", 100.0 * (cells + taps) / core)   # as the flow counts it: taps in
    emit("flow_wall_min", wall / 60.0)
    emit("flow_core_min", cpu / 60.0)


if __name__ == "__main__":
    try:
        main()
    except FlowError as e:
        print(f"flow: {e}", file=sys.stderr)
        sys.exit(1)
