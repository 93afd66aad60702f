"""noise: the oscillator's noise, an ESTIMATE from ngspice .noise (reported, not bound).

    python3 benches/noise.py      (a command bench: signoff runs it once a corner)

The specification, section "Proof and reporting" ("Noise is an estimate from .noise and says so")
and section Figures, paragraph "Noise": the header's output noise and the cell's current noise
turned into period jitter. Every noise figure that this bench prints is an estimate and its name
starts with est_; the rest (freq_hz, sens_pct_per_c, ...) are the simulated operating point that
the estimate starts from. View: the extracted core (jts_core as $SIGNOFF_NETLIST gives it: the
header and the ring from the layout, capacitance only) with the switch from its schematic.

Two ngspice sessions at the corner (its process, supply and temperature):

1. The running ring (benches/oscbench.py's held runs: the macro's analog top in its bench drive,
   f measured on OSC after settling): f at T, T - 2.5 and T + 2.5 C, so S = d ln f/dT as the
   freq bench takes it, and at T the mean of VREG and of the header's current over whole periods.

2. Two copies of the core in one deck, biased from session 1, and two .noise runs (SPARSE, the
   default solver; KLU breaks .noise):
   - The header. Its ring held (HOLD low) and VREG held by an ideal source at the running ring's
     mean VREG: the header then carries the running ring's mean current (the bench fails if the two
     differ by more than CURRENT_TOLERANCE), and .noise gives the current noise of its string as
     the short-circuit current at VDDSW (a 0 V source between the switch and the core). Why not
     the ring's real load: the ring has no DC operating point while it runs, and the extracted core
     is one flat cell, so the ring can't be swapped for a load; the held ring draws its hold
     current from VREG, but VREG is an AC ground here and the current is read at VDDSW, which
     carries the header's string alone. VDDSW's noise current equals the one into VREG within 2 %
     up to ten times f and exceeds it above, where the cascode nodes' capacitances take part of it
     (a one-off .noise run of the header's schematic alone at ss_cold, VREG held, read at both
     ends): an upper bound there. The header's output conductance g_h = -dI/dVREG comes from a DC
     sweep of the held VREG by +-DV.
   - The cell. Cell 3 mid-way through OUTP's rise, the ring's transition as the SCCF cell makes it:
     its inputs already switched (INP = p2 at VSS, INN = n2 at VREG), OUTN already low (its
     discharge is a hundred times faster), OUTP held at VREG/2, where the next cell switches,
     through a 0 V source whose current is the node's charging current (m7p under m3p). p2 and n2 are nets
     inside the core: the deck's copy of the netlist makes them ports of jts_core. Cells 1 and 2
     settle around the held nodes (cell 2 against them); their currents go to ideal sources and
     don't reach OUTP. The charging current's slope d ln I_c/dVREG comes from the same +-DV sweep.
   Every device's contribution must be a finite number and their squares must add up to the
   total (the kit gives some devices a negative thermal noise, which would read low or NaN); the
   flicker part of each density is the sum of the generators named 1overf, the rest is white.

From densities to figures (one-sided densities S(f); y = the oscillator's fractional frequency):
- Header. The ring is a charge-to-frequency converter, f = I/Q, with Q (about 83 fC at tt, bench
  freq, extracted core) fixed: y = i/I, an upper bound, since the rail's rise with the current
  raises Q (in proportion to VREG, to which the nodes swing) and takes (I/g_r)/VREG of y back,
  0.1 to 0.3 over the corners, not counted. The header's noise current i_n divides between the
  ring's conductance g_r and the header's own g_h: i = i_n g_r / (g_r + g_h), with
  g_r = I d ln I_c/dVREG (the ring's mean current scales with its charging current).
  S_y,h = S_h (g_r/(g_r+g_h))^2 / I^2.
- Cell. 2N = 6 charging devices each conduct for one transition, T/6, a period. If the rail were
  stiff, each transition would last q/I_c and a device's noise would move its own edge: for white
  noise the six gated windows add up to S_y,c = S_c,white / I_c^2, for flicker (slow against a
  period) to S_c,flicker / (6 I_c^2). This is an upper bound: VREG is fed by the header's current
  and takes up a cell's slow excess, so over many periods f = I/Q whatever the cells do.
- Period jitter: the rms deviation of one period from the mean over a conversion,
  sigma_T^2 = T^2 Int S_y(f) sinc^2(pi f T) df over 1/t_conv < f < F_STOP_PERIODS / T: flicker
  is counted from 1/(conversion time) upward, slower drift being common to the whole conversion.
  The white tail above the grid is under 0.4 % of the variance.
- Conversion and resolution floor: a conversion counts N_fast = 1/(0.1 C x S) cycles of the faster
  counter (the specification, Figures, res_spread_pct); with no prescaler (P = 1) its window lasts
  t_conv = N_fast / max(f, f_ref), f_ref = 32.768 kHz (a die run at P > 1 counts OSC/P and takes
  P times longer, which only lowers the white part). The temperature noise of one conversion is
  the two-sample (Allan) deviation of y at tau = t_conv over S: the rms of the difference of two
  back-to-back conversions over sqrt(2), sigma_y^2 = Int S_y(f) 2 sin^4(pi f tau) / (pi f tau)^2 df
  from F_START up. Its kernel passes the band from about 1/tau to the window's roll-off and rejects
  drift below 1/tau as (pi f tau)^2, so flicker counts from about 1/(conversion time) upward and
  stays finite (2 ln 2 h for S_y = h/f). A hard lower limit at 1/tau, as for the period jitter,
  would drop nine tenths of the white noise that a window of length tau sees, so the conversion
  takes the Allan kernel. White noise gives S_y / (2 tau).
- VREG: the header's noise current over the rail's conductance, S_V = S_h / (g_r + g_h)^2, rms
  over 1/t_conv to f. The rail's capacitance is left out here and in the header's share above:
  both are upper bounds above the rail's pole. (The held ring is no stand-in for the running
  ring's capacitance: its hold conflict gives VREG an inductive admittance.)
The reference clock is taken as noiseless and the counters' quantisation is not part of these
figures.

Prints `name = number` lines. Any ngspice failure, unread vector, non-finite or inconsistent noise
contribution, or missing figure ends the bench with a message on stderr and exit code 1.
"""

import math
import os
import sys

import numpy as np

import oscbench
from oscbench import Session, env_float, held
from jts.cli import emit, signoff_env
from jts.errors import MeasurementError
from jts.io import read_table
from jts.temp_equiv import sensitivity
from ngrun import run_ngspice

REF_HZ = oscbench.REF_HZ   # the converter's reference, 32.768 kHz
TARGET_C = 0.1             # the specification's resolution target
PRESCALE = 1               # the conversion's window at P = 1 (see the module)
RING_CELLS = 3             # spice/jts_ring.spice: three SCCF cells, 2N = 6 charging devices
DV = 5e-3                  # V: the +-sweep of VREG for the conductances
CURRENT_TOLERANCE = 0.05   # the held header's current against the running ring's mean
F_START = 0.1              # Hz: the .noise grid's start (the Allan kernel below it: < 1e-4 of h)
F_STOP_PERIODS = 30        # the grid's end, this many times f
PER_DECADE = 10            # .noise points a decade (densities interpolated in log f)
DENSE_PER_DECADE = 2000    # the integration grid (kernels resolved to 30 f)
ALLAN_AVERAGED = 50.0      # above f tau = 50 the Allan kernel's sin^4 is taken at its mean, 3/8
SUM_TOLERANCE = 1e-6       # relative: the devices' squares against the total
SPOTS_HZ = (10.0, 1e3)     # spot densities printed
Q_E = 1.602176634e-19


# ------------------------------------------------------------------------------------------------
# The deck


def _subckt_span(lines, name):
    """(first, last) line index of subcircuit `name` (its .subckt and .ends lines)."""
    for a, line in enumerate(lines):
        w = line.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1].lower() == name:
            if a + 1 < len(lines) and lines[a + 1].lstrip().startswith("+"):
                raise MeasurementError(f"the netlist's .subckt {name} line continues on the next "
                                       "line: its ports can't be extended")
            for b in range(a + 1, len(lines)):
                if lines[b].strip().lower().startswith(".ends"):
                    return a, b
            raise MeasurementError(f"the netlist's subcircuit {name} has no .ends")
    raise MeasurementError(f"the netlist has no subcircuit {name}")


def exposed_core(netlist_text):
    """The netlist with cell 3's inputs (the ring's nets p2 and n2) added as the last two ports of
    jts_core. The extracted core is flat and keeps them as nets xring_p2 and xring_n2; the
    schematic's core holds them inside its instance xring of jts_ring."""
    lines = netlist_text.splitlines()
    a, b = _subckt_span(lines, "jts_core")
    body = lines[a + 1:b]
    words = {w.lower() for line in body for w in line.split()}
    if {"xring_p2", "xring_n2"} <= words:
        lines[a] += " xring_p2 xring_n2"
        return "\n".join(lines) + "\n"
    ring = [i for i, line in enumerate(body)
            if line.split() and line.split()[0].lower() == "xring" and line.split()[-1].lower() == "jts_ring"]
    if len(ring) != 1:
        raise MeasurementError("jts_core has neither the nets xring_p2 and xring_n2 nor one instance "
                               "xring of jts_ring: cell 3's inputs can't be reached")
    ra, rb = _subckt_span(lines, "jts_ring")
    ring_words = {w.lower() for line in lines[ra + 1:rb] for w in line.split()}
    if not {"p2", "n2"} <= ring_words:
        raise MeasurementError("jts_ring has no nets p2 and n2: cell 3's inputs can't be reached")
    w = lines[a + 1 + ring[0]].split()
    lines[a + 1 + ring[0]] = " ".join(w[:-1] + ["jts_p2", "jts_n2", w[-1]])
    lines[a] += " jts_p2 jts_n2"
    lines[ra] += " p2 n2"
    return "\n".join(lines) + "\n"


def noise_deck(header, cells, vdd, vreg, f_osc):
    """The deck of session 2 (see the module): the held header (h_*) and cell 3 mid-transition
    (c_*), each its own core and switch on one supply."""
    sweep = f"{vreg - DV:.6f} {vreg + DV:.6f} {DV:.6f}"
    grid = f"dec {PER_DECADE} {F_START:g} {F_STOP_PERIODS * f_osc:.6g} 1"
    return "\n".join([
        "* noise: the header's and the cell's current noise (benches/noise.py wrote this deck)",
        f'.include "{header}"',
        f'.include "{cells}"',
        f".param jts_vreg={vreg:.6f}",
        "* the supply (ideal)",
        f"vjts_vdd jts_vdd 0 dc {vdd:g}",
        f"vjts_en jts_en 0 {vdd:g}",
        "* the header: ring held (HOLD low), VREG held at the running ring's mean; its string's current",
        "* read at VDDSW through vh_i, and as the voltage of h_out (1 V/A)",
        "xh_sw jts_vdd jts_en h_sw 0 jts_pswitch",
        "vh_i h_sw h_vddsw 0",
        "xh h_vddsw 0 0 h_vreg h_outp h_outn h_p2 h_n2 jts_core",
        "* vh_reg: also the .noise runs' input source (their output densities are what is read)",
        "vh_reg h_vreg 0 dc {jts_vreg} ac 1",
        "hh_out h_out 0 vh_i 1",
        "* the cell: HOLD high, cell 3 mid-way through OUTP's rise: p2 low, n2 at VREG, OUTN low, OUTP at",
        "* VREG/2 through vc_i (the node's charging current; h_out's twin c_out)",
        "xc_sw jts_vdd jts_en c_sw 0 jts_pswitch",
        "xc c_sw 0 jts_vdd c_vreg c_outp c_outn c_p2 c_n2 jts_core",
        "vc_reg c_vreg 0 {jts_vreg}",
        "ec_mid c_mid 0 c_vreg 0 0.5",
        "vc_i c_mid c_outp 0",
        "vc_outn c_outn 0 0",
        "vc_p2 c_p2 0 0",
        "ec_n2 c_n2 0 c_vreg 0 1",
        "hc_out c_out 0 vc_i 1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=16",
        f"dc vh_reg {sweep}",
        "wrdata noise_header_dc.dat i(vh_i)",
        f"dc vc_reg {sweep}",
        "wrdata noise_cell_dc.dat i(vc_i)",
        f"noise v(h_out) vh_reg {grid}",
        "setplot previous",
        "wrdata noise_header_psd.dat all",
        f"noise v(c_out) vh_reg {grid}",
        "setplot previous",
        "wrdata noise_cell_psd.dat all",
        ".endc",
        ".end",
        "",
    ])


# ------------------------------------------------------------------------------------------------
# Reading the runs


def sweep_point(path, column, vreg):
    """The current at VREG and its slope d I/d VREG from a three-point sweep (VREG -+ DV)."""
    tab = read_table(path, [column], min_rows=3)
    v, i = tab[tab.names[0]], tab[column]
    if len(v) != 3 or not np.allclose(v, [vreg - DV, vreg, vreg + DV], atol=DV / 100):
        raise MeasurementError(f"{path}: expected the sweep {vreg - DV:.4f}, {vreg:.4f}, "
                               f"{vreg + DV:.4f} V, read {', '.join(f'{x:.4f}' for x in v)}")
    return float(abs(i[1])), float((abs(i[2]) - abs(i[0])) / (2 * DV))


def read_noise(path):
    """An ngspice wrdata file of a .noise run's spectrum plot (`wrdata FILE all` with
    wr_singlescale, wr_vecnames): {name: column}. Its scale, frequency, stands twice at the head
    (as the scale and as one of `all`'s vectors); every other name once, every value finite."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    lines = [s for s in open(path, errors="replace").read().splitlines() if s.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: {max(len(lines) - 1, 0)} rows, at least 2 needed")
    names = [n.lower() for n in lines[0].split()]
    if names[:2] != ["frequency", "frequency"]:
        raise MeasurementError(f"{path}: the header starts {' '.join(names[:2])!r}, not the scale "
                               "frequency twice (wrdata all of a noise spectrum plot)")
    names = names[1:]
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: a vector name repeats")
    rows = []
    for k, line in enumerate(lines[1:], start=2):
        w = line.split()
        if len(w) != len(names) + 1 or w[0] != w[1]:
            raise MeasurementError(f"{path}:{k}: {len(w)} values (the header names "
                                   f"{len(names) + 1}) or two different frequencies")
        try:
            rows.append([float(x) for x in w[1:]])
        except ValueError:
            raise MeasurementError(f"{path}:{k}: a value that is not a number") from None
    data = np.array(rows)
    bad = ~np.isfinite(data)
    if bad.any():
        r, c = np.argwhere(bad)[0]
        raise MeasurementError(f"{path}:{r + 2}: {data[r, c]} in {names[c]}: not a finite number "
                               "(the kit's negative thermal noise of some devices reads NaN)")
    return {n: data[:, i] for i, n in enumerate(names)}


class Density:
    """One .noise run's output density (here a current, A^2/Hz through a 1 V/A source), split
    into flicker and white, with each device's share. `own`: the prefix of the devices that must
    give the largest share (the copy of the core that the run is about)."""

    def __init__(self, path, own):
        tab = read_noise(path)
        for n in ("frequency", "onoise_spectrum"):
            if n not in tab:
                raise MeasurementError(f"{path}: no vector {n}")
        self.path = path
        self.f = tab["frequency"]
        if (np.diff(self.f) <= 0).any():
            raise MeasurementError(f"{path}: the frequencies do not increase")
        self.total = tab["onoise_spectrum"] ** 2
        names = [n for n in tab if n.startswith("onoise.")]
        if not names:
            raise MeasurementError(f"{path}: no device contributions (pts_per_summary missing)")
        known = set(names)
        devices = [n for n in names if n.rsplit(".", 1)[0] not in known]
        generators = [n for n in names if n.rsplit(".", 1)[0] in known]
        for n in names:
            if (tab[n] < 0).any():
                raise MeasurementError(f"{path}: {n} is negative")
        self.devices = {n[len("onoise."):]: tab[n] ** 2 for n in devices}
        summed = sum(self.devices.values())
        err = np.abs(summed - self.total) / self.total
        if not (err <= SUM_TOLERANCE).all():
            k = int(np.argmax(err))
            raise MeasurementError(
                f"{path}: the devices' densities add up to {summed[k]:.4g} against the total "
                f"{self.total[k]:.4g} at {self.f[k]:.4g} Hz: a contribution is negative (the kit's "
                "thermal noise of some devices) or missing")
        flick = [n for n in generators if n.endswith(".1overf")]
        self.flicker = sum((tab[n] ** 2 for n in flick), np.zeros_like(self.total))
        self.white = np.clip(self.total - self.flicker, 0.0, None)
        k = len(self.f) // 2
        first = max(self.devices, key=lambda n: self.devices[n][k])
        if not first.startswith(own):
            raise MeasurementError(f"{path}: its largest share at {self.f[k]:.4g} Hz is {first}'s, "
                                   f"not a device of {own}: the run read another output")

    def at(self, f_hz, part="total"):
        """A density at f_hz, interpolated in log f."""
        if not self.f[0] <= f_hz <= self.f[-1]:
            raise MeasurementError(f"{self.path}: {f_hz:g} Hz lies outside the run's "
                                   f"{self.f[0]:g} to {self.f[-1]:g} Hz")
        return float(np.interp(math.log(f_hz), np.log(self.f), getattr(self, part)))

    def corner_hz(self):
        """Where flicker and white are equal (the flicker corner), interpolated in log f."""
        d = np.log(self.flicker + 1e-300) - np.log(self.white + 1e-300)
        k = np.flatnonzero((d[:-1] > 0) & (d[1:] <= 0))
        if not len(k):
            raise MeasurementError(f"{self.path}: flicker and white noise do not cross between "
                                   f"{self.f[0]:g} and {self.f[-1]:g} Hz")
        k = int(k[0])
        x = np.log(self.f[k]) + d[k] / (d[k] - d[k + 1]) * (np.log(self.f[k + 1]) - np.log(self.f[k]))
        return float(math.exp(x))

    def top(self, f_hz, n=3):
        """The n largest device shares at f_hz, as text."""
        share = {k: np.interp(math.log(f_hz), np.log(self.f), v) for k, v in self.devices.items()}
        tot = sum(share.values())
        best = sorted(share.items(), key=lambda kv: -kv[1])[:n]
        return ", ".join(f"{k} {100 * v / tot:.0f} %" for k, v in best)


# ------------------------------------------------------------------------------------------------
# From densities to figures


def integral(y, x):
    """The trapezoid rule (numpy's own changed its name between versions)."""
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def dense_grid(f_lo, f_hi):
    n = max(2, int(math.ceil(DENSE_PER_DECADE * math.log10(f_hi / f_lo))) + 1)
    return np.geomspace(f_lo, f_hi, n)


def on_grid(fd, f, s):
    """A density given at frequencies f, on the dense grid fd (linear in log f)."""
    return np.interp(np.log(fd), np.log(f), s)


def period_jitter_rel(f, s_y, period_s, t_conv_s):
    """sigma_T / T: Int S_y sinc^2(pi f T) df over 1/t_conv to the grid's end."""
    fd = dense_grid(1.0 / t_conv_s, f[-1])
    x = np.pi * fd * period_s
    kern = (np.sin(x) / x) ** 2
    return math.sqrt(integral(on_grid(fd, f, s_y) * kern, fd))


def allan_dev(f, s_y, tau_s):
    """The two-sample (Allan) deviation of y at tau: Int S_y 2 sin^4(pi f tau) / (pi f tau)^2 df
    over the grid (sin^4 at its mean, 3/8, where f tau > ALLAN_AVERAGED)."""
    fd = dense_grid(f[0], f[-1])
    x = np.pi * fd * tau_s
    s4 = np.where(fd * tau_s > ALLAN_AVERAGED, 3.0 / 8.0, np.sin(x) ** 4)
    return math.sqrt(integral(on_grid(fd, f, s_y) * 2 * s4 / x ** 2, fd))


def band_rms(f, s, f_lo, f_hi):
    fd = dense_grid(f_lo, f_hi)
    return math.sqrt(integral(on_grid(fd, f, s), fd))


# ------------------------------------------------------------------------------------------------
# The bench


def operating_point(d, vdd, temp):
    """Session 1: f, S, VREG's and the header's mean at the corner (the running ring)."""
    s = Session("noise", d, probe_header=True, saves=["v(xdut.vreg)"])
    runs = [held("t", temp, vdd), held("tm", temp - 2.5, vdd), held("tp", temp + 2.5, vdd)]
    rec = {r.run.name: r for r in s.run(runs)}
    f = {k: r.freq() for k, r in rec.items()}
    sens = sensitivity(f["tm"].freq_hz, f["tp"].freq_hz, 5.0)
    vreg = rec["t"].mean("v(xdut.vreg)", f["t"])
    i_hdr = rec["t"].mean("i(v.xdut.vjts_hdr)", f["t"])
    return f["t"].freq_hz, sens, vreg, i_hdr


def bench(d):
    vdd, temp = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_TEMP")
    netlist = open(signoff_env("SIGNOFF_NETLIST")).read()
    view = "extracted core" if "extracted" in netlist.lower() else "schematic"
    print(f"noise: view of jts_core: {view}", file=sys.stderr)

    cells = os.path.join(d, "noise_cells.spice")
    with open(cells, "w") as fh:
        fh.write("* $SIGNOFF_NETLIST with cell 3's inputs as ports of jts_core (benches/noise.py)\n"
                 + exposed_core(netlist))
    freq, sens, vreg, i_tran = operating_point(d, vdd, temp)
    deck = os.path.join(d, "noise_psd.sp")
    with open(deck, "w") as fh:
        fh.write(noise_deck(signoff_env("SIGNOFF_HEADER"), cells, vdd, vreg, freq))
    run_ngspice(deck, d, "noise_psd.log")

    i_h, di_h = sweep_point(os.path.join(d, "noise_header_dc.dat"), "i(vh_i)", vreg)
    i_c, di_c = sweep_point(os.path.join(d, "noise_cell_dc.dat"), "i(vc_i)", vreg)
    if abs(i_h / abs(i_tran) - 1) > CURRENT_TOLERANCE:
        raise MeasurementError(
            f"the held header carries {1e9 * i_h:.4g} nA at VREG = {vreg:.4f} V, the running ring "
            f"{1e9 * abs(i_tran):.4g} nA: not its operating point (tolerance {CURRENT_TOLERANCE:.0%})")
    g_h = -di_h                         # the header's output conductance (its current falls with VREG)
    g_r = i_h * di_c / i_c              # the ring's: I d ln I_c / dVREG
    if not (g_r > 0 and g_r + g_h > 0):
        raise MeasurementError(f"the rail's conductances g_r = {g_r:.4g} S, g_h = {g_h:.4g} S: "
                               "no stable rail, no estimate")
    hdr = Density(os.path.join(d, "noise_header_psd.dat"), "m.xh.")
    cell = Density(os.path.join(d, "noise_cell_psd.dat"), "m.xc.")
    if not np.array_equal(hdr.f, cell.f):
        raise MeasurementError("the header's and the cell's .noise runs have different grids")

    period = 1.0 / freq
    n_fast = 1.0 / (TARGET_C * sens)
    t_conv = n_fast / max(freq / PRESCALE, REF_HZ)
    share = g_r / (g_r + g_h)
    f = hdr.f
    sy_h = hdr.total * share ** 2 / i_h ** 2
    duty = 1.0 / (2 * RING_CELLS)
    sy_c = (cell.white + duty * cell.flicker) / i_c ** 2
    sy_c_flicker = duty * cell.flicker / i_c ** 2
    sy_flicker = hdr.flicker * share ** 2 / i_h ** 2 + sy_c_flicker
    sy = sy_h + sy_c

    jit = period_jitter_rel(f, sy, period, t_conv)
    res = {k: allan_dev(f, s, t_conv) / sens for k, s in
           (("total", sy), ("header", sy_h), ("cell", sy_c), ("flicker", sy_flicker))}

    print(f"noise: header at {1 / t_conv:.3g} Hz: {hdr.top(1 / t_conv)}; at f: {hdr.top(freq)}",
          file=sys.stderr)
    print(f"noise: cell at {1 / t_conv:.3g} Hz: {cell.top(1 / t_conv)}; at f: {cell.top(freq)}",
          file=sys.stderr)

    put("freq_hz", freq)
    put("sens_pct_per_c", 100 * sens)
    put("vreg_v", vreg)
    put("header_current_na", 1e9 * i_h)
    put("header_current_tran_na", 1e9 * abs(i_tran))
    put("cell_current_na", 1e9 * i_c)
    put("ring_g_ns", 1e9 * g_r)
    put("header_g_ns", 1e9 * g_h)
    put("n_fast", n_fast)
    put("conversion_time_ms", 1e3 * t_conv)
    for spot in SPOTS_HZ:
        put(f"est_header_noise_fa_rthz_{spot:g}hz", 1e15 * math.sqrt(hdr.at(spot)))
        put(f"est_cell_noise_fa_rthz_{spot:g}hz", 1e15 * math.sqrt(cell.at(spot)))
    put("est_header_noise_fa_rthz_white", 1e15 * math.sqrt(hdr.at(freq, "white")))
    put("est_header_white_per_shot", hdr.at(freq, "white") / (2 * Q_E * i_h))
    put("est_cell_noise_fa_rthz_white", 1e15 * math.sqrt(cell.at(freq, "white")))
    put("est_cell_white_per_shot", cell.at(freq, "white") / (2 * Q_E * i_c))
    put("est_header_flicker_corner_hz", hdr.corner_hz())
    put("est_cell_flicker_corner_hz", cell.corner_hz())
    put("est_vreg_noise_nv_rthz_1khz", 1e9 * math.sqrt(hdr.at(1e3)) / (g_r + g_h))
    put("est_vreg_noise_uv_rms", 1e6 * band_rms(f, hdr.total / (g_r + g_h) ** 2, 1 / t_conv, freq))
    put("est_period_jitter_ps_rms", 1e12 * jit * period)
    put("est_period_jitter_ppm", 1e6 * jit)
    put("est_period_jitter_header_ppm", 1e6 * period_jitter_rel(f, sy_h, period, t_conv))
    put("est_period_jitter_cell_ppm", 1e6 * period_jitter_rel(f, sy_c, period, t_conv))
    put("est_resolution_floor_mk", 1e3 * res["total"])
    put("est_resolution_floor_header_mk", 1e3 * res["header"])
    put("est_resolution_floor_cell_mk", 1e3 * res["cell"])
    put("est_resolution_floor_flicker_mk", 1e3 * res["flicker"])


def put(name, value):
    """Prints one figure; a figure that is not a finite number is no figure."""
    if not math.isfinite(value):
        raise MeasurementError(f"{name} = {value}: not a finite number")
    emit(name, value)


def main(argv):
    if len(argv) != 1:
        print("usage: noise.py (no arguments; run through signoff)", file=sys.stderr)
        return 2
    try:
        bench(signoff_env("SIGNOFF_DIR"))
    except MeasurementError as e:
        print(f"noise: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
