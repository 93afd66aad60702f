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

Status: every block and view of the specification is built: the blocks in hand-written SPICE, the
drawn and extracted core, the converter in SystemVerilog with its self-checking bench, reset test
and OpenROAD flow, the real-number model with its fit, the look-up table and trim rule generated
from the model, the noise estimate and the datasheet (`doc/datasheet.md`). What is not met stands
in `signoff/pending` with its figure and reason, and CI prints that list.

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
                LUT, two counters, two watchdogs          -> HOLD, BUSY, DONE, ERR, N_OSC, N_REF
```

f = P x N_OSC / N_REF x 32768 Hz. The level shifter: a current-steering pair on a tail that is a
copy of the header's native current source, a current comparator (each node pulled by the on
input against a copy of the complementary input's current), a Schmitt trigger in current mode,
and an output chain that drives the converter's clock input and wire in under 0.7 ns; it holds no
state, and simulates at ngspice's standard tolerances.

## The converter, as firmware and the chip's logic see it

Sequence (the architecture, section "Handshake"): raise EN; set TRIM_P and TRIM_M (the die's words
from its calibration, below); raise START and hold it, with the trim words, until BUSY rises (2 to
3 reference periods after START; if START rose during the wake, 33 reference periods after EN,
BUSY rises at once and the conversion starts when the wake ends); lower START; wait until BUSY
falls; then DONE high means N_OSC and N_REF hold a result, f = P x N_OSC / N_REF x 32768 Hz, and ERR
high means there is none. DONE and ERR hold until the next request is received (BUSY rising) or EN
or RST_N falls. A START raised during a conversion aborts it and starts a new one with the trim
words then on the pins; a START raised while EN or RST_N is low, or held high through them, is no
request.

- Outputs: HOLD, BUSY, DONE and N_REF are registers of the CLK_REF domain; N_OSC is the converter's
  oscillator counter, which counts during a conversion and is frozen before DONE rises; ERR is the
  OR of two registers. A reader on another clock synchronises DONE alone, then reads N_OSC and
  N_REF (they do not change for at least one reference period before DONE rises, nor while it is
  high).
- ERR: no OSC edge for 9 to 12 reference periods (a stopped or dead oscillator: never a DONE), K < 2
  or an estimate outside the table, a counter at its end, or a missing reference: 256 P oscillator
  edges without a reference edge raise ERR at once, while BUSY (a reference-domain register) stays
  high until the reference is back; then BUSY falls, ERR stays, and a START raised meanwhile is
  dropped.
- Calibration: two conversions with TRIM_P = 3, TRIM_M = 15 at 10 and 60 C give f10 and f60; the
  trim rule (rtl/jts_fdc_trim.json, generated with the table) picks the die's class, TRIM_P and
  TRIM_M from them, and firmware reads T = 10 + 50 (G(ln f) - G(ln f10)) / (G(ln f60) - G(ln f10))
  with the class's batch curve G, a cubic in ln f whose coefficients rtl/jts_fdc_trim.json holds
  (key batch_curve; jts/firmware.py is the same arithmetic in Python).
- For SoC simulation: model/jts_top_model.sv has the macro's logic pins and runs the real-number
  model with the converter's RTL (hold RST_N low across a few CLK_REF edges at power-up).

Files: `spice/` (one block a file; `jts_osc_load.spice` is what OSC drives), `layout/` (the core's
drawing script and its own bench), `rtl/` (the converter; its look-up table `jts_fdc_lut.svh` and the
trim rule's constants and each class's batch curve G `jts_fdc_trim.json`, both generated by
`rtl/gen_lut.py` from the model), `model/` (the real-number model `jts_osc_model.sv`, its generated
coefficients and their fit `fit.py`; `jts_top_model.sv`, the whole macro on jts_top's pins for the
SoC's simulation: that model and the converter's RTL), `tb/` (the converter's self-checking bench,
reset test, the conversion bench around the model and the SoC model's bench), `flow/` (the OpenROAD flow of the converter), `benches/` (`oscbench.py`, one
command-bench module for every oscillator bench and the model's benches; `macro.py`, the whole
macro with the converter in d_cosim; `resolution.py`, `fdc.py`, `flow.py`, `noise.py`; `idle.sp`;
`lshift_mc.py`), `jts/` (the Python measurement package, with the converter's arithmetic, trim rule
and table generator in `lut.py` and firmware's reading of a conversion in `firmware.py`) and `tests/`, `signoff/` (the sign-off configurations, the locked
limits' copy, the pending list), `doc/` (the datasheet and its generator, the review table,
design-failure notes, plots).

## Results

Views: "extracted core" means jts_core from its layout (capacitance only) with the level shifter
and switch from their schematics (they are not part of the drawn core; signoff's table calls such
a mixed run "on the schematic"). Unless a row says otherwise, every figure is from the CI run of
commit 3908beb (`bash .ci/run` on a clean clone: `signoff run signoff/jalthermosc.toml` and
`signoff/jts_core.toml`), extracted core. Characterised at the ss, tt and ff corners only. At the
kit's fs corner the level shifter passes no ring edge, so OSC stays high and every conversion ends
in ERR.

| figure (row) | ss_cold | tt | ff_hot | limit |
|---|---|---|---|---|
| frequency f on OSC (bench freq) | 10.27 kHz | 127.9 kHz | 931.7 kHz | plan: >= 8 kHz, 120-160 kHz, <= 3 MHz |
| slope S = d ln f/dT (freq) | 5.92 %/C | 3.86 %/C | 1.86 %/C | plan: 3.0-4.0 %/C at tt |
| VREG at the corner (header) | 0.495 V | 0.488 V | 0.536 V | - |
| header current at 0 / 27 / 70 C (freq) | 0.82 / 3.6 / 20 nA | 2.8 / 10.6 / 48 nA | 8.8 / 28 / 106 nA | reported (F3) |
| charge per period at 0 / 27 / 70 C (freq) | 80 / 85 / 99 fC | 75 / 83 / 103 fC | 73 / 86 / 114 fC | reported (F3) |
| inaccuracy after trim, each sample's largest error among 0, 35 and 70 C, mean +- 3 sigma of 30 (inaccuracy) | -0.226 to -0.084 C | -0.252 to -0.108 C | -0.213 to -0.059 C | +-2.0 C (stretch +-1.0 C) |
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
| conversion error (conversion_typical, conversion; transistors + RTL) | 0.085 counts | 0.687 counts | 0.031 counts | <= 1 count (the converter before its rebuild and before the trim rule's words: the rebuilt converter's are below) |
| its counts N_OSC / N_REF, trim P / M, BUSY to DONE | 105 / 335, 1 / 64, 10.6 ms | 440 / 113, 1 / 128, 3.57 ms | 407 / 57, 4 / 64, 1.86 ms | - |
| core area (jts_core.toml) | | 505.8 um2 | | budget 5,000 um2 |

The whole CI run took 614 s on this 8-core machine and 58.4 core-minutes (`.ci/run` prints each
bench's share; the mismatch runs take 43.3 of them).

The rows that this issue added, from the CI run of 6bee2fc (`bash .ci/run` on a clean clone; view
named in each line; converter area as bench flow reports it since 4603b99, read from that run's
flow metrics):

| figure (row) | ss_cold | tt | ff_hot | limit |
|---|---|---|---|---|
| model's f against the extracted core, 0/27/70 C (model_agreement) | 0.12 % | 0.30 % | 0.13 % | <= 2 % |
| model's S against the extracted core (model_s_error) | 0.96 % | 1.76 % | 0.52 % | <= 1 % (pending) |
| calibration reading at 10 C, model + RTL | 681 ms | 199 ms | 67 ms | reported |
| noise estimate: period jitter; temperature noise of a conversion | 1590 ppm; 4.1 mK | 1576 ppm; 3.4 mK | 1129 ppm; 4.9 mK | reported |

The converter before its rebuild (RTL; once; CI run of 6bee2fc): bench fdc 0 failures in 4731
checks, reset test 0 unknown output bits over 569 samples; flow: 0 violations, setup slack 296.8
ns, hold slack 0.115 ns, power 19.2 uW at the SDC's clock rates, 20,024 um2 of cells on a 30,426
um2 die. The whole CI run: 1547 s, 100.3 core-minutes.

### The converter (design review H1-H5) and its table for every served die

From the CI run of 7969f03 (`bash .ci/run` on a clean clone with an empty HOME: pytest 144 passed;
`signoff run signoff/jalthermosc.toml` SIGNOFF OPEN, 36 of 37 spec items, the open one
model_s_error (pending), 4 of 4 faults caught; `signoff/jts_core.toml` SIGNOFF PASS; make test
2356 s on this 8-core machine, 142.8 core-minutes of benches as `.ci/run` counts them, the flow's
44.0 core-minutes of its 27.3 minutes among them). View in each line.

| figure (row) | ss_cold | tt | ff_hot | limit |
|---|---|---|---|---|
| conversion error (conversion_typical, conversion; transistors + converter RTL) | 0.109 counts | 0.110 counts | 0.462 counts | <= 1 count |
| its counts N_OSC / N_REF, trim P / M (bench macro) | 57 / 182, 1 / 48 | 277 / 71, 1 / 192 | 535 / 75, 4 / 128 | - |
| firmware's reading of that conversion (bench macro; calibration readings and batch curve from the model) | -0.05 C at 0 C | 26.82 C at 27 C | 70.06 C at 70 C | reported |
| trim words of the corner's nominal die (TRIM_P / TRIM_M; bench resolution's calibration readings and the trim rule) | 0 / 5 | 0 / 9 | 2 / 8 | - |
| resolution spread, 100 max \|r / 0.1 C - 1\| over 0 to 70 C (resolution_spread; model + converter RTL) | 20.98 % | 15.42 % | 15.36 % | <= 25 % |
| its lowest and highest r (the same conversions) | 79.0 / 115.2 mC | 88.7 / 115.4 mC | 89.7 / 115.4 mC | - |
| the same, dies scaled by 2^(k/8), k = 0..7 (resolution_spread_scaled) | 24.14 % | 17.87 % | 18.15 % | <= 25 % |
| the same, dies scaled by 2^(k/32), k = -16..31, 0.71x to 1.96x (resolution_spread_dies) | 24.43 % | 17.87 % | 20.22 % | <= 25 % |
| the same 48 dies at six seeded start phases a degree (resolution_spread_phases) | 24.98 % | 18.22 % | 20.22 % | <= 25 % |
| longest conversion (conversion_time; model + converter RTL) | 7.47 ms | 5.54 ms | 7.28 ms | <= 10 ms |
| the same over the 48 dies (conversion_time_dies), in brackets at six phases a degree | 8.35 ms (8.41 ms) | 7.25 ms (7.28 ms) | 8.81 ms (8.81 ms) | <= 10 ms |
| the generator's own worst deviation over the served dies, every start phase (rtl/jts_fdc_trim.json; model, ideal counts) | 25.99 % | 20.11 % | 22.11 % | reported |
| one conversion at the corner's frequency and words (bench flow's simulation, converter RTL) | 5.91 ms | 2.40 ms | 2.52 ms | reported |
| its dynamic power (bench flow: routed converter, the conversion's activity, Liberty ss_n40C_1v60 / tt_025C_1v80 / ff_100C_1v95) | 0.235 uW | 0.879 uW | 4.41 uW | reported |
| the converter's energy of that conversion, dynamic and leakage | 1.40 nJ | 2.12 nJ | 43.8 nJ (leakage at 100 C) | reported |

- The table and trim rule serve every die whose f is 0.707 to 2.0 times its class's nominal die's;
  dies up to 2x beyond convert with a resolution that is not designed.
- At ss_cold some conversions miss the 25 % resolution row at unfavourable start phases. Bench
  resolution's six phases a whole degree give 24.98 %, but the same 48 dies converted at every
  0.25 C, six phases each (80,928 conversions, a one-off run of the bench with that grid, model +
  converter RTL), give 25.94 %, 13 conversions over 25 % (die 1.114x at 6.25 C, r = 74.1 mC), and
  the generator's every-phase reckoning gives 25.99 %. Below about 20 C the ss ring runs slower
  than the reference even at P = 1, and a window closed on the oscillator across a bin 1.5x wide
  sets a floor near 25.5 % (signoff/pending; doc/notes, the resolution spread at other start
  phases). tt and ff_hot hold at every phase in the generator's reckoning (20.1 and 22.1 %).
- Converter RTL (bench fdc, once): 0 failures in 6,666 checks; 114 conversions with OSC stopped or
  paused past the watchdog's limit while the window ran, 0 of them DONE; 331 DONEs watched by the
  monitor of N against DONE; reset test 0 unknown output bits over 569 samples, 0 failures in 363
  checks; the SoC model (model/jts_top_model.sv) read by firmware's sequence: 0 failures in 64
  checks. Planted faults osc_watchdog_dead and osc_watchdog_64 caught, and header_source_narrow by
  bench resolution.
- Flow (routed converter, the kit's slow and fast Liberty, 5 % derate): 0 violations, setup slack
  319.7 ns, hold slack 0.102 ns, 0 unconstrained endpoints, no crossing without its own bound, the
  largest bus skew 11.6 ns against bounds of a source period; 11,452 um2 of the converter's cells
  (270 um2 of tap cells beside them) on a 17,536 um2 die (architecture budget 12,000 um2 of cells).
- Leakage of the routed converter (report_power; the kit has no 70 C Liberty): 5.08 nW at
  tt_025C_1v80, 1,528 nW at tt_100C_1v80, 12,965 nW at ff_100C_1v95, against the analog part's
  0.10 nA powered down (ff_hot).
- Energy of one conversion at tt, converter and analog: 2.12 nJ (converter, above) and 0.14 nJ of
  the analog part (its active current of 31.3 nA at 1.8 V, bench active, over the 2.40 ms
  conversion: arithmetic on the two benches' figures, not a simulation of both at once).

The datasheet (`doc/datasheet.md`, made by `make datasheet` from one whole sign-off run) has every
row's figure per corner with its view and plots; the committed one was written by doc/datasheet.py
from the run folder of the CI run of 7969f03 above (it says so).

`make corners` (bench macro at ss, tt, ff x 1.6, 2.0 V x 0, 70 C; extracted core with the
converter's RTL, run at commit 1b4af5e with the generated look-up table and the trim rule's
words), conversion error in counts, every run ending with DONE:


| process | VDD (V) | T (C) | P | M | N_OSC | N_REF | f from counts (kHz) | f of OSC (kHz) | error (counts) | BUSY to DONE (ms) | simulation (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 1.6 | 0 | 1 | 32 | 55 | 176 | 10.240 | 10.268 | 0.476 | 5.737 | 16 |
| ss | 1.6 | 70 | 1 | 32 | 343 | 55 | 204.353 | 204.323 | 0.050 | 1.801 | 57 |
| ss | 2 | 0 | 1 | 32 | 55 | 176 | 10.240 | 10.286 | 0.791 | 5.737 | 18 |
| ss | 2 | 70 | 1 | 32 | 345 | 55 | 205.545 | 205.730 | 0.311 | 1.801 | 63 |
| tt | 1.6 | 0 | 2 | 96 | 129 | 227 | 37.243 | 37.402 | 0.967 | 7.172 | 48 |
| tt | 1.6 | 70 | 2 | 96 | 408 | 57 | 469.100 | 468.274 | 0.719 | 1.862 | 149 |
| tt | 2 | 0 | 2 | 96 | 129 | 226 | 37.408 | 37.448 | 0.244 | 7.172 | 47 |
| tt | 2 | 70 | 2 | 96 | 409 | 57 | 470.250 | 471.065 | 0.708 | 1.862 | 144 |
| ff | 1.6 | 0 | 4 | 192 | 218 | 238 | 120.058 | 120.470 | 0.816 | 7.446 | 90 |
| ff | 1.6 | 70 | 4 | 192 | 497 | 70 | 930.611 | 930.699 | 0.047 | 2.258 | 297 |
| ff | 2 | 0 | 4 | 192 | 218 | 237 | 120.564 | 120.558 | 0.013 | 7.446 | 104 |
| ff | 2 | 70 | 4 | 192 | 500 | 70 | 936.229 | 935.786 | 0.237 | 2.258 | 291 |

Outside CI: `make lshift-mc` counted no lost or extra OSC edge in 200 mismatch samples at each of
ss and ff, 0 and 70 C (26,076 ring periods), at reltol 1e-3 and 1e-4 (doc/notes, the shifter's
mismatch record); `make crossings` met every judged row at ff, 1.6 V, 70 C and at each process's
opposite res/cap corner (doc/notes, the crossings record).

## Commands

Two commands do all set-up and work on a fresh machine (Debian with the SKY130 kit under
$PDK_ROOT, ngspice, Icarus Verilog, Python 3 with pip; each command installs the Python packages
it imports):

- `make typ`: the whole macro at typical, 1.8 V, 27 C: enable, wake, then one conversion against
  a 32.768 kHz bench reference (bench macro at tt, about a minute), and the temperature that
  firmware reads from it (`reading_c`, `reading_error_c`: the two-point formula on the conversion's
  counts with the corner's nominal die's calibration readings and batch curve from the model).
- `make test`: the measurement package's tests (pytest), then `signoff run` on
  `signoff/jalthermosc.toml` (every row at every corner) and on `signoff/jts_core.toml` (the
  drawn core's DRC, LVS, extraction and its own row). `.ci/run` installs what it uses, calls it and
  prints each bench's core-minutes.

More: `make corners` (the twelve macro runs, table in `build/corners/corners.md`), `make mc` (30
fixed-seed mismatch samples at each corner), `make layout` (the core's drawing, its sign-off, then
`make typ` and `make mc` on the extracted core; `make layout-gds` only draws), `make model` (bench
modelfit at each corner, the fit into `model/jts_osc_coeffs.svh`, `make lut`, then bench model,
which makes it exit non-zero while the row model_s_error stays missed, as signoff/pending says),
`make lut` (the look-up table, trim rule and the generator's report `build/lut/report.md` from the
model), `make resolution` (bench resolution at each corner), `make fdc` (the converter's
self-checking bench and reset test in Icarus, then the OpenROAD flow), `make datasheet` (one whole
sign-off run, then `doc/datasheet.md` and its plots from it), `make lshift-mc` and `make crossings`
(the runs outside CI above).

## Sign-off

The project needs the sign-off command `signoff` (on the design machines' PATH; `signoff help`). It
judges every row of the specification from the benches, corners and limits in
`signoff/jalthermosc.toml`, which includes `signoff/jalthermosc.limits.toml`, an exact copy of the
locked limits. Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means every failure is listed in `signoff/pending`, which CI prints; it is not a sign-off.
