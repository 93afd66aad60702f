# The crossings beyond the three corners (record)

Run: `make crossings` (signoff/crossings.toml: benches mode, freq and idle; extracted core, the
shifter and switch from their schematics), on commit 09d0a5c's circuits plus this configuration,
SIGNOFF PASS, 30 s on 3 cores. The specification's ranges allow ss, tt, ff x 1.6-2.0 V x 0-70 C
x res/cap; beyond its three corners this run takes ff at 1.6 V and 70 C and each process with the
opposite res/cap corner (ss at 1.6 V and 0 C is ss_cold itself; tt has no opposite corner). The
core has no resistor or capacitor device, so res/cap move only the wiring that extraction gives
(capacitance only) and the benches' own loads.

| crossing | ring start, held edges | f (Hz) | S (%/C) | OSC rise / fall (ns) | powered-down current (nA) |
|---|---|---|---|---|---|
| ff, 1.6 V, 70 C, res/cap low | 1, 0 | 926,986 | 1.85 | 0.43 / 0.23 | 0.063 |
| ss, 1.6 V, 0 C, res/cap low | 1, 0 | 10,272 | 5.92 | 0.69 / 0.34 | 0.023 |
| ff, 2.0 V, 70 C, res/cap high | 1, 0 | 931,720 | 1.86 | 0.33 / 0.18 | 0.101 |

Every block works at each crossing and every row the benches judge is met (ring_start >= 1,
ring_hold 0, OSC transition <= 1.5 ns, powered-down current <= 2 nA, the frequency plan's 8 kHz to
3 MHz). Header current and charge per period at 0 / 27 / 70 C, ff at 1.6 V: 8.8 / 28.3 / 105 nA
and 73 / 86 / 113 fC. Nothing needed mending; no case was added as a row of CI.
