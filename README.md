# jalthermosc

jalthermosc is a power-gated temperature-sensor hard macro for a SKY130 microcontroller. A ring
oscillator of super cut-off contention-free (SCCF) differential delay cells runs on a rail that a
three-transistor header of the kit's native NMOS regulates; its frequency rises exponentially with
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
 [jts_header]   3 native NMOS -> VREG (~0.5 V)          \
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
locked limits' copy, the pending list), `docs/` (review table, design-failure notes).

## Results

RESULTS_TABLE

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
