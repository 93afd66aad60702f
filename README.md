# jalthermosc

jalthermosc is a power-gated temperature-sensor hard macro for a SKY130 microcontroller. A ring
oscillator of super cut-off contention-free (SCCF) differential delay cells runs from a
three-transistor header of the kit's native NMOS, a twice-cascoded native current source that sets
the ring's current (VREG settles near 0.49 V at tt); its frequency rises exponentially with
temperature. A ratio-free level shifter brings it to 1.8 V logic, and a uniform-resolution
frequency-to-digital converter (SystemVerilog, for sky130_fd_sc_hd) counts it against the chip's
32.768 kHz clock. A long-channel PMOS switch powers the analog part down. Firmware turns the two
counts into temperature with a per-die two-point trim at 10 and 60 C. Target: 0 to 70 C within
+-2.0 C after trim, on a 1.6 to 2.0 V supply shared with the CPU's logic.

Where the slope comes from: the header's current source, not the SCCF cells, sets S. Its
subthreshold current spans about 17x over 0 to 70 C at tt (2.8 to 48 nA), and the ring turns that
current into frequency with a charge per period that grows from 75 to 103 fC (bench freq, CI run,
extracted core), so the cells act as a charge-to-frequency converter and take about 0.5 %/C off
the header's slope (design review F3).

Status: the transistor part is closed at every corner, on the drawn core. Every block exists; the
core (header and ring) is drawn, passes DRC and LVS and is simulated from its extraction in every
bench; the converter converts at every corner. Still to build (the next issue, all listed in
`signoff/pending`): the real-number model and its rows, the LUT generator, the converter's
self-checking bench, reset test, watchdogs and flow, the noise estimate and the datasheet; and two
budgets and one review test that are not met (also listed there).

## Block diagram

```
 VDD 1.6-2.0 V (shared with the CPU's logic)
  |
 [jts_pswitch]  long-L PMOS + gate driver              <- EN
  | VDDSW
 [jts_header]   3 native NMOS, cascoded current source  \
  | VREG                                                  > jts_core (drawn: layout/jts_core.py)
 [jts_ring]     3 x jts_sccf_cell, HOLD start-up         /  <- HOLD (from the converter)
  | OUTP/OUTN (VREG swing)
 [jts_lshift]   ratio-free, stateless; EN=0 clamps inputs -> OSC (VDD swing)
  |
 [jts_fdc]      SystemVerilog, VDD logic:                 <- CLK_REF 32.768 kHz, RST_N, EN, START,
                wake sequencer, prescaler P, window M,        TRIM_P[1:0], TRIM_M[3:0]
                LUT, two counters                         -> HOLD, BUSY, DONE, ERR, N_OSC, N_REF
```

f = P x N_OSC / N_REF x 32768 Hz. The level shifter: a current-steering pair on a tail that is a
copy of the header's native current source, a current comparator (each node pulled by the on
input against a copy of the complementary input's current), a Schmitt trigger in current mode,
and an output chain that drives the converter's clock input and wire in under 0.7 ns; it holds no
state, and simulates at ngspice's standard tolerances.

Files: `spice/` (one block a file; `jts_osc_load.spice` is what OSC drives), `layout/` (the core's
drawing script and its own bench), `rtl/` (converter and its LUT), `benches/` (`oscbench.py`, one
command-bench module for every oscillator bench; `macro.py`, the whole macro with the converter in
d_cosim; `idle.sp`; `lshift_mc.py`), `jts/` (the Python measurement package) and `tests/`,
`signoff/` (the sign-off configurations, the locked limits' copy, the pending list), `doc/` (the
review table, design-failure notes, the layout plot).

## Results

Views: "extracted core" means jts_core from its layout (capacitance only) with the level shifter
and switch from their schematics (they are not part of the drawn core; signoff's table calls such
a mixed run "on the schematic"). Unless a row says otherwise, every figure is from the CI run of
commit 3908beb (`bash .ci/run` on a clean clone: `signoff run signoff/jalthermosc.toml` and
`signoff/jts_core.toml`), extracted core.

| figure (row) | ss_cold | tt | ff_hot | limit |
|---|---|---|---|---|
| frequency f on OSC (bench freq) | 10.27 kHz | 127.9 kHz | 931.7 kHz | plan: >= 8 kHz, 120-160 kHz, <= 3 MHz |
| slope S = d ln f/dT (freq) | 5.92 %/C | 3.86 %/C | 1.86 %/C | plan: 3.0-4.0 %/C at tt |
| VREG at the corner (header) | 0.495 V | 0.488 V | 0.536 V | - |
| header current at 0 / 27 / 70 C (freq) | 0.82 / 3.6 / 20 nA | 2.8 / 10.6 / 48 nA | 8.8 / 28 / 106 nA | reported (F3) |
| charge per period at 0 / 27 / 70 C (freq) | 80 / 85 / 99 fC | 75 / 83 / 103 fC | 73 / 86 / 114 fC | reported (F3) |
| inaccuracy after trim, mean +- 3 sigma of 30 (inaccuracy) | -0.226 to -0.084 C | -0.252 to -0.108 C | -0.213 to -0.059 C | +-2.0 C (stretch +-1.0 C) |
| its systematic part, the nominal's own (mc) | -0.137 C | -0.160 C | -0.113 C | reported (F2) |
| untrimmed spread, 3 sigma (mc) | 3.6 C | 3.8 C | 4.1 C | reported |
| line sensitivity (line_sensitivity) | 0.070 C/V | 0.202 C/V | 0.803 C/V | <= 2.0 C/V |
| supply shift (supply_rejection) | - | 0.0083 C | - | <= 0.3 C |
| wake-up (wakeup; transistors) | 0.281 ms | 0.135 ms | 0.124 ms | <= 1.0 ms |
| VREG settling from EN (vreg_settle) | 0.128 ms | 0.123 ms | 0.122 ms | <= 0.4 ms |
| active analog current (active_current) | - | 31.3 nA | - | <= 100 nA |
| powered-down current (powered_down_current) | - | - | 0.10 nA | <= 2.0 nA |
| ring start, held edges (ring_start, ring_hold) | 1, 0 | 1, 0 | 1, 0 | = 1, 0 |
| OSC's 10-90 % transition into the converter's input (osc_transition) | 0.69 ns | 0.42 ns | 0.33 ns | <= 1.5 ns |
| conversion error (conversion_typical, conversion; transistors + RTL) | 0.085 counts | 0.687 counts | 0.031 counts | <= 1 count |
| its counts N_OSC / N_REF, trim P / M, BUSY to DONE | 105 / 335, 1 / 64, 10.6 ms | 440 / 113, 1 / 128, 3.57 ms | 407 / 57, 4 / 64, 1.86 ms | - |
| core area (jts_core.toml) | | 505.8 um2 | | budget 5,000 um2 |

The whole CI run took 614 s on this 8-core machine and 58.4 core-minutes (`.ci/run` prints each
bench's share; the mismatch runs take 43.3 of them).

`make corners` (bench macro at ss, tt, ff x 1.6, 2.0 V x 0, 70 C; extracted core, commit 1160690
on the branch that built the bench), conversion error in counts, every run ending with DONE:

| die | 1.6 V, 0 C | 1.6 V, 70 C | 2.0 V, 0 C | 2.0 V, 70 C |
|---|---|---|---|---|
| ss | 0.085 | 0.601 | 0.491 | 0.133 |
| tt | 0.423 | 0.586 | 0.854 | 0.097 |
| ff | 0.444 | 0.250 | 0.113 | 0.031 |

The trim words of these runs come from an interim rule stated in `benches/macro.py` (the model's
trim rule is the next issue's); with the first hand LUT a conversion takes up to 10.6 ms at
ss_cold and 13.9 ms for ff at 0 C.

Outside CI: `make lshift-mc` counted no lost or extra OSC edge in 200 mismatch samples at each of
ss and ff, 0 and 70 C (26,076 ring periods), at reltol 1e-3 and 1e-4 (doc/notes, the shifter's
mismatch record); `make crossings` met every judged row at ff, 1.6 V, 70 C and at each process's
opposite res/cap corner (doc/notes, the crossings record).

## Commands

Two commands do all set-up and work on a fresh machine (Debian with the SKY130 kit under
$PDK_ROOT, ngspice, Icarus Verilog, Python 3 with pip; each command installs the Python packages
it imports):

- `make typ`: the whole macro at typical, 1.8 V, 27 C: enable, wake, then one conversion against
  a 32.768 kHz bench reference (bench macro at tt, about a minute).
- `make test`: the measurement package's tests (pytest), then `signoff run` on
  `signoff/jalthermosc.toml` (every row at every corner) and on `signoff/jts_core.toml` (the
  drawn core's DRC, LVS, extraction and its own row). `.ci/run` installs what it uses, calls it and
  prints each bench's core-minutes.

More: `make corners` (the twelve macro runs, table in `build/corners/corners.md`), `make mc` (30
fixed-seed mismatch samples at each corner), `make layout` (the core's drawing, its sign-off, then
`make typ` and `make mc` on the extracted core; `make layout-gds` only draws), `make lshift-mc`
and `make crossings` (the runs outside CI above). `make model`, `make fdc` and `make datasheet` are
not built yet: they stop with an error and stand in `signoff/pending`.

## Sign-off

The project needs the sign-off command `signoff` (on the design machines' PATH; `signoff help`). It
judges every row of the specification from the benches, corners and limits in
`signoff/jalthermosc.toml`, which includes `signoff/jalthermosc.limits.toml`, an exact copy of the
locked limits. Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means every failure is listed in `signoff/pending`, which CI prints; it is not a sign-off.
