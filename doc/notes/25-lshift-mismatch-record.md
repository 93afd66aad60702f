# The level shifter under mismatch: 200 samples at ss and ff, 0 and 70 C (record)

Run: `make lshift-mc` (signoff/lshift_mc.toml, bench lshift_mc) on commit b8fa80f's circuits: the
analog top with the drawn core extracted (capacitance only) and the shifter and switch from their
schematics; 200 fixed-seed mismatch samples at each of ss 0 C, ss 70 C, ff 0 C, ff 70 C, all at
1.8 V; each sample from zero state, HOLD released at 20 us, 27 to 38 ring periods counted from the
fifth period after the release. Twice: at ngspice's default tolerances (method=gear, reltol 1e-3,
default chgtol; 1,179 s on 4 cores, SIGNOFF PASS) and at reltol 1e-4 (2,117 s, SIGNOFF PASS).

| condition | ring periods counted | ring frequency over the samples | periods without exactly one OSC edge (1e-3 / 1e-4) | frequency, reltol 1e-3 against 1e-4: largest difference, ring / OSC |
|---|---|---|---|---|
| ss 0 C | 6,535 | 9.01-11.50 kHz | 0 / 0 | 0.090 % / 0.095 % |
| ss 70 C | 6,141 | 182-225 kHz | 0 / 0 | 0.056 % / 0.058 % |
| ff 0 C | 6,836 | 108-131 kHz | 0 / 0 | 0.032 % / 0.045 % |
| ff 70 C | 6,564 | 858-989 kHz | 0 / 0 | 0.042 % / 0.039 % |

No lost or extra edge in 26,076 ring periods at either tolerance, and the same count in every
sample. OSC's frequency against the ring's in the same run: within 0.023 % at reltol 1e-3 and
0.003 % at 1e-4 in every sample (OSC's edges sit on the ring's, with a step-to-step spread of the
shifter's delay at the coarser tolerance).

Unmet: the issue's bound on the frequency, 0.01 % between reltol 1e-3 and 1e-4, is missed by the
ring itself (the ring's frequency moves as much as OSC's), not by the shifter: the subthreshold
ring's frequency converges slowly in reltol. Samples 1 and 2 at ss 0 C (the same bench, `signoff
sim ... -D reltol=...`): 10,525.0 and 10,353.0 Hz at 1e-3, 10,523.3 and 10,349.1 Hz at 1e-4,
10,519.1 and 10,344.4 Hz at 1e-5. Tried without effect on that gap: abstol 1e-14 (10,525.4 and
10,353.3 Hz at 1e-3), trtol 1 (10,524.8 and 10,351.2 Hz), trtol 1 with abstol 1e-14 and vntol
1e-8 (10,525.1 and 10,351.3 Hz). Listed in signoff/pending (lshift-reltol-frequency). The rows'
figures are ratios of frequencies from runs at one tolerance, where this largely cancels; each
frequency bench's own convergence is in its note.
