"""The oscillator's command benches (benches/oscbench.py) without ngspice: the log check, the
precision options, the probed analog top, the step and bound of a run, and a run's record read from
a file written as ngspice writes it (known frequencies, a swapped control, missing or garbled input)."""

import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import trapezoid
from jts.errors import InputError, MeasurementError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import oscbench  # noqa: E402
from oscbench import Record, Run, Segment  # noqa: E402

STOP_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
11: condition met: stop  when v(jts_seg1) > 0.95
doAnalyses: Too many iterations without convergence

tran simulation interrupted
"""


def test_log_stop_is_not_an_error():
    assert oscbench.ngspice_errors(STOP_LOG) == []


def test_log_errors():
    bad = "doAnalyses: Too many iterations without convergence\ntran simulation interrupted\n"
    assert len(oscbench.ngspice_errors(bad)) == 2  # no stop before them: a real failure
    log = STOP_LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-05\nError: no such vector x\n"
    assert [s.split(":")[0] for s in oscbench.ngspice_errors(log)] == ["doAnalyses", "Error"]


def test_precision_takes_the_tighter():
    header = ".include x\n.option seed=3 method=gear reltol=1e-4 chgtol=1e-17\n.temp 27\n"
    assert oscbench.precision(header) == {"method": "gear", "reltol": 1e-4, "chgtol": 1e-17}
    p = oscbench.precision(".option seed=1 reltol=1e-3\n")
    assert p == {"method": "gear", "reltol": oscbench.PRECISION["reltol"],
                 "chgtol": oscbench.PRECISION["chgtol"]}
    half = oscbench.precision(".option seed=1\n", mode="tol")
    assert half["reltol"] == pytest.approx(oscbench.PRECISION["reltol"] / 8)
    with pytest.raises(MeasurementError, match="reltol = 'abc', not a number"):
        oscbench.precision(".option reltol=abc\n")
    own = {"method": "gear", "reltol": 1e-5, "chgtol": 1e-17}
    assert oscbench.precision(".option reltol=1e-4\n", own=own) == own


ANALOG = """.subckt jts_analog VDD VSS EN HOLD OSC
xsw VDD EN VDDSW VSS jts_pswitch
xcore VDDSW VSS HOLD VREG OUTP OUTN jts_core
xls VREG VDD VSS EN OUTP OUTN OSC jts_lshift
.ends jts_analog
"""
PORTS = ["VDDSW", "VSS", "HOLD", "VREG", "OUTP", "OUTN"]


def test_probed_analog_top():
    text = oscbench.probed_analog_top(ANALOG, PORTS)
    assert "xcore jts_hdr_i VSS HOLD VREG OUTP OUTN jts_core\nvjts_hdr VDDSW jts_hdr_i 0\n" in text
    assert "xls VREG VDD VSS EN OUTP OUTN OSC jts_lshift" in text
    assert oscbench.core_ports(".subckt jts_core " + " ".join(PORTS) + "\n.ends\n") == PORTS


def test_probed_analog_top_refuses_what_it_cannot_place():
    with pytest.raises(MeasurementError, match="found 0"):
        oscbench.probed_analog_top(ANALOG.replace("jts_core", "other"), PORTS)
    with pytest.raises(MeasurementError, match="7 ports, its instance 6"):
        oscbench.probed_analog_top(ANALOG, PORTS + ["X"])
    with pytest.raises(MeasurementError, match="no port VDDSW"):
        oscbench.probed_analog_top(ANALOG, ["A"] + PORTS[1:])
    with pytest.raises(MeasurementError, match="no subcircuit jts_core"):
        oscbench.core_ports(".subckt jts_ring a b\n")


def test_step_and_bound():
    first = Run("t", 27.0, [Segment(1.8)])
    assert first.edges == oscbench.SETTLE_EDGES + oscbench.PERIODS + 1
    lines = oscbench.step_and_bound(first, None)
    assert lines[0] == f"set jts_tmax = {1 / oscbench.FLOOR_HZ / oscbench.STEPS_PER_PERIOD:.6g}"
    known = Run("s", 0.0, [Segment(1.8)], period_s=10e-6)
    assert oscbench.step_and_bound(known, first, mode="half")[0] == f"set jts_tmax = {5e-6 / oscbench.STEPS_PER_PERIOD:.6g}"
    hotter = oscbench.step_and_bound(Run("h", 37.0, [Segment(1.8)]), first)
    assert f"exp({-oscbench.SLOPE_FAST * 10:.6g})" in hotter[0]   # hotter: shorter period
    colder = oscbench.step_and_bound(Run("c", 17.0, [Segment(1.8)]), first)
    assert f"exp({oscbench.SLOPE_SLOW * 10:.6g})" in colder[0]
    with pytest.raises(MeasurementError, match="one of them"):
        Run("x", 27.0, [], start="zero")
    with pytest.raises(MeasurementError, match="held or zero"):
        Run("x", 27.0, [Segment(1.8)], start="cold")


def test_long_check_doubles_segments(monkeypatch):
    plain = Segment(1.8)
    exact = Segment(1.8, periods=16, exact=True)
    n_plain, n_exact = plain.edges, exact.edges
    monkeypatch.setenv("JTS_BENCH_CHECK", "long")
    assert plain.edges - 1 == 2 * (n_plain - 1) and plain.measured == 2 * oscbench.PERIODS
    assert exact.edges - 1 == 2 * (n_exact - 1) and exact.measured == 16
    monkeypatch.setenv("JTS_BENCH_CHECK", "twice")
    with pytest.raises(MeasurementError, match="long, half, tol or unset"):
        oscbench.check_mode()


def run_file(wrdata, f1=120_000.0, f2=133_000.0, swap=False):
    """A two-segment run as ngspice writes it: OSC at f1 then f2, each segment's end control rising
    after its edges (3 settling, 16 periods), VDD at 1.8 then 2.0 V at the pin."""
    seg = 3 + 16 + 1
    e1 = 2e-6 + (0.7 + np.arange(seg)) / f1
    e2 = e1[-1] + (1.0 + np.arange(seg)) / f2
    edges = np.concatenate((e1, e2))
    end = e2[-1] + 0.2 / f2
    t, _ = trapezoid(edges, np.full(len(edges), 0.4 / f2), 1.8, 2e-9, 0.0, end)
    t = np.union1d(t, np.linspace(0, end, 4001))
    osc = np.interp(t, *trapezoid(edges, np.full(len(edges), 0.4 / f2), 1.8, 2e-9, 0.0, end))
    c1 = np.clip((t - e1[-1] - 1e-9) / 1e-6, 0, 1)
    c2 = np.clip((t - e2[-1] - 1e-9) / 0.1e-6, 0, 1)
    later = t > e1[-1] + 0.2 / f1  # the supply steps while OSC is high
    vdd = np.where(later, 2.0, 1.8)
    osc = np.where(later, osc * 2.0 / 1.8, osc)
    if swap:
        c1, c2 = c2, c1
    return wrdata("psrr_wave.dat", t, {"v(osc)": osc, "v(vdd)": vdd, "v(jts_seg1)": c1, "v(jts_seg2)": c2})


def test_record_known_frequencies(wrdata):
    run = Run("wave", 27.0, [Segment(1.8), Segment(2.0)])
    rec = Record(run_file(wrdata), run)
    assert rec.freq(0).freq_hz == pytest.approx(120_000.0, rel=1e-7)  # the file keeps 9 digits
    assert rec.freq(1).freq_hz == pytest.approx(133_000.0, rel=1e-7)
    assert rec.freq(1).periods == 16 and rec.vdd_in(1) == pytest.approx(2.0)


def test_record_swapped_controls_raise(wrdata):
    run = Run("wave", 27.0, [Segment(1.8), Segment(2.0)])
    with pytest.raises(MeasurementError, match="switches at .* not after"):
        Record(run_file(wrdata, swap=True), run)


def test_record_unfinished_run(wrdata, tmp_path):
    """A run that its bound ended (a control that never rose) fails, unless the bench keeps it."""
    t = np.linspace(0, 1e-3, 101)
    path = wrdata("mode.dat", t, {"v(osc)": np.zeros(101), "v(vdd)": np.full(101, 1.8),
                                  "v(jts_seg1)": np.zeros(101)})
    run = Run("mode", 27.0, [Segment(1.8)])
    with pytest.raises(MeasurementError, match=f"did not give its {run.edges} rising edges .* stopped"):
        Record(path, run)
    assert Record(path, run, finished=False).windows is None


def test_record_missing_or_garbled(wrdata, tmp_path):
    run = Run("wave", 27.0, [Segment(1.8), Segment(2.0)])
    with pytest.raises(InputError, match="no such file"):
        Record(str(tmp_path / "none.dat"), run)
    t = np.linspace(0, 1e-3, 11)
    path = wrdata("x.dat", t, {"v(osc)": np.zeros(11), "v(vdd)": np.ones(11)})
    with pytest.raises(InputError, match="no column 'v\\(jts_seg1\\)'"):
        Record(path, run)
    bad = tmp_path / "garbled.dat"
    bad.write_text(" time v(osc) v(vdd) v(jts_seg1) v(jts_seg2)\n 0 0 1.8 0 0\n 1e-6 0 1.8 x 0\n")
    with pytest.raises(InputError, match="non-numeric value 'x'"):
        Record(str(bad), run)


def test_deck(monkeypatch, tmp_path):
    """The deck: signoff's header and netlist included, the bench's options after them, one control
    block a run; a counter only where a run has segments."""
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".option seed=4 method=gear\n.temp 27\n")
    netlist.write_text(".subckt jts_core " + " ".join(PORTS) + "\n.ends\n")
    for k, v in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(k, str(v))
    s = oscbench.Session("linesens", str(tmp_path), probe_header=True)
    deck = s.deck([Run("vdd", 27.0, [Segment(v) for v in (1.6, 1.8, 2.0)]), Run("tm", 24.5, [Segment(1.8)])])
    assert deck.index(f'.include "{header}"') < deck.index(".option method=gear reltol=0.001") \
        < deck.index(f'.include "{netlist}"')
    assert deck.count("\nreset\n") == 2 and "stop when v(jts_seg3) > 0.95" in deck
    assert "stop when v(jts_seg1) > 0.95" in deck and "vjts_hdr VDDSW jts_hdr_i 0" in deck
    assert f"alterparam jts_n3 = {3 * Segment(1.8).edges}" in deck and "alterparam jts_u2 = 1.8" in deck
    assert "set temp = 24.5" in deck and "i(v.xdut.vjts_hdr)" in deck
    fixed = oscbench.Session("wakeup", str(tmp_path)).deck(
        [Run("wakeup", 0.0, [], start="zero", end_s=2e-3, precision=oscbench.WAKE_PRECISION)])
    assert "ajts_cnt" not in fixed and "stop when" not in fixed and " uic" in fixed
    assert ".ic v(jts_vs)={jts_u1} v(vdd)={jts_u1}" in fixed and "option method=gear reltol=0.001 chgtol=1e-15" in fixed


def test_ring_taps_schematic_and_extracted():
    sch = ".subckt jts_core VDDSW VSS HOLD VREG OUTP OUTN\nxhdr VDDSW VREG VSS jts_header\n" \
          "xring VREG VSS HOLD OUTP OUTN jts_ring\n.ends jts_core\n"
    taps, inv = oscbench.ring_taps(sch)
    assert taps == ["v(xdut.xcore.xring.p1)", "v(xdut.xcore.xring.n2)", "v(xdut.outp)"]
    assert inv == ["v(xdut.xcore.xring.n1)", "v(xdut.xcore.xring.p2)", "v(xdut.outn)"]
    ext = ".subckt jts_core VDDSW VSS HOLD VREG OUTP OUTN\nX0 xring_p1 xring_n1 VSS VSS n w=1 l=1\n" \
          "X1 xring_p2 xring_n2 VSS VSS n w=1 l=1\n.ends\n"
    assert oscbench.ring_taps(ext)[0][0] == "v(xdut.xcore.xring_p1)"
    with pytest.raises(MeasurementError, match="taps can't be found"):
        oscbench.ring_taps(".subckt jts_core A\nX0 a b c d n\n.ends\n")
    with pytest.raises(MeasurementError, match="no subcircuit jts_core"):
        oscbench.ring_taps(".subckt other A\n.ends\n")
