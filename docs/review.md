# jalthermosc: the project's review table

One line per finding of the design review of the plan (R1-R10) and of the second review of the
plan (S1-S3, cases 1 to 3 of that review), with the test or run that must show it fixed and where it
stands. "Run" names a bench of `signoff/jalthermosc.toml` and the corner it ran at; every figure
here is from the schematic view (nothing is drawn yet) unless it says otherwise.

| # | finding | test or run that shows it | status |
|---|---|---|---|
| R1 | octave window steps can't place a die's 0-70 C range | resolution rows at every corner, plus the row that scales the model's f by 2^(k/8) | open: the model, the LUT generator and the resolution bench are not built (signoff/pending); the converter already has half-octave M steps (TRIM_M[0]) |
| R2 | one LUT does not know S | resolution rows; the LUT generator's worst bin per trim | open: the hand LUT is indexed by TRIM_P but holds one stop rule; the generator is not built (signoff/pending) |
| R3 | the differential ring can start in a wrong mode | bench mode (one edge, OUTP/OUTN in anti-phase, from zero state, mismatch off) at every corner; the wake-up post script fails a wrong mode; a planted fault (HOLD removed) | partly shown: mode met at every corner of `signoff run` (row ring_mode); the planted fault is not built yet (signoff/pending) |
| R4 | a header whose only load is the ring is a slow follower | bench wakeup at ss_cold; a header bench printing VREG against temperature and supply | shown on the schematic: the follower header was replaced by a twice-cascoded native current source (docs/notes, line sensitivity attempts); bench header prints VREG at 0/27/70 C and 1.6/2.0 V (tt: 0.449/0.475/0.527 V, 0.4750/0.4751 V) and the project row vreg_settle (<= 0.4 ms: 0.12 ms at tt and ss_cold); wake-up 0.276 ms at ss_cold |
| R5 | a window started on a common edge loses a count | converter's window on slower-clock edges; row typ_conversion within one count | shown at tt: typ_conversion met (bench typ); the self-checking bench over random phases and ratios is not built (signoff/pending) |
| R6 | aborts rest on the stopped clock | reset test: missing reference, stopped oscillator, EN and RST_N low mid-window, trim change mid-conversion | open: saturating counters, ERR on K < 2 and on saturation, asynchronous clear of the oscillator domain are built; the watchdogs and the reset test are not (signoff/pending) |
| R7 | the batch curve read past its end points gives false errors | measurement-package test with a sample 10 C outside the nominal span | shown: tests/test_trim.py (cubic G, monotonic check, extrapolation distance) passes in `make test` |
| R8 | the ss_cold frequency floor contradicted the typical range | typ prints f and S; the corner runs print f; active_current row | partly shown: typ prints f (128 kHz at tt), linesens prints f and S at every corner (tt: 128.2 kHz, 3.96 %/C; ss_cold ~10.4 kHz, ff_hot ~0.96 MHz); node capacitance is estimated in the ring's comments (10-12 fF plus 3 fF of wiring, under the 25 fF budget); active_current 24.8 nA at tt |
| R9 | the simulation budget did not fit a 2-core CI | CI prints each configuration's wall time; one mismatch sample timed at ss_cold | missed: CI prints its step times; one mismatch sample takes ~4.7 core-minutes at tt (budget 1), and the whole run about an hour on 8 cores (signoff/pending, r9-simulation-budget) |
| R10 | model agreement checked on its own fit points | model bench prints f and S errors at each corner | open: the model is not built (signoff/pending) |
| S1 | the 8 kHz floor at ss_cold allows a core that can't meet 25 % and 10 ms | LUT time check on simulated f(T) before the core is drawn | open: listed in signoff/pending (the LUT generator and the resolution bench are not built) |
| S2 | calibration readings taken with any trim can return ERR or have no LUT entry | one calibration trim word (P = 8, M = 1536) in plan, datasheet and converter bench; K < 2 gives ERR | partly fixed: the converter gives ERR for K < 2; the calibration word and its bench are open (signoff/pending) |
| S3 | the START handshake was undefined | a bench that raises START off the reference's edges, during the wake, and holds it | partly fixed: a rising START requests one conversion and clears DONE and ERR at once, a START raised during the wake stays pending, a START held high starts nothing more (rtl/jts_fdc.sv); the bench case is open (signoff/pending) |
