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
    assert lut.index(1, 0) is None                  # K < 2: ERR
    assert lut.index(2, 0) == (1 - 3, 0, 0)          # p = 1, b = 0
    assert lut.index(3, 0) == (1 - 3, 0, 1)
    assert lut.index(0b1011, 5) == (3 - 3 - 2, 1, 0)  # p = 3, b = K[2] = 0, m3 = 2, h = 1


def test_bins_place_f_p_whatever_m3():
    # the same prescaled frequency lands in the same (g, h, b) for every octave of M
    f_p = 0.8 * lut.F_REF
    got = {lut.index(int(lut.m_len(m) * lut.F_REF / f_p), m)[::2] for m in (8, 10, 12, 14)}
    assert len(got) == 1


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


def test_trim_rule_picks_class_by_slope_and_m_by_k_min():
    rule = lut.TrimRule(["steep", "shallow"], [0, 2], [0.045, 0.030], [0.14, 0.14], [8, 8], [None, None])
    c, tp, tm = rule.pick(18e3, 18e3 * math.exp(0.044 * 50))
    assert (c, tp) == (0, 0)
    f70 = 18e3 * math.exp(0.044 * 50) * math.exp(0.14 * 0.044 * 50)
    assert lut.m_len(tm) * lut.F_REF / f70 >= 8
    smaller = [m for m in range(16) if lut.m_len(m) < lut.m_len(tm)]
    assert all(lut.m_len(m) * lut.F_REF / f70 < 8 for m in smaller)
    with pytest.raises(MeasurementError):
        rule.pick(20e3, 10e3)                       # swapped readings


def test_generator_serves_its_design_dies_and_calibration():
    cv = curve()
    table, rule, dies = lut.generate([cv], ["one"], [8], grid_c=0.5)
    temps = np.arange(0.0, 70.01, 0.5)
    for d in dies:
        worst, longest, invalid = lut.die_figures(table, d["curve"], d["trim_p"], d["trim_m"], temps)
        assert invalid == 0 and longest < 10.0 and worst < 40.0
    # every calibration reading lands on a valid entry that ends with the estimate
    for t, f_p, s, k in lut.points_of(cv, lut.CAL_TRIM_P, lut.CAL_TRIM_M, temps):
        for i in range(len(t)):
            e = table.get(lut.CAL_TRIM_P, *lut.index(int(k[i]), lut.CAL_TRIM_M))
            assert e.valid and e.source == "calibration" and e.stop == 1
    text = lut.svh(table, rule, ["test"])
    assert "function automatic logic [JTS_LUT_W-1:0] jts_fdc_lut(" in text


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
