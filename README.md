# jalthermosc

jalthermosc is a power-gated temperature-sensor hard macro for a SKY130 microcontroller. A ring
oscillator of super cut-off contention-free (SCCF) differential delay cells runs from a
three-transistor header of the kit's native NMOS, a twice-cascoded native current source that sets
the ring's current (VREG settles near 0.47 V); its frequency rises exponentially with
temperature. A cross-coupled level shifter brings it to 1.8 V logic, and a uniform-resolution
frequency-to-digital converter (SystemVerilog, for sky130_fd_sc_hd) counts it against the chip's
32.768 kHz clock. A long-channel PMOS switch powers the analog part down. Firmware turns the two
counts into temperature with a per-die two-point trim at 10 and 60 C. Target: 0 to 70 C within
+-2.0 C after trim, on a 1.6 to 2.0 V supply shared with the CPU's logic.

Status: first cut. Every block exists as schematic transistors (the core is not drawn yet), the
converter does one conversion in the macro's typical run, and each transistor row of the
specification has a bench. Several rows are still missed; each is in `signoff/pending` with its
figure and reason.

## Block diagram

```
 VDD 1.6-2.0 V (shared with the CPU's logic)
  |
 [jts_pswitch]  long-L PMOS + gate driver              <- EN
  | VDDSW
 [jts_header]   3 native NMOS, cascoded current source  \
  | VREG                                                  > jts_core (to be drawn)
 [jts_ring]     3 x jts_sccf_cell, HOLD start-up         /  <- HOLD (from the converter)
  | OUTP/OUTN (VREG swing)
 [jts_lshift]   cross-coupled; EN=0 clamps its inputs    -> OSC (VDD swing)
  |
 [jts_fdc]      SystemVerilog, VDD logic:                 <- CLK_REF 32.768 kHz, RST_N, EN, START,
                wake sequencer, prescaler P, window M,        TRIM_P[1:0], TRIM_M[3:0]
                LUT, two counters                         -> HOLD, BUSY, DONE, ERR, N_OSC, N_REF
```

f = P x N_OSC / N_REF x 32768 Hz. Files: `spice/` (one block a file), `rtl/` (converter and its
LUT), `benches/` (plain ngspice decks and their post scripts; `mc.py` is a command bench),
`jts/` (the Python measurement package) and `tests/`, `signoff/` (the sign-off configuration, the
locked limits' copy, the pending list), `doc/` (the review table, design-failure notes).

## Results

Every figure below is from the **schematic** view (nothing is drawn yet), from `signoff sim
signoff/jalthermosc.toml BENCH --corner CORNER` runs of the circuits of commit 2a27cb0 (the blocks
and benches as they stand, but for later run-length changes), one bench at a time. The rows'
verdicts at every corner are the CI run's (`signoff run`, printed by `.ci/run`); what is unmet or
not built is in `signoff/pending`.

| figure (specification row) | value | corner | limit | bench |
|---|---|---|---|---|
| converter against OSC (project row typ_conversion) | 0.37 counts (N_OSC 442, N_REF 113: 128.17 kHz against 128.07 kHz on OSC) | tt | <= 1 count | typ |
| conversion time, START taken to DONE | 3.57 ms | tt | (model rows later) | typ |
| oscillator frequency f, on OSC | 128.2 kHz | tt | plan: 120-160 kHz | linesens (1.8 V) |
| slope S = d ln f/dT | 3.96 %/C | tt | plan: 3.0-4.0 %/C | linesens |
| VREG at 0, 27, 70 C (1.8 V) | 0.449, 0.475, 0.527 V | tt | - | header |
| VREG at 1.6, 2.0 V (27 C) | 0.4750, 0.4751 V | tt | - | header |
| VREG settling from EN (into its ripple band, 35 mV) | 0.12 ms | tt | project row vreg_settle: <= 0.4 ms | header |
| line sensitivity (line_sensitivity) | 0.10 C/V | tt | <= 2.0 C/V | linesens |
| supply shift (supply_rejection) | 0.003 C | tt | <= 0.3 C | psrr |
| wake-up (wakeup) | 0.135 ms; 0.276 ms | tt; ss_cold | <= 1.0 ms | wakeup |
| powered-down current (powered_down_current) | 0.21 nA | ff_hot | <= 2.0 nA | idle |
| active current, analog (active_current) | 24.8 nA | tt | <= 100 nA | active |
| ring mode from zero state (project rows ring_mode, ring_hold) | one edge, no edge while held | tt | one edge; 0 | mode |
| inaccuracy after trim, one sample (inaccuracy) | -0.27 C and -0.23 C (two samples) | tt | 3 sigma of 30 within +-2.0 C | mc |
| resolution spread, conversion time, model agreement | not built (model) | - | 25 %, 10 ms, 2 % | - |

The mismatch row's 30 samples at each corner, and every row at ss_cold and ff_hot, are judged in
CI; the frequency at ss_cold is about 10.4 kHz and at ff_hot about 0.96 MHz (scratch runs of the
ring with the level shifter, schematic).

## Commands

Two commands do all set-up and work on a fresh machine (Debian with the SKY130 kit under
$PDK_ROOT, ngspice, Icarus Verilog, Python 3 with numpy and pytest):

- `make typ`: the whole macro at typical, 1.8 V, 27 C: enable, wake, then one conversion against a
  32.768 kHz bench reference (`signoff sim signoff/jalthermosc.toml typ --corner tt`).
- `make test`: the measurement package's tests (pytest), then `signoff run signoff/jalthermosc.toml`,
  every row at every corner. `.ci/run` installs what it uses and calls it.

`make mc` runs the 30 fixed-seed mismatch samples at each corner. The specification's other
commands (`make corners`, `layout`, `model`, `fdc`, `datasheet`) are not built yet: they stop with
an error and stand in `signoff/pending`.

## Sign-off

The project needs the sign-off command `signoff` (on the design machines' PATH; `signoff help`). It
judges every row of the specification from the benches, corners and limits in
`signoff/jalthermosc.toml`, which includes `signoff/jalthermosc.limits.toml`, an exact copy of the
locked limits. Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means every failure is listed in `signoff/pending`, which CI prints; it is not a sign-off.
