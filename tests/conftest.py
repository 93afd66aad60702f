"""Shared helpers of the measurement package's tests: synthetic waveforms
written as ngspice writes them (set wr_singlescale, set wr_vecnames, wrdata)."""

import numpy as np
import pytest


def write_wrdata(path, time, columns):
    """Write columns {name: array} beside `time` in ngspice's wrdata layout."""
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [np.asarray(c, dtype=float) for c in columns.values()])
    with open(path, "w") as f:
        f.write(" " + "".join(f"{n:<16}" for n in names) + "\n")
        for row in rows:
            f.write(" " + "".join(f"{x:.8e}  " for x in row) + "\n")
    return str(path)


def trapezoid(edges, high_s, vdd, ramp_s, t_start, t_stop):
    """A piecewise-linear square wave: rising ramps centred on `edges`, each
    high for `high_s[k]`; vertices only, so vdd/2 crossings are exactly the
    edges."""
    t, v = [t_start], [0.0]
    for e, h in zip(edges, high_s):
        t += [e - ramp_s / 2, e + ramp_s / 2, e + h - ramp_s / 2, e + h + ramp_s / 2]
        v += [0.0, vdd, vdd, 0.0]
    t.append(t_stop)
    v.append(0.0)
    return np.array(t), np.array(v)


@pytest.fixture
def wrdata(tmp_path):
    """wrdata(name, time, {column: values}) -> path of the file written."""
    def make(name, time, columns):
        return write_wrdata(tmp_path / name, time, columns)
    return make
