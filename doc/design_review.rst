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
     - shown (extracted core): rows ring_start (bench mode: one edge, OUTP and OUTN in anti-phase, from zero state, mismatch off) and ring_hold (no edge while held) met at ss_cold, tt and ff_hot in CI, and at the three crossings of make crossings; the wake-up run fails on a wrong mode; the planted fault hold_removed (drawing and schematic) fails ring_hold in CI
   * - R4
     - a header whose only load is the ring is a slow follower
     - bench wakeup at ss_cold; a header bench printing VREG against temperature and supply
     - shown (extracted core): the header is a twice-cascoded native current source; row vreg_settle (<= 0.4 ms) and row wakeup met at every corner in CI (figures in the README's results table); bench header prints VREG against temperature and supply
   * - R5
     - a window started on a common edge loses a count
     - converter's window on slower-clock edges; row typ_conversion within one count
     - shown on transistors: rows conversion_typical and conversion (bench macro, within one count of the faster counter) met at ss_cold, tt and ff_hot in CI, and in the twelve runs of make corners; the self-checking bench over random phases and ratios is the next issue's (signoff/pending)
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
     - shown (extracted core): bench freq prints f and S at every corner (10.3 kHz at ss_cold, 128 kHz at tt, 0.93 MHz at ff_hot, CI); the header's current source was widened to 18.4/0.9 to bring tt back into 120-160 kHz once the drawn wiring was in (doc/notes); row active_current met at tt
   * - R9
     - the simulation budget did not fit a 2-core CI
     - CI prints each configuration's wall time; one mismatch sample timed at ss_cold
     - partly: the whole signoff run is inside 200 core-minutes (.ci/run prints each bench's core-minutes); one mismatch sample takes 27-30 s of one core on average, up to 44 s on a loaded machine, and the wake-up run at ff_hot about 250 s against 2 minutes a bench (signoff/pending, simulation-budget)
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
     - partly fixed: the RTL takes a rising START, clears DONE and ERR at once and keeps a START raised during the wake pending; bench macro raises START off the reference's edges during the wake and holds it until BUSY rises, at every corner in CI; the converter bench's cases are the next issue's (signoff/pending)
   * - F1
     - the level shifter is a ratio design that loses edges under mismatch
     - mc at every corner with every sample giving a value (CI); the shifter under mismatch, 200 samples at ss and ff, 0 and 70 C, outside CI and recorded; the same figures at reltol = 1e-3 and the default chgtol as at 1e-4
     - shown for edges, open for one bound: a new ratio-free, stateless level shifter (spice/jts_lshift.spice); every mismatch sample of row inaccuracy gives a value at every corner in CI; make lshift-mc: no lost or extra edge in 200 samples at each of ss and ff, 0 and 70 C, at reltol 1e-3 (default chgtol) and 1e-4 alike; the frequency moves up to 0.09 % between the two tolerances, against 0.01 %, through the ring's own numerics (signoff/pending, lshift-reltol-frequency; doc/notes)
   * - F2
     - the inaccuracy's systematic part is the batch curve's own misfit
     - mc prints the nominal's own trimmed error (inaccuracy_systematic_c) beside the figure
     - shown: bench mc prints inaccuracy_systematic_c beside inaccuracy_c and untrimmed_c at every corner in CI
   * - F3
     - the header, not the SCCF cells, sets S
     - freq bench prints the header's current and the charge per period at 0, 27 and 70 C
     - shown: bench freq prints the header's current and the charge per period at 0, 27 and 70 C at every corner in CI (tt: the current spans about 17x, the charge per period grows about 37 %); the README states the split
   * - F4
     - TRIM_P cancels out of the LUT's index
     - converter bench: TRIM_P = 0 and 3 at the same prescaled ratio select their own entries; resolution rows
     - open: the next issue (model, LUT generator, converter bench)
   * - F5
     - the simulation does not fit a 2-core CI
     - `.ci/run` prints each bench's core-minutes and the total: <= 200 core-minutes and <= 30 min on 8 cores
     - shown for the whole run, open for two per-run budgets: .ci/run prints each bench's core-minutes and the total (inside 200 core-minutes); see R9
   * - F6
     - the main function has never run away from tt
     - bench macro at ss_cold, tt and ff_hot in CI (rows conversion_typical, conversion); make corners (twelve runs) recorded
     - shown: bench macro at ss_cold, tt and ff_hot in CI; make corners, twelve runs, each within one count (README)
   * - G1
     - the conversion figure counted a prescaled count as P counts
     - bench macro at ff_hot with P > 1
     - shown: the figure counts N_fast = max(N_OSC, N_REF) in the converter's own counts; bench macro at ff_hot runs P = 4 (interim trim rule, stated in benches/macro.py)
   * - G2
     - START taken only after the oscillator domain's release deadlocks on a dead OSC
     - converter bench: OSC stuck low and high, START raised during the wake: ERR within about 70 reference cycles; TRIM_P changed between conversions with OSC running
     - open: the next issue (converter bench, watchdogs)
   * - G3
     - the shifter's current left no room for a logic edge, and a starved OSC edge passes every row
     - project row on OSC's 10-90 % transition at every corner; active row
     - shown: project row osc_transition (OSC's 10-90 % into the converter's clock input and its wire, <= 1.5 ns) met at every corner in CI and at the crossings; row active_current met at tt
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
     - shown: row ring_hold and the planted fault hold_removed in CI
