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
Reported, not bound:
- area_um2: the converter's own cells (the flow's standard-cell area, which counts the tap cells
  and not the fill, less the tap cells; tap_area_um2 beside it; the architecture's budget is
  12,000 um2), core and die area, utilisation_pct;
- leakage, from OpenSTA's report_power on the routed netlist with its parasitics extracted
  afresh (flow/power.tcl) at three Liberty corners: leakage_tt_025c_nw (tt_025C_1v80),
  leakage_tt_100c_nw (tt_100C_1v80) and leakage_ff_100c_nw (ff_100C_1v95), the kit's hottest; the
  kit has no 70 C Liberty. Its state-dependent part takes the duties of a conversion at tt (at
  tt_025C and tt_100C) and at ff_hot (at ff_100C);
- for each of the macro's corners ss_cold (0 C), tt (27 C) and ff_hot (70 C): OSC's frequency
  osc_<c>_khz from the real-number model (model/jts_osc_model.sv) at the corner's temperature and
  supply, the die's trim words trim_p_<c>, trim_m_<c> from the trim rule on the model's readings
  at 10 and 60 C (as bench macro), one conversion in Icarus (tb/jts_fdc_res_tb.sv, the RTL around
  the model, with flow/jts_fdc_vcd.sv dumping the converter from START's rise to DONE's):
  conv_time_<c>_ms, N_OSC and N_REF; that conversion's switching activity, moved onto the routed
  netlist's names (each register's output Q from its RTL signal, named by its output net in the
  synthesised netlist, and every port) and read by OpenSTA's read_vcd, which propagates it through
  the logic between them; the clocks at the conversion's rates (CLK_REF 32.768 kHz, OSC at the
  corner's frequency, the prescaled domain on the one tap that TRIM_P selects). report_power at
  the Liberty nearest the corner (ss_cold: ss_n40C_1v60; tt: tt_025C_1v80; ff_hot: ff_100C_1v95)
  and the OpenRCX rules that go with it (max, nom, min) gives dyn_power_<c>_uw (internal plus
  switching) and leakage_<c>_nw; conv_energy_<c>_nj = (dynamic + leakage) x the conversion time.
  annotated_pins_<c> and pins_<c> are read_vcd's annotated pins and all pins; a register output or
  port without the conversion's activity fails the bench, so that no pin falls back on OpenSTA's
  default activity. power_uw is the tt corner's dynamic plus leakage (the datasheet's row);
- the flow's wall time and core-minutes (flow_wall_min, flow_core_min) and the whole bench's
  wall time (bench_wall_min).

Prints `name = number` lines; exits non-zero when the flow fails or a report is missing or
unparsed, and then prints no figure in place of the one it could not make. The VCDs and
parasitics stay in build/flow/.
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
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from jts import oscmodel  # noqa: E402
from jts.cli import emit  # noqa: E402
from jts.errors import MeasurementError  # noqa: E402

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
# The macro's corners (signoff/jalthermosc.limits.toml) for the power of a conversion: process,
# supply, temperature, and the Liberty nearest each with its extraction rules.
MACRO_CORNERS = {
    "ss_cold": ("ss", 1.6, 0.0, "ss_n40C_1v60", "max"),
    "tt": ("tt", 1.8, 27.0, "tt_025C_1v80", "nom"),
    "ff_hot": ("ff", 2.0, 70.0, "ff_100C_1v95", "min"),
}
# Leakage: name, Liberty, extraction rules, the macro corner whose conversion gives the duties.
LEAKAGE = [("tt_025c", "tt_025C_1v80", "nom", "tt"),
           ("tt_100c", "tt_100C_1v80", "nom", "tt"),
           ("ff_100c", "ff_100C_1v95", "min", "ff_hot")]
# The conversion's start: the model's first OSC edge a quarter period after HOLD rises, EN 1 us
# after a reference edge (fixed, so that each run is the same).
OSC_PHASE = 0.25
EN_DELAY_NS = 1000.0
CONV_TIMEOUT_MS = 50.0
VCD_SCOPE = ("jts_fdc_res_tb", "dut")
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


def run(cmd, log_path, env=None, cwd=ROOT):
    """Runs cmd with its output in log_path; returns the output."""
    with open(log_path, "w") as log:
        rc = subprocess.run(cmd, cwd=cwd, stdout=log, stderr=subprocess.STDOUT,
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


def routed_env(lib, rc, out):
    """The variables of an OpenSTA session on the routed design (flow/routed.tcl): the final
    database, the Liberty corner lib with its OpenRCX rules rc, the SDC, the output folder."""
    return {"JTS_ODB": need(os.path.join(RESULTS, "6_final.odb")),
            "JTS_LIB": need(LIB.format(lib)), "JTS_RCX": need(RCX.format(rc)),
            "JTS_SDC": need(os.path.join(ROOT, "flow", "jts_fdc.sdc")), "JTS_OUT": out}


def corner_timing(corner, out):
    lib, rc = CORNERS[corner]
    cdir = os.path.join(out, corner)
    os.makedirs(cdir, exist_ok=True)
    text = openroad(os.path.join(ROOT, "flow", "sta.tcl"), os.path.join(cdir, "sta.log"),
                    routed_env(lib, rc, cdir))
    return figures(text, ["setup_slack_ns", "hold_slack_ns", "setup_endpoints_failing",
                          "hold_endpoints_failing", "electrical_violations",
                          "check_setup_lines", "unconstrained_endpoints",
                          "multiple_clock_outside_mux", "crossing_paths_unbounded",
                          "bound_margin_ns", "bus_skew_max_ns"],
                   f"{cdir}/sta.log")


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


# ------------------------------------------------------------------------------------------------
# One conversion's activity

def conversion(pdir, vvp, name):
    """One conversion at the macro corner `name` in Icarus: the model's f at the corner's own
    temperature and supply, the die's trim words from the trim rule. Writes pdir/NAME_rtl.vcd;
    returns a dict of the conversion's figures."""
    from macro import trim_words   # the trim rule on the model's readings, as bench macro
    process, vdd, temp, _, _ = MACRO_CORNERS[name]
    corner = oscmodel.corner_index(name)
    cdir = os.path.join(pdir, name)
    os.makedirs(cdir, exist_ok=True)
    try:
        f_osc = oscmodel.model_freqs(os.path.join(cdir, "model"), [(corner, temp, vdd)],
                                     periods=0)[0][0]
        trim_p, trim_m = trim_words(cdir, process, vdd)[:2]
    except MeasurementError as e:
        raise FlowError(f"{name}: {e}")
    jobs = os.path.join(cdir, "job.txt")
    with open(jobs, "w") as fh:
        fh.write(f"{corner} {vdd:.9g} 1.0 {temp:.9g} {trim_p} {trim_m} {OSC_PHASE:.9g} "
                 f"{EN_DELAY_NS:.9g}\n")
    vcd = os.path.join(cdir, f"{name}_rtl.vcd")
    text = run(["vvp", "-n", vvp, f"+jobs={jobs}", f"+vcd={vcd}",
                f"+timeout_ms={CONV_TIMEOUT_MS:g}"], os.path.join(cdir, "conversion.log"),
               cwd=cdir)
    m = re.search(r"^vcd ([01]) ([01]) (\d+) (\d+) (\S+) (\S+)$", text, re.M)
    if not m:
        raise FlowError(f"{name}: the conversion printed no vcd line ({cdir}/conversion.log)")
    done, err, n_osc, n_ref = (int(m.group(i)) for i in range(1, 5))
    t0, t1 = float(m.group(5)), float(m.group(6))
    if not done or err:
        raise FlowError(f"{name}: the conversion ended with DONE {done}, ERR {err}")
    return {"vcd": vcd, "f_osc": f_osc, "trim_p": trim_p, "trim_m": trim_m,
            "n_osc": n_osc, "n_ref": n_ref, "t_ms": (t1 - t0) * 1e-6}


def register_nets():
    """{register instance: the net on its output Q} of the synthesised netlist, whose nets keep the
    RTL's names; the instance names last through the flow."""
    text = read(os.path.join(RESULTS, "1_2_yosys.v"))
    regs = {}
    for m in re.finditer(r"^\s*sky130_fd_sc_hd__(\w+)\s+(\\\S+ |\S+)\s*\((.*?)\);", text, re.M | re.S):
        cell, inst, conns = m.group(1), m.group(2), m.group(3)
        q = re.search(r"\.Q\((\\\S+ |[^()\s]+)\s*\)", conns)
        if not re.match(r"(df|edf|sdf|dl)", cell):
            continue
        if not q:
            raise FlowError(f"1_2_yosys.v: register {inst.strip()} ({cell}) has no .Q net")
        regs[inst.strip().lstrip("\\")] = q.group(1).strip().lstrip("\\")
    if not regs:
        raise FlowError("1_2_yosys.v: no registers found")
    return regs


def read_vcd_header(lines):
    """The RTL VCD's timescale, the converter's variables {name: (id, width, msb, lsb)} and the
    index of the first line after the definitions."""
    scope, names, timescale = [], {}, None
    i = 0
    while i < len(lines):
        tok = lines[i].split()
        i += 1
        if not tok:
            continue
        if tok[0] == "$timescale":
            body = tok[1:]
            while "$end" not in body:
                body += lines[i].split()
                i += 1
            timescale = " ".join(body[:body.index("$end")])
        elif tok[0] == "$scope":
            scope.append(tok[2])
        elif tok[0] == "$upscope":
            scope.pop()
        elif tok[0] == "$var" and tuple(scope) == VCD_SCOPE and tok[1] in ("wire", "reg"):
            width, vid, name = int(tok[2]), tok[3], tok[4]
            rng = re.match(r"\[(\d+):(\d+)\]", tok[5]) if tok[5] != "$end" else None
            msb, lsb = (int(rng.group(1)), int(rng.group(2))) if rng else (width - 1, 0)
            names[name] = (vid, width, msb, lsb)
        elif tok[0] == "$enddefinitions":
            break
    if timescale is None or not names:
        raise FlowError("the RTL VCD has no timescale or no variables of the converter")
    return timescale, names, i


def netlist_vcd(rtl_vcd, out_vcd, regs, ports):
    """Writes out_vcd: the RTL VCD's activity under the routed design's names, one 1-bit variable
    for each register's output (scope INSTANCE, variable Q) and each port bit. Returns the
    registers whose output net is no signal of the RTL VCD."""
    with open(rtl_vcd) as fh:
        lines = fh.read().splitlines()
    timescale, names, body = read_vcd_header(lines)

    def source(signal):
        """(RTL variable id, bit position in its value string, width) of a signal or bus bit."""
        m = re.fullmatch(r"(.+?)\[(\d+)\]", signal)
        base, bit = (m.group(1), int(m.group(2))) if m else (signal, None)
        if base not in names:
            return None
        vid, width, msb, lsb = names[base]
        if bit is None:
            return (vid, 0, width) if width == 1 else None
        if not min(msb, lsb) <= bit <= max(msb, lsb):
            return None
        return vid, (msb - bit) if msb >= lsb else (bit - msb), width

    targets, missing = [], []          # (scope or None, var name, source)
    for inst, net in sorted(regs.items()):
        src = source(net)
        if src is None:
            missing.append(inst)
        else:
            targets.append((inst, "Q", src))
    for port in ports:
        src = source(port)
        if src is None:
            raise FlowError(f"the RTL VCD has no signal for port {port}")
        targets.append((None, port, src))

    def code(n):
        s = ""
        n += 1
        while n:
            n, r = divmod(n - 1, 94)
            s += chr(33 + r)
        return s

    by_id = {}
    out = [f"$timescale {timescale} $end", *(f"$scope module {s} $end" for s in VCD_SCOPE)]
    for k, (inst, var, (vid, pos, width)) in enumerate(targets):
        c = code(k)
        by_id.setdefault(vid, []).append((c, pos, width))
        if inst is None:
            out.append(f"$var wire 1 {c} {var} $end")
        else:
            out += [f"$scope module {inst} $end", f"$var wire 1 {c} {var} $end", "$upscope $end"]
    out += ["$upscope $end"] * len(VCD_SCOPE) + ["$enddefinitions $end"]

    value, last_time, written, started = {}, None, None, False
    for line in lines[body:]:
        tok = line.strip()
        if not tok or tok in ("$dumpvars", "$end") or tok.startswith(("$comment", "$dumpall")):
            continue
        if tok[0] == "#":
            last_time = tok
            if started:
                out.append(tok)
                written = tok
            continue
        if tok[0] in "bB":
            bits, vid = tok[1:].split()
        elif tok[0] in "01xXzZ":
            bits, vid = tok[0], tok[1:]
        else:
            raise FlowError(f"{rtl_vcd}: unparsed line {line!r}")
        if vid not in by_id:
            continue
        if not started:
            if last_time is None:
                raise FlowError(f"{rtl_vcd}: a value before the first time")
            out += [last_time, "$dumpvars"]
            written = last_time
            started = True
        for c, pos, width in by_id[vid]:
            full = bits.rjust(width, bits[0] if bits[0] in "xXzZ" else "0")
            v = full[pos].lower()
            if value.get(c) != v:
                value[c] = v
                out.append(f"{v}{c}")
    if not started or last_time is None:
        raise FlowError(f"{rtl_vcd}: no values")
    if written != last_time:
        out.append(last_time)          # the conversion's end: DONE's rise
    with open(out_vcd, "w") as fh:
        fh.write("\n".join(out) + "\n")
    return missing


def ports_of_netlist():
    """The converter's port bits, from the synthesised netlist's module header."""
    text = read(os.path.join(RESULTS, "1_2_yosys.v"))
    ports = []
    for m in re.finditer(r"^\s*(input|output)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s+)?(\\\S+ |\w+)\s*;",
                         text, re.M):
        name = m.group(4).strip().lstrip("\\")
        if m.group(2) is None:
            ports.append(name)
        else:
            hi, lo = int(m.group(2)), int(m.group(3))
            ports += [f"{name}[{b}]" for b in range(min(hi, lo), max(hi, lo) + 1)]
    if not ports:
        raise FlowError("1_2_yosys.v: no ports found")
    return ports


def power_session(pdir, tag, lib, rc, conv):
    """report_power at one Liberty with one conversion's activity: the session's figures and the
    design's totals (W) from report_power's JSON."""
    cdir = os.path.join(pdir, tag)
    os.makedirs(cdir, exist_ok=True)
    text = openroad(os.path.join(ROOT, "flow", "power.tcl"), os.path.join(cdir, "power.log"),
                    dict(routed_env(lib, rc, cdir), JTS_VCD=need(conv["netlist_vcd"]),
                         JTS_SCOPE="/".join(VCD_SCOPE), JTS_OSC_HZ=f"{conv['f_osc']:.9g}",
                         JTS_TRIM_P=str(conv["trim_p"])))
    got = figures(text, ["annotated_pins", "pins", "tie_pins", "registers",
                         "registers_not_annotated", "ports_not_annotated",
                         "pins_default_activity"], f"{cdir}/power.log")
    if got["registers_not_annotated"] or got["ports_not_annotated"]:
        raise FlowError(f"{tag}: {got['registers_not_annotated']:g} registers and "
                        f"{got['ports_not_annotated']:g} ports without the conversion's activity "
                        f"({cdir}/not_annotated.rpt)")
    if got["pins_default_activity"]:
        raise FlowError(f"{tag}: {got['pins_default_activity']:g} pins on OpenSTA's default "
                        f"activity ({cdir}/default_activity.rpt)")
    # read_vcd warns where a clock's pin toggles in the VCD at a rate more than 10 % off its
    # clock's period: the reference and OSC (and the clocks made from it) must not. START is a
    # clock for timing only (its SDC period is a bound): its activity is the VCD's one request.
    for m in re.finditer(r"STA-145[23]\] clock (\S+) ", text):
        if m.group(1) != "start":
            raise FlowError(f"{tag}: clock {m.group(1)}'s activity in the VCD does not match its "
                            f"period ({cdir}/power.log)")
    try:
        total = json.loads(read(os.path.join(cdir, "report_power.json")))["Total"]
        got["internal_w"] = float(total["internal"])
        got["switching_w"] = float(total["switching"])
        got["leakage_w"] = float(total["leakage"])
        got["total_w"] = float(total["total"])
    except (ValueError, KeyError, TypeError) as e:
        raise FlowError(f"{cdir}/report_power.json: unparsed ({e})")
    if abs(got["internal_w"] + got["switching_w"] + got["leakage_w"] - got["total_w"]) > \
            1e-6 * abs(got["total_w"]) + 1e-15:
        raise FlowError(f"{cdir}/report_power.json: its parts do not add up to its total")
    return got


def power(pdir):
    """Each macro corner's conversion and power, and the leakage at three Liberty corners."""
    os.makedirs(pdir, exist_ok=True)
    vvp = os.path.join(pdir, "jts_fdc_vcd.vvp")
    run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "rtl"), "-I", os.path.join(ROOT, "model"),
         "-o", vvp, os.path.join(ROOT, "tb", "jts_fdc_res_tb.sv"),
         os.path.join(ROOT, "flow", "jts_fdc_vcd.sv"), os.path.join(ROOT, "rtl", "jts_fdc.sv"),
         os.path.join(ROOT, "model", "jts_osc_model.sv")], os.path.join(pdir, "iverilog.log"))
    regs, ports = register_nets(), ports_of_netlist()
    convs = {}
    for name in MACRO_CORNERS:
        conv = conversion(pdir, vvp, name)
        conv["netlist_vcd"] = os.path.join(pdir, name, f"{name}_netlist.vcd")
        missing = netlist_vcd(conv["vcd"], conv["netlist_vcd"], regs, ports)
        if missing:
            raise FlowError(f"{name}: the outputs of {len(missing)} registers are no signal of the "
                            f"RTL VCD: {', '.join(missing[:8])}")
        convs[name] = conv
    results = {}
    for name, (_, _, _, lib, rc) in MACRO_CORNERS.items():
        results[name] = power_session(pdir, name, lib, rc, convs[name])
    leak = {}
    for tag, lib, rc, name in LEAKAGE:
        same = [c for c, v in MACRO_CORNERS.items() if c == name and v[3] == lib]
        leak[tag] = (results[name] if same else
                     power_session(pdir, f"leakage_{tag}", lib, rc, convs[name]))["leakage_w"]
    return convs, results, leak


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
    cells, taps, core, die = flow_area()
    convs, pwr, leak = power(os.path.join(WORK, "power"))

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
    emit("area_um2", cells)
    emit("tap_area_um2", taps)
    emit("core_area_um2", core)
    emit("die_area_um2", die)
    emit("utilisation_pct", 100.0 * (cells + taps) / core)   # as the flow counts it: taps in
    for tag, w in leak.items():
        emit(f"leakage_{tag}_nw", w * 1e9)
    for name, conv in convs.items():
        p = pwr[name]
        dyn = p["internal_w"] + p["switching_w"]
        emit(f"osc_{name}_khz", conv["f_osc"] * 1e-3)
        emit(f"trim_p_{name}", conv["trim_p"])
        emit(f"trim_m_{name}", conv["trim_m"])
        emit(f"n_osc_{name}", conv["n_osc"])
        emit(f"n_ref_{name}", conv["n_ref"])
        emit(f"conv_time_{name}_ms", conv["t_ms"])
        emit(f"dyn_power_{name}_uw", dyn * 1e6)
        emit(f"leakage_{name}_nw", p["leakage_w"] * 1e9)
        emit(f"conv_energy_{name}_nj", (dyn + p["leakage_w"]) * conv["t_ms"] * 1e-3 * 1e9)
        emit(f"annotated_pins_{name}", p["annotated_pins"])
        emit(f"pins_{name}", p["pins"])
    emit("power_uw", pwr["tt"]["total_w"] * 1e6)
    emit("flow_wall_min", wall / 60.0)
    emit("flow_core_min", cpu / 60.0)
    emit("bench_wall_min", (time.monotonic() - start) / 60.0)


if __name__ == "__main__":
    try:
        main()
    except FlowError as e:
        print(f"flow: {e}", file=sys.stderr)
        sys.exit(1)
