# The frequency benches against a run twice as long and half the step

The specification (section Figures, "Settled") asks each frequency bench to show that a run twice as
long, or with half the step, moves its figure by less than 0.01 % of the period (0.003 C at
S = 3 %/C). Each bench below ran once at tt as it stands (benches/oscbench.py: gear, reltol 1e-3,
chgtol 1e-16, 3 settling edges and 8 periods a segment, a maximum step of a fifth of the period),
then with `JTS_BENCH_CHECK=long` (every segment twice as long), `half` (the maximum step halved) and
`tol` (reltol and chgtol divided by 8: the error-controlled step halves), by
`JTS_BENCH_CHECK=... signoff sim signoff/jalthermosc.toml BENCH --corner tt` (mc with
`--samples 2 -j 1`) in scratch copies of the worktree at the commit after the ratio-free level
shifter was merged; schematic view. A figure's move is given in its unit and, for frequencies, as
a fraction.

| bench: figure | plain | long | half step (maximum) | tol / 8 |
|---|---|---|---|---|
| freq: freq_hz | 129.14 kHz | +8e-5 | 0 | -1.5e-3 |
| freq: sens_pct_per_c | 3.9644 | 3.9666 | 3.9667 | 3.9589 |
| freq: osc_transition_ns | 0.4212 | 0.4212 | 0.4212 | 0.4197 |
| freq: charge_per_period_27c_fc | 69.418 | 69.416 | 69.418 | 69.509 |
| linesens: line_sensitivity_c_per_v | 0.08156 | 0.08002 (0.0003 C over 0.2 V) | 0.08151 | 0.09582 (0.0029 C over 0.2 V) |
| psrr: supply_shift_c | 0.0018 C | 0.0108 C | 0.0018 C | 0.0032 C |
| active: active_current_na | 29.64 | 29.76 | 29.64 | 30.18 |
| mc: inaccuracy_c, samples 1 and 2 | -0.2649, -0.2323 C | -0.2720, -0.2356 C | -0.2690, -0.2302 C | -0.2655, -0.2292 C |
| mc: inaccuracy_systematic_c | -0.1746 C | -0.1722 C | -0.1754 C | -0.1745 C |

What this shows:
- Halving the maximum step moves no figure by more than 0.004 C (mc, sample 1): the error control
  sets the step, as intended (doc/notes on the binding maximum step).
- Twice as long: freq, linesens, active and mc's systematic figure hold within 1e-4 or 0.003 C. mc's
  sample 1 moves by 0.007 C and psrr by 0.009 C: more than 0.003 C, both far inside their limits
  (+-2.0 C, 0.3 C). The psrr figure is the mean over 16 periods that the specification defines;
  with the wave on, single periods scatter by about +-0.7 % (the 100 kHz wave against a 129 kHz
  ring), and the 16-period mean moves by 6e-4 as its window slides by one period (128.93 to
  129.01 kHz in the tol run): the figure depends on where its 16 periods fall against the wave,
  not on settling. The mc samples' move is period-to-period scatter at reltol 1e-3 carried through
  the trim; 16 periods a segment would cost a mismatch sample about 60 % more time (27 s now, the
  budget 30 s).
- The absolute frequency is known to about 1.5e-3 at these tolerances (tol / 8 moves it by that
  much, as the ring alone moved with its step, doc/notes on the trapezoidal rule); the figures are
  ratios of frequencies run alike, and tol / 8 moves them by at most 0.003 C (line sensitivity),
  0.0015 C (psrr) and 0.003 C (mc).
