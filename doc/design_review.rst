Design review: the project's review table
=========================================

One line per finding of the design review of the plan (R1-R10), of the second review of the plan
(S1-S3, its cases 1 to 3), of the review of the first cut (F1-F6) and of the review of the revised
plan (G1-G6), with the test or run that must show it fixed and where it stands. "Run" names a bench
of the sign-off configuration and the corner it ran at; each figure says its view (schematic,
extracted core or model).

The second review's cases, in brief:

1. The frequency floor at the slow corner allowed a die that can't meet both the resolution and
   the conversion-time rows: a slow die with a low slope stays below the reference over much of the
   range, and one look-up entry then spans a wide band of frequencies, so the stop count that gives
   the resolution at the band's fast end takes more than 10 ms at its slow end. The look-up
   generator must check every bin's time on simulated f(T).

2. Calibration readings "taken with any trim" could fail: with a short window a fast die's estimate
   has fewer than two valid bits (no look-up entry), and an oscillator-side watchdog of 64 cycles
   trips on a healthy fast die. One calibration trim word for every die (P = 8, M = 1536) is to be
   fixed in the plan, the datasheet and the converter's bench, and K < 2 ends in ERR (built).

3. The START handshake was undefined: the converter samples START on the reference clock, so a
   poll of DONE right after raising START could read the previous result, and a short pulse could
   be missed. A rising START now requests one conversion and clears DONE and ERR at once; firmware
   holds START until BUSY or ERR rises; a START raised during the wake sequence stays pending.

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - #
     - finding
     - test or run that shows it
     - status
   * - R1
     - octave window steps can't place a die's 0-70 C range
     - resolution rows at every corner, plus the row that scales the model's f by 2^(k/8)
     - open: the model, the LUT generator and the resolution bench are not built (signoff/pending); the converter already has half-octave M steps (TRIM_M[0])
   * - R2
     - one LUT does not know S
     - resolution rows; the LUT generator's worst bin per trim
     - open: the hand LUT is indexed by TRIM_P but holds one stop rule; the generator is not built (signoff/pending)
   * - R3
     - the differential ring can start in a wrong mode
     - bench mode (one edge, OUTP/OUTN in anti-phase, from zero state, mismatch off) at every corner; the wake-up post script fails a wrong mode; a planted fault (HOLD removed)
     - partly shown: mode met at every corner of `signoff run` (row ring_mode); the planted fault is not built yet (signoff/pending)
   * - R4
     - a header whose only load is the ring is a slow follower
     - bench wakeup at ss_cold; a header bench printing VREG against temperature and supply
     - shown on the schematic: the follower header was replaced by a twice-cascoded native current source (docs/notes, line sensitivity attempts); bench header prints VREG at 0/27/70 C and 1.6/2.0 V (tt: 0.449/0.475/0.527 V, 0.4750/0.4751 V) and the project row vreg_settle (<= 0.4 ms: 0.12 ms at tt and ss_cold); wake-up 0.276 ms at ss_cold
   * - R5
     - a window started on a common edge loses a count
     - converter's window on slower-clock edges; row typ_conversion within one count
     - shown at tt: typ_conversion met (bench typ); the self-checking bench over random phases and ratios is not built (signoff/pending)
   * - R6
     - aborts rest on the stopped clock
     - reset test: missing reference, stopped oscillator, EN and RST_N low mid-window, trim change mid-conversion
     - open: saturating counters, ERR on K < 2 and on saturation, asynchronous clear of the oscillator domain are built; the watchdogs and the reset test are not (signoff/pending)
   * - R7
     - the batch curve read past its end points gives false errors
     - measurement-package test with a sample 10 C outside the nominal span
     - shown: tests/test_trim.py (cubic G, monotonic check, extrapolation distance) passes in `make test`
   * - R8
     - the ss_cold frequency floor contradicted the typical range
     - typ prints f and S; the corner runs print f; active_current row
     - partly shown: typ prints f (128 kHz at tt), linesens prints f and S at every corner (tt: 128.2 kHz, 3.96 %/C; ss_cold ~10.4 kHz, ff_hot ~0.96 MHz); node capacitance is estimated in the ring's comments (10-12 fF plus 3 fF of wiring, under the 25 fF budget); active_current 24.8 nA at tt
   * - R9
     - the simulation budget did not fit a 2-core CI
     - CI prints each configuration's wall time; one mismatch sample timed at ss_cold
     - missed: CI prints its step times; one mismatch sample takes ~4.7 core-minutes at tt (budget 1), and the whole run about an hour on 8 cores (signoff/pending, r9-simulation-budget)
   * - R10
     - model agreement checked on its own fit points
     - model bench prints f and S errors at each corner
     - open: the model is not built (signoff/pending)
   * - S1
     - the 8 kHz floor at ss_cold allows a core that can't meet 25 % and 10 ms
     - LUT time check on simulated f(T) before the core is drawn
     - open: listed in signoff/pending (the LUT generator and the resolution bench are not built)
   * - S2
     - calibration readings taken with any trim can return ERR or have no LUT entry
     - one calibration trim word (P = 8, M = 1536) in plan, datasheet and converter bench; K < 2 gives ERR
     - partly fixed: the converter gives ERR for K < 2; the calibration word and its bench are open (signoff/pending)
   * - S3
     - the START handshake was undefined
     - a bench that raises START off the reference's edges, during the wake, and holds it
     - partly fixed: a rising START requests one conversion and clears DONE and ERR at once, a START raised during the wake stays pending, a START held high starts nothing more (rtl/jts_fdc.sv); the bench case is open (signoff/pending)
   * - F1
     - the level shifter is a ratio design that loses edges under mismatch
     - mc at every corner with every sample giving a value (CI); the shifter under mismatch, 200 samples at ss and ff, 0 and 70 C, outside CI and recorded; the same figures at reltol = 1e-3 and the default chgtol as at 1e-4
     - open
   * - F2
     - the inaccuracy's systematic part is the batch curve's own misfit
     - mc prints the nominal's own trimmed error (inaccuracy_systematic_c) beside the figure
     - open
   * - F3
     - the header, not the SCCF cells, sets S
     - freq bench prints the header's current and the charge per period at 0, 27 and 70 C
     - open
   * - F4
     - TRIM_P cancels out of the LUT's index
     - converter bench: TRIM_P = 0 and 3 at the same prescaled ratio select their own entries; resolution rows
     - open: the next issue (model, LUT generator, converter bench)
   * - F5
     - the simulation does not fit a 2-core CI
     - `.ci/run` prints each bench's core-minutes and the total: <= 200 core-minutes and <= 30 min on 8 cores
     - open
   * - F6
     - the main function has never run away from tt
     - bench macro at ss_cold, tt and ff_hot in CI (rows conversion_typical, conversion); make corners (twelve runs) recorded
     - open
   * - G1
     - the conversion figure counted a prescaled count as P counts
     - bench macro at ff_hot with P > 1
     - open
   * - G2
     - START taken only after the oscillator domain's release deadlocks on a dead OSC
     - converter bench: OSC stuck low and high, START raised during the wake: ERR within about 70 reference cycles; TRIM_P changed between conversions with OSC running
     - open: the next issue (converter bench, watchdogs)
   * - G3
     - the shifter's current left no room for a logic edge, and a starved OSC edge passes every row
     - project row on OSC's 10-90 % transition at every corner; active row
     - open
   * - G4
     - the three-term model form cannot hold S within 1 %
     - model bench prints the S error at each corner
     - open: the next issue (model)
   * - G5
     - calibration readings land on LUT entries that no conversion uses
     - converter bench with the ss model at 10 C and the calibration word: DONE
     - open: the next issue (LUT generator, converter bench)
   * - G6
     - the plan's ring row said HOLD leaves cell 1's OUTN free
     - row ring_hold and the planted fault hold_removed
     - open
