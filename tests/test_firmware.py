"""Firmware's reading (jts/firmware.py): known frequencies, swapped calibration readings, garbled
input, and the generated batch curves of rtl/jts_fdc_trim.json."""
import json
import math

import numpy as np
import pytest

from jts import firmware
from jts.errors import InputError, MeasurementError

# A die whose ln f is linear in T, read with a linear G (c3 = c2 = 0): the formula gives T exactly.
LINEAR = {"line": [0.0, 0.0, 20.0, -200.0]}


def test_known_frequency_reads_its_temperature():
    # P = 2, N_OSC 200, N_REF 100: f = 4 x 32768 Hz, the geometric mean of f10 and f60, so 35 C
    f10, f60 = 65536.0, 262144.0
    assert firmware.reading_c(200, 100, 2, f10, f60, "line", LINEAR) == pytest.approx(35.0, abs=1e-12)
    # the calibration points read back as 10 and 60 C
    assert firmware.reading_c(250, 125, 1, f10, f60, "line", LINEAR) == pytest.approx(10.0, abs=1e-12)
    assert firmware.reading_c(1000, 125, 1, f10, f60, "line", LINEAR) == pytest.approx(60.0, abs=1e-12)


def test_cubic_curve_through_its_calibration_points_reads_g():
    # G with G(ln f10) = 10 and G(ln f60) = 60 maps any f onto G(ln f) itself
    x10, x60 = math.log(40e3), math.log(400e3)
    u = np.poly1d([1.0, -x10]) * (1 / (x60 - x10))          # 0 at x10, 1 at x60
    g = 10 + 50 * u + 3.0 * u * (u - 1) * (u - 0.4)          # a cubic that keeps rising
    curves = {"c": [float(c) for c in g.coeffs]}
    n_osc, n_ref = 300, 97                                  # f = 8 x 300 / 97 x 32768 Hz
    f = 8 * n_osc / n_ref * 32768.0
    got = firmware.reading_c(n_osc, n_ref, 8, 40e3, 400e3, "c", curves)
    assert got == pytest.approx(g(math.log(f)), abs=1e-9)


def test_swapped_or_equal_calibration_readings_raise():
    with pytest.raises(MeasurementError, match="f10 must lie below f60"):
        firmware.reading_c(200, 100, 2, 262144.0, 65536.0, "line", LINEAR)
    with pytest.raises(MeasurementError, match="f10 must lie below f60"):
        firmware.reading_c(200, 100, 2, 65536.0, 65536.0, "line", LINEAR)


@pytest.mark.parametrize("n_osc, n_ref, p", [
    (0, 100, 1), (-3, 100, 1), (200, 0, 1), (200, -1, 1), (70000, 100, 1),
    ("200", 100, 1), (None, 100, 1), (200.5, 100, 1), (True, 100, 1),
    (200, 100, 3), (200, 100, 0), (200, 100, "2"), (200, 100, None),
])
def test_garbled_counts_or_prescaler_raise(n_osc, n_ref, p):
    with pytest.raises(MeasurementError):
        firmware.reading_c(n_osc, n_ref, p, 65536.0, 262144.0, "line", LINEAR)


@pytest.mark.parametrize("f10, f60", [(0.0, 1e5), (-1.0, 1e5), (float("nan"), 1e5),
                                      (1e4, float("inf")), ("65536", 262144.0), (None, 262144.0)])
def test_garbled_calibration_readings_raise(f10, f60):
    with pytest.raises(MeasurementError):
        firmware.reading_c(200, 100, 2, f10, f60, "line", LINEAR)


def test_unknown_class_or_garbled_curve_raise():
    with pytest.raises(MeasurementError, match="class 'nokit' has no batch curve"):
        firmware.reading_c(200, 100, 2, 65536.0, 262144.0, "nokit", LINEAR)
    with pytest.raises(MeasurementError):
        firmware.reading_c(200, 100, 2, 65536.0, 262144.0, "short", {"short": [1.0, 2.0]})
    with pytest.raises(MeasurementError):
        firmware.reading_c(200, 100, 2, 65536.0, 262144.0, "nan", {"nan": [0, 0, float("nan"), 0]})


def test_curve_not_monotonic_between_the_points_raises():
    # G(x) = (x - c)^2 turns at c, between ln f10 and ln f60
    c = 0.5 * (math.log(65536.0) + math.log(262144.0))
    bent = {"bent": [0.0, 1.0, -2 * c, c * c]}
    with pytest.raises(MeasurementError, match="not monotonic"):
        firmware.reading_c(200, 100, 2, 65536.0, 262144.0, "bent", bent)
    # a G that rises between f10 and f60 but turns before a reading below f10
    turn = math.log(65536.0) - 0.3
    low = {"low": [0.0, 1.0, -2 * turn, turn * turn]}
    assert firmware.reading_c(250, 125, 1, 65536.0, 262144.0, "low", low) == pytest.approx(10.0)
    with pytest.raises(MeasurementError, match="not monotonic"):
        firmware.reading_c(100, 125, 1, 65536.0, 262144.0, "low", low)   # f far below f10


def test_loader_reads_the_generated_file():
    curves = firmware.load_batch_curves()
    assert sorted(curves) == ["ff_hot", "ss_cold", "tt"]
    assert all(len(c) == 4 for c in curves.values())


def test_loader_rejects_garbled_files(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text("{ not json")
    with pytest.raises(InputError, match="bad.json"):
        firmware.load_batch_curves(str(bad))
    bad.write_text(json.dumps({"classes": ["tt"]}))
    with pytest.raises(InputError, match="no batch_curve"):
        firmware.load_batch_curves(str(bad))
    bad.write_text(json.dumps({"batch_curve": {"tt": [1, 2, "x", 4]}}))
    with pytest.raises(InputError, match="not four finite numbers"):
        firmware.load_batch_curves(str(bad))
    with pytest.raises(InputError):
        firmware.load_batch_curves(str(tmp_path / "missing.json"))
