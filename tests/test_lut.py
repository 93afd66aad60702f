"""The converter's arithmetic, trim rule and look-up table generator (jts/lut.py), and the model's
runner (jts/oscmodel.py): known values, and clear errors on bad input."""
import math

import numpy as np
import pytest

from jts import lut, oscmodel
from jts.errors import MeasurementError


def test_m_len_covers_8_to_1536():
    assert [lut.m_len(m) for m in range(16)] == [8, 12, 16, 24, 32, 48, 64, 96, 128, 192, 256,
                                                  384, 512, 768, 1024, 1536]
    with pytest.raises(MeasurementError):
        lut.m_len(16)


def test_index_of_k():
    assert lut.index(1) is None                     # K < 2: ERR
    assert lut.index(2) == (1, 0)                   # p = 1, b = 0
    assert lut.index(3) == (1, 1)
    assert lut.index(0b1011) == (3, 0)              # p = 3, b = K[2] = 0
    p, b = lut.index_array([0, 1, 2, 3, 0b1011, 0b1100, 65535])
    assert p.tolist() == [0, 0, 1, 1, 3, 3, 15] and b.tolist()[2:] == [0, 1, 0, 1, 1]


def test_floors_follow_the_handshake():
    # on the reference the window ends 3 to 5 counts after K; on the oscillator 3 prescaled
    # cycles plus 3 to 4 reference periods after M
    assert [float(x) for x in lut.floors(True, 2 * lut.F_REF, 40, 64)] == [43.0, 45.0]
    lo, hi = lut.floors(False, 0.5 * lut.F_REF, 130, 64)
    assert (float(lo), float(hi)) == (64 + 3 + 1, 64 + 3 + 2)


def test_best_stop_matches_every_stop_count_point_by_point():
    rng = np.random.default_rng(3)
    for on_ref in (False, True):
        n, m = 40, 16.0
        f_p = lut.F_REF * np.exp(rng.uniform(0.0, 2.0, n) if on_ref else rng.uniform(-1.0, 0.0, n))
        s = rng.uniform(0.02, 0.06, n)
        k = np.floor(m * lut.F_REF / f_p + rng.integers(0, 2, n))
        stop, dev, ms = lut.best_stop(on_ref, f_p, s, k, np.full(n, m), 9e-3)
        # the same figures from window_counts, one stop count at a time
        figs = []
        for st in range(1, lut.STOP_MAX + 1):
            e = lut.Entry(True, on_ref, st)
            d, t = 0.0, 0.0
            for late in (False, True):
                n_osc, n_ref, tt = lut.window_counts(e, f_p, k, np.full(n, m), late)
                d = max(d, float(np.abs(1 / (np.maximum(n_osc, n_ref) * s) / 0.1 - 1).max()))
                t = max(t, float(tt.max()))
            figs.append((d if t <= 9e-3 else np.inf, st, t))
        d, st, t = min(figs)
        assert np.isfinite(d) and stop == st and abs(dev - 100 * d) < 1e-9 and abs(ms - 1e3 * t) < 1e-9


def curve(s0=0.05, f0=10e3):
    t = np.arange(-40.0, 125.01, 0.5)
    # S falling with temperature, as the ring's does
    lnf = math.log(f0) + s0 * t - 0.00018 * t * t
    return lut.Curve(t, np.exp(lnf))


def test_curve_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        lut.Curve([0, 1, 1], [1, 2, 3])             # temperatures not rising
    with pytest.raises(MeasurementError):
        lut.Curve([0, 1, 2], [3, 2, 1])             # f falling
    with pytest.raises(MeasurementError):
        curve().f(200.0)                            # outside its range: no extrapolation


def test_trim_rule_picks_class_by_slope_and_words_by_f70():
    rule = lut.TrimRule(["steep", "shallow"], [0.045, 0.030], [0.14, 0.14],
                        [[(0, 4), (0, 5)], [(2, 7), (1, 9), (2, 9)]], [[250e3], [500e3, 900e3]])
    f10 = 18e3
    f60 = f10 * math.exp(0.044 * 50)
    f70 = f60 * math.exp(0.14 * 0.044 * 50)        # about 221 kHz: below the steep class's edge
    assert rule.pick(f10, f60) == (0, 0, 4)
    assert rule.pick(1.2 * f10, 1.2 * f60) == (0, 0, 5)   # f70 above the edge
    assert abs(rule.f70(0, f10, f60) / f70 - 1) < 1e-12
    f60s = 300e3
    f10s = f60s / math.exp(0.031 * 50)
    assert rule.pick(f10s, f60s)[0] == 1
    with pytest.raises(MeasurementError):
        rule.pick(20e3, 10e3)                       # swapped readings
    with pytest.raises(MeasurementError):           # one pair of words for two groups
        lut.TrimRule(["a", "b"], [0.04, 0.03], [0.1, 0.1], [[(0, 4)], [(0, 4)]], [[], []])
    with pytest.raises(MeasurementError):           # edges not rising
        lut.TrimRule(["a"], [0.04], [0.1], [[(0, 4), (0, 5), (0, 6)]], [[2e5, 1e5]])
    with pytest.raises(MeasurementError):           # an edge too few
        lut.TrimRule(["a"], [0.04], [0.1], [[(0, 4), (0, 5)]], [[]])


def test_trim_rule_from_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasurementError):
        lut.load_rule(str(tmp_path / "none.json"))
    bad = tmp_path / "bad.json"
    bad.write_text('{"classes": ["a"], "slope_per_c": [0.04]}')
    with pytest.raises(MeasurementError):
        lut.load_rule(str(bad))


def test_generator_serves_its_design_dies_and_calibration():
    cv = curve()
    temps = np.round(np.arange(0.0, 70.01, 0.5), 6)
    scorers = {0: lut.GroupScorer(cv, 0, temps), 1: lut.GroupScorer(cv, 1, temps)}
    worst, words, edges = lut.plan_groups(scorers, taken={(1, 9)}, grid=8, max_width=5)
    assert (1, 9) not in words and len(edges) == len(words) - 1
    pm = [lut.m_len(tm) << tp for tp, tm in words]
    assert pm == sorted(pm) and len(set(pm)) == len(pm)   # P M rising with f
    table, rule, dies = lut.generate([cv], ["one"], [(words, edges)], grid_c=0.5)
    assert min(d["scale"] for d in dies) >= lut.SERVED[0] and max(d["scale"] for d in dies) <= lut.SERVED[1]
    for d in dies:
        got, longest, invalid = lut.die_figures(table, d["curve"], d["trim_p"], d["trim_m"], temps)
        assert invalid == 0 and longest < 10.0 and got < 40.0
        assert (d["trim_p"], d["trim_m"]) in words
    # every calibration reading of a served die lands on a valid entry that ends with the estimate
    for sc in (lut.SERVED[0], 1.0, lut.SERVED[1]):
        t, f_p, s, k = lut.points_of(lut.Curve(cv.t, np.exp(cv.lnf), sc), lut.CAL_TRIM_P, lut.CAL_TRIM_M, temps)
        for kk in k:
            e = table.get(lut.CAL_TRIM_P, lut.CAL_TRIM_M, *lut.index(int(kk)))
            assert e.valid and e.source == "calibration" and e.stop == 1
    # trim words that no group has give no entry
    assert not any(k[:2] == (0, 0) for k in table.entries)
    text = lut.svh(table, rule, ["test"])
    assert "function automatic logic [JTS_LUT_W-1:0] jts_fdc_lut(" in text
    assert "input logic [1:0] tp, input logic [3:0] tm, input logic [3:0] p, input logic b" in text
    # an entry whose K lies beyond the reference counter would not fit the index: refused
    table.entries[(lut.CAL_TRIM_P, lut.CAL_TRIM_M, lut.P_MAX + 1, 0)] = lut.Entry(True, False, 1, "calibration")
    with pytest.raises(MeasurementError):
        lut.svh(table, rule, ["test"])


def test_model_corner_names():
    assert oscmodel.corner_index("tt") == 1
    with pytest.raises(MeasurementError):
        oscmodel.corner_index("nokit_corner")


def test_model_runs_at_its_own_frequency(tmp_path):
    (f_eq, f_run), = oscmodel.model_freqs(str(tmp_path), [(1, 27.0, 1.8)], periods=8)
    assert 100e3 < f_eq < 160e3 and abs(f_run / f_eq - 1) < 1e-6
    with pytest.raises(MeasurementError):
        oscmodel.model_freqs(str(tmp_path), [], periods=0)


def test_model_runs_from_a_relative_work_folder(tmp_path, monkeypatch):
    # make lut passes a folder relative to the project; the model's tools run inside it, so the
    # runner must not hand them paths relative to the caller (it once failed: no .vvp written)
    monkeypatch.chdir(tmp_path)
    got = oscmodel.model_freqs("build/lut/model", [(1, 10.0, 1.8), (1, 60.0, 1.8)], periods=4)
    assert len(got) == 2
    (f10, r10), (f60, r60) = got
    assert 0 < f10 < f60
    assert abs(r10 / f10 - 1) < 1e-6 and abs(r60 / f60 - 1) < 1e-6
    assert (tmp_path / "build" / "lut" / "model" / "jts_osc_model_tb.vvp").is_file()
