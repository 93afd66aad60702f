"""The noise estimate's bench (benches/noise.py) without ngspice: its integrals against known
results (white and flicker noise), the netlist edit that reaches cell 3's inputs, and the readers
of its runs on files written as ngspice writes them, whole, garbled and missing."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from jts.errors import MeasurementError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise  # noqa: E402

F = np.geomspace(noise.F_START, 30e6, 86)  # the bench's grid: 10 points a decade


# --- the integrals


def test_allan_of_white_noise():
    h0, tau = 4e-11, 2e-3  # S_y = h0: sigma_y^2 = h0 / (2 tau)
    got = noise.allan_dev(F, np.full_like(F, h0), tau)
    assert got == pytest.approx(math.sqrt(h0 / (2 * tau)), rel=5e-3)


def test_allan_of_flicker_noise_does_not_depend_on_tau():
    h = 1e-8  # S_y = h / f: sigma_y^2 = 2 ln 2 h at every tau
    for tau in (0.5e-3, 2e-3, 8e-3):
        assert noise.allan_dev(F, h / F, tau) == pytest.approx(math.sqrt(2 * math.log(2) * h), rel=1e-2)


def test_period_jitter_of_white_noise():
    # sigma_T / T = sqrt(h0 / (2 T)), less the band below 1/t_conv
    h0, period, t_conv = 4e-11, 1 / 128e3, 2e-3
    got = noise.period_jitter_rel(F, np.full_like(F, h0), period, t_conv)
    assert got == pytest.approx(math.sqrt(h0 / (2 * period)), rel=1e-2)


def test_period_jitter_counts_flicker_from_one_over_the_conversion():
    h, period = 1e-8, 1 / 128e3  # Int h/f over 1/t_conv .. ~1/T: h ln(t_conv / T), to within the sinc's edge
    short, long = (noise.period_jitter_rel(F, h / F, period, t) for t in (1e-3, 10e-3))
    assert long ** 2 - short ** 2 == pytest.approx(h * math.log(10), rel=1e-2)


def test_band_rms_of_white_noise():
    assert noise.band_rms(F, np.full_like(F, 1e-12), 10.0, 1e4 + 10.0) == pytest.approx(1e-4, rel=1e-3)


# --- the netlist edit

FLAT = """* jts_core, extracted by Magic
.subckt jts_core VDDSW VSS HOLD VREG OUTP OUTN
X3 xring_x3_b xring_p2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X19 VREG xring_p2 xring_x3_ap VREG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
X21 xring_n2 xring_n1 xring_x2_b VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
.ends
"""

HIER = """.subckt jts_ring VREG VSS HOLD OUTP OUTN
x2 VREG VSS p1 n1 p2 n2 jts_sccf_cell
x3 VREG VSS p2 n2 OUTP OUTN jts_sccf_cell
.ends jts_ring
.subckt jts_core VDDSW VSS HOLD VREG OUTP OUTN
xhdr VDDSW VREG VSS jts_header
xring VREG VSS HOLD OUTP OUTN jts_ring
.ends jts_core
"""


def test_exposed_core_flat():
    out = noise.exposed_core(FLAT).splitlines()
    assert out[1] == ".subckt jts_core VDDSW VSS HOLD VREG OUTP OUTN xring_p2 xring_n2"
    assert out[2:] == FLAT.splitlines()[2:]


def test_exposed_core_hierarchical():
    out = noise.exposed_core(HIER).splitlines()
    assert out[0] == ".subckt jts_ring VREG VSS HOLD OUTP OUTN p2 n2"
    assert out[4] == ".subckt jts_core VDDSW VSS HOLD VREG OUTP OUTN jts_p2 jts_n2"
    assert out[6] == "xring VREG VSS HOLD OUTP OUTN jts_p2 jts_n2 jts_ring"


@pytest.mark.parametrize("text, says", [
    (FLAT.replace("xring_n2", "xring_nx"), "can't be reached"),
    (HIER.replace(" p2", " q2"), "no nets p2 and n2"),
    (".subckt other A B\n.ends\n", "no subcircuit jts_core"),
    (FLAT.replace(".ends\n", ""), "has no .ends"),
    (FLAT.replace("OUTP OUTN\n", "OUTP\n+ OUTN\n", 1), "continues on the next line"),
])
def test_exposed_core_refuses(text, says):
    with pytest.raises(MeasurementError, match=says):
        noise.exposed_core(text)


# --- the readers


def write_noise(path, f, columns, scale_twice=True):
    """A noise spectrum plot as `wrdata FILE all` writes it (the scale, then every vector)."""
    names = ["frequency"] + (["frequency"] if scale_twice else []) + list(columns)
    with open(path, "w") as fh:
        fh.write(" " + " ".join(f"{n:<24}" for n in names) + "\n")
        for k, x in enumerate(f):
            vals = [x] + ([x] if scale_twice else []) + [c[k] for c in columns.values()]
            fh.write(" " + " ".join(f"{v:.16e}" for v in vals) + "\n")
    return str(path)


def spectrum(f, own="xh", other="xc"):
    """Two devices of `own` (flicker and white) and a small one of `other`, densities in A/rtHz."""
    a_fl, a_w = np.sqrt(1e-24 / f), np.full_like(f, 6e-14)
    a = np.sqrt(a_fl ** 2 + a_w ** 2)
    b = np.full_like(f, 3e-14)
    c = np.full_like(f, 1e-16)
    dev_a = f"onoise.m.{own}.x10.msky130_fd_pr__nfet_05v0_nvt"
    dev_b = f"onoise.m.{own}.x47.msky130_fd_pr__nfet_03v3_nvt"
    dev_c = f"onoise.m.{other}.x19.msky130_fd_pr__pfet_01v8_lvt"
    cols = {"inoise_spectrum": np.ones_like(f), "onoise_spectrum": np.sqrt(a ** 2 + b ** 2 + c ** 2),
            dev_a: a, dev_a + ".1overf": a_fl, dev_a + ".id": a_w, dev_b: b, dev_b + ".id": b,
            dev_c: c, dev_c + ".id": c}
    return cols


def test_density_splits_flicker_and_white(tmp_path):
    f = np.geomspace(0.1, 1e6, 71)
    d = noise.Density(write_noise(tmp_path / "h.dat", f, spectrum(f)), "m.xh.")
    assert d.at(1.0, "flicker") == pytest.approx(1e-24, rel=1e-9)
    assert d.at(1e5, "white") == pytest.approx(6e-14 ** 2 + 3e-14 ** 2 + 1e-16 ** 2, rel=1e-9)
    corner = 1e-24 / (6e-14 ** 2 + 3e-14 ** 2 + 1e-16 ** 2)
    assert d.corner_hz() == pytest.approx(corner, rel=2e-2)
    assert d.top(1e5).startswith("m.xh.x10")


def test_density_of_another_copy_is_refused(tmp_path):
    f = np.geomspace(0.1, 1e6, 71)
    path = write_noise(tmp_path / "c.dat", f, spectrum(f))
    with pytest.raises(MeasurementError, match="read another output"):
        noise.Density(path, "m.xc.")


def test_density_with_a_missing_or_negative_share_is_refused(tmp_path):
    f = np.geomspace(0.1, 1e6, 71)
    cols = spectrum(f)
    cols["onoise_spectrum"] = cols["onoise_spectrum"] * 1.01  # a share the devices don't account for
    with pytest.raises(MeasurementError, match="add up to"):
        noise.Density(write_noise(tmp_path / "m.dat", f, cols), "m.xh.")
    cols = spectrum(f)
    cols["onoise.m.xc.x19.msky130_fd_pr__pfet_01v8_lvt.id"][3] = float("nan")  # sqrt of a negative density
    with pytest.raises(MeasurementError, match="not a finite number"):
        noise.Density(write_noise(tmp_path / "n.dat", f, cols), "m.xh.")


def test_read_noise_garbled(tmp_path):
    f = np.geomspace(0.1, 1e6, 11)
    with pytest.raises(MeasurementError, match="no such file"):
        noise.read_noise(str(tmp_path / "none.dat"))
    with pytest.raises(MeasurementError, match="frequency twice"):
        noise.read_noise(write_noise(tmp_path / "a.dat", f, spectrum(f), scale_twice=False))
    path = write_noise(tmp_path / "b.dat", f, spectrum(f))
    lines = open(path).read().splitlines()
    open(path, "w").write("\n".join(lines[:4] + [lines[4].replace("e-", "x-", 1)] + lines[5:]) + "\n")
    with pytest.raises(MeasurementError, match="not a number|two different frequencies"):
        noise.read_noise(path)
    open(path, "w").write("\n".join(lines[:4] + [" ".join(lines[4].split()[:-1])] + lines[5:]) + "\n")
    with pytest.raises(MeasurementError, match="values"):
        noise.read_noise(path)
    open(path, "w").write(lines[0] + "\n")
    with pytest.raises(MeasurementError, match="rows"):
        noise.read_noise(path)


def test_sweep_point(tmp_path):
    path = tmp_path / "dc.dat"
    v = 0.48778
    path.write_text(" v-sweep i(vh_i)\n" + "".join(
        f" {x:.6f} {-(10e-9 - 50e-9 * (x - v)):.12e}\n" for x in (v - noise.DV, v, v + noise.DV)))
    i, di = noise.sweep_point(str(path), "i(vh_i)", v)
    assert i == pytest.approx(10e-9, rel=1e-4)
    assert di == pytest.approx(-50e-9, rel=1e-3)
    with pytest.raises(MeasurementError, match="expected the sweep"):
        noise.sweep_point(str(path), "i(vh_i)", v + 0.01)
